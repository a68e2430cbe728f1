"""Clocked waveforms with known codes, written as ngspice wrdata files."""

import numpy as np

import bitstream

PERIOD = 195.3125e-9
VDD = 1.8


def code_wave(codes, delay=5e-9, edge=0.2e-9):
    """clk, plus and minus for codes that change delay after each falling clock edge."""
    points = []
    for n, code in enumerate(codes):
        start = n * PERIOD
        fall = start + PERIOD / 2
        previous = codes[n - 1] if n else 0
        for time, clock, value in ((start, 0, previous), (start + edge, 1, previous), (fall, 1, previous),
                                   (fall + edge, 0, previous), (fall + delay, 0, previous), (fall + delay + edge, 0, code)):
            points.append((time, clock * VDD, VDD * (value > 0), VDD * (value < 0)))
    return {name: np.array(column) for name, column in zip(("time", "clk", "plus", "minus"), zip(*points))}


# the switch gates as the core benches probe them in the flat extraction of int1
FLAT = {short: f"xdut.xint1.{flat}" for short, flat in bitstream.GATES.items()}


def write(path, wave):
    names = list(wave)
    with open(path, "w") as handle:
        handle.write(" ".join(["time" if name == "time" else f"v({FLAT.get(name, name)})" for name in names]) + "\n")
        for row in zip(*(wave[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def core_wave(codes, decide=1e-9, reversal=None, edge=0.1e-9):
    """Every column that the code reader takes from a core run, for codes decided in successive cycles.

    Each strobe runs from 0.3 to 4.3 ns after the clock falls, and p2d from 5 ns until 1 ns after the clock rises.
    The rail of each decision rises decide after the strobe and resets 0.1 ns after it. With reversal = (cycle, time),
    the high comparator first rises on the wrong rail and swaps to the right one at that time after the strobe."""
    half = PERIOD / 2
    signals = {name: [(0.0, 0.0)] for name in ("clk", "plus", "minus", "strobe", "p2d", "hp", "hn", "lp", "ln",
                                                "refp_gate", "refn_gate", "cm_gate")}
    signals["refp_gate"] = [(0.0, VDD)]

    def pulse(name, rise, fall, high=VDD, low=0.0):
        signals[name] += [(rise, low), (rise + edge, high), (fall, high), (fall + edge, low)]

    previous = 0
    for n, code in enumerate(codes):
        start = n * PERIOD
        pulse("clk", start, start + half)
        strobe = start + half + 0.3e-9
        pulse("strobe", strobe, strobe + 4e-9)
        high_rail = "hp" if code > 0 else "hn"
        low_rail = "ln" if code < 0 else "lp"
        pulse(low_rail, strobe + decide, strobe + 4.1e-9)
        if reversal and reversal[0] == n:
            wrong = "hn" if high_rail == "hp" else "hp"
            pulse(wrong, strobe + decide, strobe + reversal[1])
            pulse(high_rail, strobe + reversal[1] + edge, strobe + 4.1e-9)
        else:
            pulse(high_rail, strobe + decide, strobe + 4.1e-9)
        change = strobe + decide + 0.5e-9
        for name, value in (("plus", code > 0), ("minus", code < 0)):
            before = VDD * ((previous > 0) if name == "plus" else (previous < 0))
            signals[name] += [(change, before), (change + edge, VDD * value)]
        p2d = start + half + 5e-9
        close = start + PERIOD + 1e-9
        pulse("p2d", p2d, close)
        if code > 0:
            pulse("refp_gate", p2d, close, high=0.0, low=VDD)
        elif code < 0:
            pulse("refn_gate", p2d, close)
        else:
            pulse("cm_gate", p2d, close)
        previous = code
    end = len(codes) * PERIOD + 2e-9
    times = np.unique(np.concatenate([[time for time, _ in points] for points in signals.values()] + [[end]]))
    wave = {"time": times}
    for name, points in signals.items():
        points = sorted(points)
        wave[name] = np.interp(times, [time for time, _ in points], [value for _, value in points])
    wave["plusb"] = VDD - wave["plus"]
    wave["belowb"] = VDD - wave["minus"]
    for name, value in (("x1p", 1.0), ("x1n", 0.8), ("x2p", 0.85), ("x2n", 0.95)):
        wave[name] = np.full(len(times), value)
    return wave
