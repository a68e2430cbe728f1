import pathlib

import numpy as np
import pytest

import bitstream
import synthetic
import waves

VDD = synthetic.VDD


def test_codes_are_read_on_the_rising_edge():
    codes = [1, 0, -1, -1, 1, 0, 0, 1]
    read = bitstream.decisions(synthetic.code_wave(codes + [0]), VDD)
    assert list(read[:len(codes)]) == codes


def test_swapped_outputs_negate_the_codes():
    wave = synthetic.code_wave([1, 1, 0, -1, 0])
    wave["plus"], wave["minus"] = wave["minus"], wave["plus"]
    assert list(bitstream.decisions(wave, VDD)[:4]) == [-1, -1, 0, 1]


def test_both_outputs_high_fails_only_inside_a_window():
    wave = synthetic.code_wave([1, 0, 1, 1, 0, -1, 0])
    clash = wave["time"] < 1.5 * synthetic.PERIOD
    wave["minus"] = np.where(clash, wave["plus"], wave["minus"])
    codes = bitstream.decisions(wave, VDD)
    assert codes[0] == bitstream.CLASH
    assert bitstream.window_counts(codes, [1], 5) == [1]
    with pytest.raises(bitstream.CodeError):
        bitstream.window_counts(codes, [0], 5)


def test_window_counts():
    codes = np.array([1, 1, 0, -1, 1, 0, 1, 1])
    assert bitstream.window_counts(codes, [0, 4], 4) == [1, 3]
    with pytest.raises(bitstream.CodeError):
        bitstream.window_counts(codes, [6], 4)


CASES = pathlib.Path(__file__).parent / "cases"
CODE_LINES = ["strobe", "p2d", "plus", "plusb", "belowb", "minus"]


def case(name):
    return waves.read(CASES / name, CODE_LINES)


def test_race_margin_runs_from_the_last_code_line():
    # cycles 0 to +1, +1 to -1 and -1 to 0, p2d at 5.05 ns, last lines at 1.6, 2.6 and 1.5 ns
    margins = bitstream.race_margins(case("code_lines_wave.txt"), VDD)
    assert margins == pytest.approx([3.45e-9, 2.45e-9, 3.55e-9], abs=0.01e-9)


@pytest.mark.parametrize("first, second", [("belowb", "minus"), ("minus", "belowb")])
def test_race_margin_takes_the_later_line_in_either_order(first, second):
    wave = case("code_lines_wave.txt")
    wave[first], wave[second] = wave["belowb"].copy(), wave["minus"].copy()
    assert bitstream.race_margins(wave, VDD)[1] == pytest.approx(2.45e-9, abs=0.01e-9)


def test_a_line_settling_after_p2d_reads_negative():
    margins = bitstream.race_margins(case("code_lines_late_wave.txt"), VDD)
    assert margins == pytest.approx([3.45e-9, -1.45e-9, 3.55e-9], abs=0.01e-9)


def test_a_cycle_without_a_code_change_runs_from_the_strobe():
    wave = case("code_lines_wave.txt")
    third = wave["time"] > 450e-9
    for line in ("belowb", "minus"):
        wave[line] = np.where(third, wave[line][np.searchsorted(wave["time"], 450e-9)], wave[line])
    assert bitstream.race_margins(wave, VDD)[2] == pytest.approx(5.05e-9, abs=0.01e-9)


@pytest.mark.parametrize("name", ["code_lines_garbled_wave.txt", "absent_wave.txt"])
def test_garbled_code_lines_fail(name):
    with pytest.raises(waves.WaveError):
        case(name)


def test_a_missing_code_line_fails(tmp_path):
    wave = case("code_lines_wave.txt")
    del wave["plusb"]
    path = tmp_path / "wave.txt"
    synthetic.write(path, wave)
    with pytest.raises(waves.WaveError):
        waves.read(path, CODE_LINES)


def test_a_code_line_that_never_moves_fails():
    wave = case("code_lines_wave.txt")
    wave["plusb"] = np.full(len(wave["time"]), VDD)
    with pytest.raises(bitstream.CodeError):
        bitstream.race_margins(wave, VDD)


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert waves.crossings(time, values, 0.25) == pytest.approx([0.25])
    assert waves.crossings(time, values, 0.25, rising=False) == pytest.approx([2.75])


def test_missing_column_is_an_error(tmp_path):
    path = tmp_path / "wave.txt"
    synthetic.write(path, synthetic.code_wave([1, 0]))
    with pytest.raises(waves.WaveError):
        waves.read(path, ["clk", "strobe"])


def test_inner_node_columns_are_found_by_their_last_name(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(xdut.strobe) v(strobe_load)\n0 0 1\n1e-9 1.8 0\n")
    assert list(waves.read(path, ["strobe"])["strobe"]) == [0.0, 1.8]


@pytest.mark.parametrize("late", [2, 5])
def test_main_judges_the_race_in_counted_cycles_only(tmp_path, capsys, late):
    wave = dense(synthetic.core_wave([-1, 1, -1, 1, -1, 1, -1, 1, -1]))
    time = wave["time"]
    # a late minus in cycle 0, before the counted cycles, and a later one in a counted cycle
    for cycle, delay in ((0, 9e-9), (late, 3.5e-9)):
        start = strobe_time(cycle)
        shift = (time > start) & (time < start + delay)
        wave["minus"] = np.where(shift, wave["minus"][np.searchsorted(time, start)], wave["minus"])
    path = tmp_path / "wave.txt"
    synthetic.write(path, wave)
    bitstream.main([str(path), "--vdd", "1.8", "--names", "a,b", "--first", "1", "--pitch", "4", "--length", "3",
                   "--settled-from", "0"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["race_cycles"] == "6"
    # p2d at 4.75 ns after the strobe starts, minus at 3.5 ns in the counted cycle and 9 ns in cycle 0
    assert float(printed["race_margin_min_ns"]) == pytest.approx(1.25, abs=0.06)
    assert bitstream.race_margins(wave, VDD)[0] == pytest.approx(-4.25e-9, abs=0.06e-9)


def dense(wave, step=0.05e-9):
    time = np.arange(0, wave["time"][-1], step)
    return {name: time if name == "time" else np.interp(time, wave["time"], values) for name, values in wave.items()}


def strobe_time(cycle):
    return cycle * synthetic.PERIOD + synthetic.PERIOD / 2 + 0.3e-9


def test_clean_strobes_have_no_fault():
    faults, judged = bitstream.strobe_faults(synthetic.core_wave([1, 0, -1, 1, 0, -1]), VDD)
    assert len(faults) == 0 and judged == 6


def test_reversal_case_is_refused(capsys):
    path = pathlib.Path(__file__).parent / "cases" / "reversal_wave.txt"
    bitstream.main([str(path), "--vdd", "1.8", "--names", "a", "--first", "0", "--pitch", "1", "--length", "5",
                    "--settled-from", "0"])
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert printed["comparator_faults"] == "1" and printed["strobes_judged"] == "6"
    assert f"{strobe_time(3) * 1e9:.1f} ns" in output.err


@pytest.mark.parametrize("fault", ["early fall", "both high", "late rise", "stuck high"])
def test_each_rail_fault_is_found(fault):
    wave = dense(synthetic.core_wave([1, 0, -1, 0]))
    time = wave["time"]
    start = strobe_time(2)
    if fault == "early fall":
        wave["ln"] = np.where((time > start + 2e-9) & (time < start + 2.5e-9), 0.0, wave["ln"])
    elif fault == "both high":
        wave["hp"] = np.maximum(wave["hp"], wave["hn"] * (time > start) * (time < start + 5e-9))
    elif fault == "late rise":
        wave["lp"] = np.where((time > start + 6e-9) & (time < start + 7e-9), VDD, wave["lp"])
    else:
        wave["hn"] = np.where((time > start - 10e-9) & (time < start + 5e-9), VDD, wave["hn"])
    faults, judged = bitstream.strobe_faults(wave, VDD)
    assert judged == 4
    assert faults == pytest.approx([start], abs=0.2e-9)


def test_reversal_is_found_in_either_direction():
    for codes in ([0, 1, 0], [0, 0, 1]):
        faults, _ = bitstream.strobe_faults(synthetic.core_wave(codes, reversal=(1, 2e-9)), VDD)
        assert faults == pytest.approx([strobe_time(1)], abs=0.2e-9)


def test_dac_levels_follow_the_gates():
    wave = synthetic.core_wave([1, 0, -1, 1, -1])
    assert list(bitstream.dac_levels(wave, VDD)) == [1, 0, -1, 1]
    assert bitstream.dac_mismatches(wave, VDD) == 0


def test_swapped_references_are_counted():
    wave = synthetic.core_wave([1, 0, -1, 1, -1])
    wave["refp_gate"], wave["refn_gate"] = VDD - wave["refn_gate"], VDD - wave["refp_gate"]
    assert list(bitstream.dac_levels(wave, VDD)) == [-1, 0, 1, -1]
    assert bitstream.dac_mismatches(wave, VDD) == 3


def test_two_closed_switches_are_counted():
    wave = synthetic.core_wave([0, 0, 1, 0])
    wave["refp_gate"] = np.minimum(wave["refp_gate"], VDD - wave["cm_gate"])
    assert list(bitstream.dac_levels(wave, VDD)) == [bitstream.CLASH, bitstream.CLASH, 1]
    assert bitstream.dac_mismatches(wave, VDD) == 2


@pytest.mark.parametrize("first, second", [(0.2, -0.3), (-0.3, 0.2)])
def test_settled_takes_the_largest_of_either_sign(first, second):
    wave = dense(synthetic.core_wave([0, 0, 0, 0, 0]))
    split = wave["time"] < 2.5 * synthetic.PERIOD
    wave["x1p"] = 0.9 + np.where(split, first, second) / 2
    wave["x1n"] = 0.9 - np.where(split, first, second) / 2
    assert bitstream.settled(wave, VDD, "x1p", "x1n", start=0) == pytest.approx(0.3)


def test_settled_reads_the_end_of_p2_not_the_kick():
    wave = dense(synthetic.core_wave([0, 0, 0, 0]))
    phase = wave["time"] % synthetic.PERIOD
    kick = (phase > synthetic.PERIOD / 2 + 5e-9) & (phase < synthetic.PERIOD / 2 + 15e-9)
    wave["x1p"] = 0.9 + np.where(kick, 0.3, 0.1)
    assert bitstream.settled(wave, VDD, "x1p", "x1n", start=0) == pytest.approx(0.1 + 0.1)


def test_missing_gate_column_fails(tmp_path):
    wave = synthetic.core_wave([1, 0, -1])
    del wave["cm_gate"]
    path = tmp_path / "wave.txt"
    synthetic.write(path, wave)
    with pytest.raises(SystemExit):
        bitstream.main([str(path), "--vdd", "1.8", "--names", "a", "--first", "0", "--pitch", "1", "--length", "2",
                        "--settled-from", "0"])


def test_faults_outside_the_counted_cycles_are_reported_apart(tmp_path, capsys):
    path = tmp_path / "wave.txt"
    synthetic.write(path, synthetic.core_wave([1, 0, -1, 1, 0, 0], reversal=(0, 2e-9)))
    bitstream.main([str(path), "--vdd", "1.8", "--names", "a", "--first", "1", "--pitch", "1", "--length", "4",
                    "--settled-from", "0"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["comparator_faults"] == "0" and printed["comparator_faults_all"] == "1"


def coarse(wave, cycle, step=0.7e-9):
    """The wave with one time step across the strobe's rise of that cycle, which ends with the strobe at 75 % of vdd
    and the rail already decided, as the solver took it in a core run."""
    start = strobe_time(cycle)
    time = wave["time"]
    keep = (time < start - 0.3e-9) | (time > start + 0.4e-9)
    grid = np.sort(np.concatenate([time[keep], [start - 0.3e-9, start - 0.3e-9 + step]]))
    result = {name: grid if name == "time" else np.interp(grid, time, values) for name, values in wave.items()}
    result["strobe"][grid == start - 0.3e-9 + step] = 0.75 * VDD
    return result


def test_a_decision_inside_the_strobe_step_is_no_fault():
    wave = coarse(synthetic.core_wave([1, 0, -1, 0], decide=0.2e-9), 2)
    faults, judged = bitstream.strobe_faults(wave, VDD)
    assert len(faults) == 0 and judged == 4
    assert len(bitstream.race_margins(wave, VDD)) == 4


def test_a_rail_high_before_a_coarse_strobe_step_is_a_fault():
    wave = dense(synthetic.core_wave([1, 0, -1, 0], decide=0.2e-9))
    time = wave["time"]
    start = strobe_time(2)
    wave["hn"] = np.where((time > start - 10e-9) & (time < start + 5e-9), VDD, wave["hn"])
    faults, _ = bitstream.strobe_faults(coarse(wave, 2), VDD)
    assert faults == pytest.approx([start], abs=0.2e-9)
