"""Scatter of the 2048-point sine estimate from record to record, on the ideal loop."""

import argparse

import numpy as np

import ideal_loop
import spectrum


def spread(amplitude_dbfs=-3.0, records=64, length=2048, cycles=3, pitch=32, modulate=ideal_loop.modulate):
    """SNDR of records that start at the same sine phase after different lengths of history."""
    if records < 2 or length < 64 or pitch < 1:
        raise ValueError("at least two records of 64 or more codes")
    amplitude = 10 ** (amplitude_dbfs / 20)
    values = []
    for record in range(records):
        history = (record + 1) * pitch
        codes = modulate(ideal_loop.sine(amplitude, cycles, length, skip=history))
        values.append(spectrum.analyse(codes[history:])["sndr_db"])
    return np.array(values)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", type=int, default=64)
    parser.add_argument("--amplitude", type=float, default=-3.0, help="dBFS")
    options = parser.parse_args(arguments)
    values = spread(options.amplitude, options.records)
    print(f"records = {len(values)}")
    for name, value in (("least", values.min()), ("median", np.median(values)), ("most", values.max())):
        print(f"sndr_{name}_db = {value:.2f}")


if __name__ == "__main__":
    main()
