import shutil
import subprocess

import numpy as np
import pytest

import loopgain
from conftest import ROOT

FREQUENCY = np.logspace(3, 10, 281)


def injections(loop, ratio):
    """Driver and load voltages under a unit series voltage, and the driver current under a unit shunt current,
    for a driver whose internal gain around the loop is loop and whose impedance is ratio times the load's."""
    load_voltage = 1 / (1 + loop + ratio)
    driver_current = -(loop + 1) / (ratio + loop + 1)
    return load_voltage - 1, load_voltage, driver_current


def two_pole(dc, first, second):
    s = 2j * np.pi * FREQUENCY
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def write(path, columns):
    with open(path, "w") as handle:
        handle.write("frequency " + " ".join(f"{name} {name}" for name in columns) + "\n")
        for index, frequency in enumerate(FREQUENCY):
            handle.write(f"{frequency:.9e} " + " ".join(f"{value[index].real:.12e} {value[index].imag:.12e}" for value in columns.values()) + "\n")


def test_recovers_the_loaded_loop_gain():
    loop = two_pole(1000, 1e4, 2e8)
    ratio = 0.3 * (1 + 2j * np.pi * FREQUENCY / 1e7)
    gain = loopgain.loop_gain(*injections(loop, ratio))
    assert np.allclose(gain, loop / (1 + ratio), rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    # two poles at 10 kHz and 200 MHz with a dc gain of 1000 cross near 9.9 MHz at 87.2 degrees
    loop = two_pole(1000, 1e4, 2e8)
    crossing, margin = loopgain.margin(FREQUENCY, loop)
    expected_crossing = 9.9e6
    assert crossing == pytest.approx(expected_crossing, rel=0.02)
    expected = 180 - np.degrees(np.arctan(crossing / 1e4) + np.arctan(crossing / 2e8))
    assert margin == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("second", [2e8, 1e20])
def test_inverted_loop_reads_no_margin(second):
    loop = two_pole(1000, 1e4, second)
    va, vb, ia = injections(loop, 1e-3 + 0 * FREQUENCY)
    good = loopgain.margin(FREQUENCY, loopgain.loop_gain(va, vb, ia))[1]
    inverted = loopgain.margin(FREQUENCY, -loop)[1]
    assert good > 80
    assert inverted == pytest.approx(good - 180, abs=0.01)


def test_inverted_integrator_reads_no_margin():
    s = 2j * np.pi * FREQUENCY
    loop = 2 * np.pi * 1e7 / s / (1 + s / (2 * np.pi * 1e8))
    good = loopgain.margin(FREQUENCY, loop)[1]
    assert good == pytest.approx(180 - 90 - np.degrees(np.arctan(0.1)), abs=0.3)
    assert loopgain.margin(FREQUENCY, -loop)[1] == pytest.approx(good - 180, abs=0.01)


def test_worst_phase_is_printed_in_either_order(tmp_path, capsys):
    paths = []
    for name, second in (("wide", 2e8), ("narrow", 2e7)):
        va, vb, ia = injections(two_pole(1000, 1e4, second), 0.1 + 0 * FREQUENCY)
        paths.append(tmp_path / f"{name}.txt")
        write(paths[-1], {"va": va, "vb": vb, "ia": ia})
    printed = []
    for order in (paths, paths[::-1]):
        loopgain.main(["pm_diff", *map(str, order)])
        printed.append(capsys.readouterr().out)
    assert printed[0] == printed[1]
    narrow = loopgain.margin(FREQUENCY, two_pole(1000, 1e4, 2e7) / 1.1)[1]
    assert f"pm_diff_deg = {narrow:.2f}" in printed[0]


@pytest.mark.parametrize("text", ["", "frequency va va\n1e3 1 0\n", "frequency va va vb\n1e3 1 0 1\n2e3 1 0 1\n",
                                  "frequency va va\n1e3 1 x\n2e3 1 0\n"])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(SystemExit) as stop:
        loopgain.main(["pm_diff", str(path)])
    assert stop.value.code not in (0, None)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        loopgain.main(["pm_diff", str(tmp_path / "absent.txt")])
    assert stop.value.code not in (0, None)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is installed by .ci/run")
def test_ngspice_injection_of_a_known_loop(tmp_path):
    # a transconductor of 1 mS into 100 kohm and 0.1 pF, a 1 pF load and a 1:1 capacitive divider back to its input
    deck = (ROOT / "tests" / "cases" / "double_injection.sp").read_text().replace("OUTPUT", str(tmp_path / "loop.txt"))
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, columns = loopgain.read_complex(tmp_path / "loop.txt")
    s = 2j * np.pi * frequency
    output = 1 / (1e-5 + s * 1e-13)
    load = 1 / (s * 1.5e-12)
    direct = 1e-3 * output * load / (output + load) * 0.5
    gain = loopgain.loop_gain(columns["va"], columns["vb"], columns["ia"])
    assert np.allclose(gain, direct, rtol=1e-3)
    assert loopgain.margin(frequency, gain)[1] == pytest.approx(91.1, abs=0.3)
