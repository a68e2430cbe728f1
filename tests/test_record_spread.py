import numpy as np
import pytest

import record_spread


def test_perfect_converter_has_no_scatter():
    values = record_spread.spread(records=4, modulate=lambda inputs: inputs)
    assert np.all(values > 200)


def test_white_noise_of_known_level():
    # a Hann-windowed record of N samples gives SNDR = A^2 N / (16 sigma^2) over bins 5 to 8
    amplitude = 10 ** (-3 / 20)
    sigma = np.sqrt(amplitude**2 * 2048 / 16 / 1e8)
    generator = np.random.default_rng(11)
    values = record_spread.spread(records=200, modulate=lambda inputs: inputs + generator.normal(0, sigma, len(inputs)))
    assert -10 * np.log10(np.mean(10 ** (-values / 10))) == pytest.approx(80.0, abs=0.7)


def test_ideal_loop_scatters_over_several_db():
    values = record_spread.spread(records=16)
    assert len(values) == 16
    assert values.min() > 80
    assert values.max() - values.min() > 5


@pytest.mark.parametrize("records, length", [(1, 2048), (8, 32)])
def test_too_little_data_fails(records, length):
    with pytest.raises(ValueError):
        record_spread.spread(records=records, length=length)
