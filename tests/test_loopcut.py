import pytest

import loopcut
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def cut_lines(subckts, top, nets):
    copy, widths = loopcut.cut(subckts, top, nets)
    return {words[0].lower(): [word.lower() for word in words] for _origin, words in copy.lines}, copy, widths


def test_flat_cut_moves_only_the_gates():
    subckts = loopcut.read_netlist(CASES / "cut_flat.spice")
    lines, copy, widths = cut_lines(subckts, "loop", ["sump", "sumn"])
    assert widths == {"sump": 10, "sumn": 10}
    assert copy.ports[-4:] == ["sump", "sump_gate", "sumn", "sumn_gate"]
    assert lines["x1"][1:5] == ["fold1", "sump_gate", "tail", "tail"]
    assert lines["x2"][1:5] == ["tail", "sump_gate", "fold1", "tail"]
    assert lines["x3"][2] == "sumn_gate"
    assert lines["x6"][1:3] == ["sump", "p2"]
    assert lines["x7"][1:3] == ["sump", "x1n"]
    assert lines["cw1"][1:3] == ["sump", "sumn"]


def test_flat_amplifier_devices_leave_out_the_dummy():
    subckts = loopcut.read_netlist(CASES / "cut_flat.spice")
    copy, _ = loopcut.cut(subckts, "loop", ["sump", "sumn"])
    devices = loopcut.amplifier_devices(subckts, copy, "xdut", {"sump_gate", "sumn_gate", "vbp"})
    assert devices == [f"@m.xdut.{name}.msky130_fd_pr__pfet_01v8_lvt" for name in ("x1", "x2", "x3", "x4")]


def test_hierarchical_cut_at_the_amplifier_pins(tmp_path):
    # the netlist that signoff hands over includes the cells by a quoted path
    top = tmp_path / "cells.spice"
    top.write_text(f'* cells\n.include "{CASES / "cut_hierarchy.spice"}"\n')
    subckts = loopcut.read_netlist(top)
    lines, copy, widths = cut_lines(subckts, "loop", ["sump", "sumn", "cmfb"])
    assert widths == {"sump": 16, "sumn": 16, "cmfb": 6}
    assert lines["xota"][1:6] == ["sump_gate", "sumn_gate", "x1p", "x1n", "cmfb_gate"]
    assert lines["xnetwork"][3:5] == ["sump", "sumn"]
    assert lines["xcmfb"][3] == "cmfb"
    devices = loopcut.amplifier_devices(subckts, copy, "xdut", {"sump_gate", "sumn_gate", "cmfb_gate", "vbp"})
    expected = ["xm1", "xm2", "xm3", "xm4", "xm5"]
    assert [device.split(".")[3] for device in devices] == expected
    assert devices[0] == "@m.xdut.xota.xm1.msky130_fd_pr__pfet_01v8_lvt"


def test_cut_copy_reads_back(tmp_path):
    subckts = loopcut.read_netlist(CASES / "cut_hierarchy.spice")
    copy, _ = loopcut.cut(subckts, "loop", ["sump", "sumn"])
    path = tmp_path / "copy.spice"
    path.write_text((CASES / "cut_hierarchy.spice").read_text() + loopcut.write(copy))
    again = loopcut.read_netlist(path)
    assert again["loop_cut"].ports == copy.ports
    assert loopcut.gate_reach(again, again["loop_cut"], "sump_gate") == (16, 0)
    assert loopcut.gate_reach(again, again["loop_cut"], "sump") == (0, 2)


def test_pin_to_gates_and_switches_fails(tmp_path):
    text = (CASES / "cut_hierarchy.spice").read_text().replace("xmrn rn p2 sump", "xmrn rn sump sump")
    path = tmp_path / "mixed.spice"
    path.write_text(text)
    with pytest.raises(loopcut.CutError, match="gates and to other terminals"):
        loopcut.cut(loopcut.read_netlist(path), "loop", ["sump"])


def run_main(arguments, tmp_path):
    with pytest.raises(SystemExit) as stop:
        loopcut.main([*arguments, "--output", str(tmp_path / "cut.spice")])
    return stop.value.code


def test_main_writes_the_cut_and_counts(tmp_path, capsys):
    loopcut.main([str(CASES / "cut_flat.spice"), "loop", "--cut", "sump:10", "--cut", "sumn:10", "--bias", "vbp",
                  "--output", str(tmp_path / "cut.spice")])
    assert "amplifier_devices = 4" in capsys.readouterr().out
    assert (tmp_path / "cut.spice").read_text().startswith(".subckt loop_cut x1p x1n p2 vbp vdd vss sump sump_gate")


def test_missing_net_fails(tmp_path):
    code = run_main([str(CASES / "cut_flat.spice"), "loop", "--cut", "sumx:10"], tmp_path)
    assert code not in (0, None) and "no net sumx" in str(code)


def test_unexpected_width_fails(tmp_path):
    code = run_main([str(CASES / "cut_flat.spice"), "loop", "--cut", "sump:20"], tmp_path)
    assert code not in (0, None) and "10 um wide, not 20" in str(code)


def test_net_without_gates_fails(tmp_path):
    code = run_main([str(CASES / "cut_flat.spice"), "loop", "--cut", "rn:1"], tmp_path)
    assert code not in (0, None) and "0 um wide" in str(code)


@pytest.mark.parametrize("old, new", [
    ("X3 fold2 sumn tail tail", "X3 sumn tail tail"),
    ("w=5 l=0.6", "w=5u5 l=0.6"),
    ("X4 vdd vbp tail vdd", "+ X4 vdd vbp tail vdd"),
    ("Cw1 sump sumn 1.2e-15", "Cw1 sump"),
    ("X6 sump p2 rn vss sky130_fd_pr__nfet_01v8", "X6 sump p2 rn vss nfet_missing"),
    ("ad=2.9", "ad='2.9"),
    (".ends loop", ""),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    text = (CASES / "cut_flat.spice").read_text()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new, 1))
    code = run_main([str(path), "loop", "--cut", "sump:10", "--cut", "sumn:10"], tmp_path)
    assert code not in (0, None)


def test_missing_netlist_fails(tmp_path):
    assert run_main([str(tmp_path / "absent.spice"), "loop", "--cut", "sump:10"], tmp_path) not in (0, None)


def test_assembled_deck(tmp_path):
    deck = tmp_path / "benches" / "loop.sp"
    deck.parent.mkdir()
    deck.write_text("loop bench\n.include ../netlist/next.spice\nxdut a b loop_cut\n.control\nop\n.endc\n.end\n")
    text = loopcut.assemble(deck, "/run/header.spice", "/run/cells.spice", "cut.spice", ["@m.xdut.x1.m", "@m.xdut.x2.m"])
    lines = text.splitlines()
    assert lines[:4] == ["loop bench", ".include /run/header.spice", ".include /run/cells.spice", ".include cut.spice"]
    assert lines[4] == f".include {(tmp_path / 'netlist' / 'next.spice').resolve()}"
    assert lines[lines.index(".control") + 1] == "set amplifier_devices = ( @m.xdut.x1.m @m.xdut.x2.m )"
    deck.write_text("* no title\n.control\n.endc\n")
    with pytest.raises(loopcut.CutError):
        loopcut.assemble(deck, "h", "n", "c", ["d"])
