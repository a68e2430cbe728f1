"""Codes, test-level counts, race margins, comparator and DAC checks from a transistor run."""

import argparse
import sys

import numpy as np

import waves


class CodeError(Exception):
    pass


CLASH = 2


def decisions(wave, vdd):
    """The code decided in each clock cycle, read at the next rising edge: +1 plus, -1 minus, 0 neither.

    A cycle with plus and minus both high reads CLASH, which no window may contain."""
    edges = waves.crossings(wave["time"], wave["clk"], vdd / 2)[1:]
    if len(edges) == 0:
        raise CodeError("the clock rises less than twice")
    plus = np.interp(edges, wave["time"], wave["plus"]) > vdd / 2
    minus = np.interp(edges, wave["time"], wave["minus"]) > vdd / 2
    return np.where(plus & minus, CLASH, plus.astype(int) - minus.astype(int))


def window(codes, start, length):
    if start < 0 or start + length > len(codes):
        raise CodeError(f"a window of {length} from cycle {start} runs past the {len(codes)} codes")
    part = codes[start:start + length]
    if np.any(part == CLASH):
        raise CodeError(f"plus and minus are both high in {np.sum(part == CLASH)} cycles from cycle {start}")
    return part


def window_counts(codes, starts, length):
    """Sum of the codes over length cycles from each start."""
    return [int(np.sum(window(codes, start, length))) for start in starts]


CODE_LINES = ("plus", "plusb", "belowb", "minus")

# switch gates of the p side of unit 1, under their names in the flat extraction of int1
GATES = {gate: f"xnetwork_xdp1_{gate}" for gate in ("refp_gate", "refn_gate", "cm_gate")}


def race_margins(wave, vdd):
    """p2d rise minus the last crossing of half of vdd by any of the four code lines, for every cycle from the first
    strobe.

    Every crossing from the strobe's start to the next strobe's start counts, so a line that settles after p2d reads a
    negative margin. In a cycle where no line moves, the code latched before stays valid and the margin runs from the
    strobe."""
    time = wave["time"]
    strobes = waves.crossings(time, wave["strobe"], vdd / 2)
    begins = waves.crossings(time, wave["strobe"], vdd / 10)
    p2d = waves.crossings(time, wave["p2d"], vdd / 2)
    moves = {line: np.sort(np.concatenate([waves.crossings(time, wave[line], vdd / 2),
                                           waves.crossings(time, wave[line], vdd / 2, rising=False)]))
             for line in CODE_LINES}
    starts = np.array([strobe_begin(begins, strobe) for strobe in strobes])
    margins = []
    for index, strobe in enumerate(strobes):
        later = p2d[p2d > strobe]
        if len(later) == 0:
            break
        stop = starts[index + 1] if index + 1 < len(starts) else time[-1]
        valid = [strobe]
        for line, edges in moves.items():
            inside = edges[(edges > starts[index]) & (edges <= stop)]
            valid.extend(inside[-1:])
        margins.append(later[0] - max(valid))
    if not margins:
        raise CodeError("no strobe is followed by a p2d rise")
    for line, edges in moves.items():
        if not np.any(edges > starts[0]):
            raise CodeError(f"{line} does not cross half of vdd after any strobe")
    return np.array(margins)


def strobe_begin(begins, strobe):
    """The last crossing of 10 % of vdd before the strobe's crossing of half of vdd.

    One coarse time step can carry both the strobe's rise and a fast decision, so a rail read by interpolation at the
    strobe's middle may already look high. The rails are judged from the strobe's start instead."""
    before = begins[begins <= strobe]
    return before[-1] if len(before) else strobe


def strobe_faults(wave, vdd):
    """Times of the strobes in which a comparator misbehaves, and the number of strobes judged.

    Every crossing of the four rails from the strobe's rise to the next fall of p2d is judged. A fault is a rail high
    at the last sample before the strobe starts to rise, a rail that falls while the strobe is high, both rails of one
    comparator high together, a rail that rises after the strobe, or a decision at the strobe's end that is not the
    rail that rose first."""
    time = wave["time"]
    level = vdd / 2
    rises = waves.crossings(time, wave["strobe"], level)
    begins = waves.crossings(time, wave["strobe"], vdd / 10)
    ends = waves.crossings(time, wave["strobe"], level, rising=False)
    stops = waves.crossings(time, wave["p2d"], level, rising=False)
    edges = {rail: (waves.crossings(time, wave[rail], level), waves.crossings(time, wave[rail], level, rising=False))
             for rail in ("hp", "hn", "lp", "ln")}
    faults = []
    judged = 0
    for start in rises:
        end, stop = ends[ends > start], stops[stops > start]
        if len(end) == 0 or len(stop) == 0:
            break
        end, stop = end[0], stop[0]
        begin = strobe_begin(begins, start)
        inside = (time >= begin) & (time <= stop)
        # the last sample taken before the strobe begins to rise
        before = max(np.searchsorted(time, begin) - 1, 0)
        fault = any(wave[rail][before] > level for rail in edges)
        for pair in (("hp", "hn"), ("lp", "ln")):
            first = None
            for rail in pair:
                up, down = edges[rail]
                fault |= bool(np.any((down > begin) & (down < end)) or np.any((up > end) & (up < stop)))
                early = up[(up > begin) & (up < end)]
                if len(early) and (first is None or early[0] < first[1]):
                    first = (rail, early[0])
            fault |= bool(np.any((wave[pair[0]][inside] > level) & (wave[pair[1]][inside] > level)))
            if first is not None:
                # 50 ps before the strobe falls, since the rails reset right after it
                final = [rail for rail in pair if np.interp(end - 50e-12, time, wave[rail]) > level]
                fault |= final != [first[0]]
        if fault:
            faults.append(start)
        judged += 1
    if judged == 0:
        raise CodeError("no strobe is followed by a fall of the strobe and of p2d")
    return np.array(faults), judged


def dac_levels(wave, vdd):
    """Level of one p-side DAC unit at each rising clock edge, read from its three switch gates as decisions reads
    the pins: +1 vrefp, -1 vrefn, 0 vcm, and CLASH when no switch or more than one is closed."""
    time = wave["time"]
    edges = waves.crossings(time, wave["clk"], vdd / 2)[1:]
    refp = np.interp(edges, time, wave["refp_gate"]) < vdd / 2
    refn = np.interp(edges, time, wave["refn_gate"]) > vdd / 2
    zero = np.interp(edges, time, wave["cm_gate"]) > vdd / 2
    closed = refp.astype(int) + refn + zero
    return np.where(closed == 1, refp.astype(int) - refn.astype(int), CLASH)


def dac_mismatches(wave, vdd):
    """Cycles whose DAC level differs from the code at the pins, or in which either is not a legal level."""
    codes = decisions(wave, vdd)
    levels = dac_levels(wave, vdd)
    return int(np.sum((codes != levels) | (codes == CLASH) | (levels == CLASH)))


def settled(wave, vdd, positive, negative, start=3e-6):
    """Largest differential value at the end of each p2, which the rising clock edge marks, from start on."""
    time = wave["time"]
    edges = waves.crossings(time, wave["clk"], vdd / 2)
    edges = edges[edges >= start]
    if len(edges) == 0:
        raise CodeError(f"no rising clock edge after {start * 1e6:g} us")
    return float(np.max(np.abs(np.interp(edges, time, wave[positive] - wave[negative]))))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--names", required=True, help="comma-separated names of the windows, in order")
    parser.add_argument("--first", type=int, required=True, help="code index of the first counted cycle")
    parser.add_argument("--pitch", type=int, required=True, help="cycles from one window's start to the next")
    parser.add_argument("--length", type=int, default=128)
    parser.add_argument("--settled-from", type=float, default=3.0, help="us from which settled values are taken")
    options = parser.parse_args(arguments)
    names = options.names.split(",")
    starts = [options.first + index * options.pitch for index in range(len(names))]
    columns = ["clk", "plus", "plusb", "belowb", "minus", "strobe", "p2d", "hp", "hn", "lp", "ln",
               *GATES.values(), "x1p", "x1n", "x2p", "x2n"]
    try:
        wave = waves.read(options.file, columns)
        for short, flat in GATES.items():
            wave[short] = wave.pop(flat)
        codes = decisions(wave, options.vdd)
        counts = window_counts(codes, starts, options.length)
        # the race is judged in the counted cycles, after each reset has settled
        every = race_margins(wave, options.vdd)
        margins = np.concatenate([window(every, start, options.length) for start in starts])
        faults, judged = strobe_faults(wave, options.vdd)
        # judged in the counted cycles like the race: the first cycles start from an unsettled common mode
        edges = waves.crossings(wave["time"], wave["clk"], options.vdd / 2)
        cycles = np.searchsorted(edges, faults) - 1
        counted = [fault for fault, cycle in zip(faults, cycles)
                   if any(start <= cycle < start + options.length for start in starts)]
        mismatches = dac_mismatches(wave, options.vdd)
        x1 = settled(wave, options.vdd, "x1p", "x1n", options.settled_from * 1e-6)
        x2 = settled(wave, options.vdd, "x2p", "x2n", options.settled_from * 1e-6)
    except (waves.WaveError, CodeError) as error:
        sys.exit(f"bitstream: {error}")
    for name, count in zip(names, counts):
        print(f"count_{name} = {count}")
    print(f"race_margin_min_ns = {margins.min() * 1e9:.3f}")
    print(f"race_cycles = {len(margins)}")
    print(f"comparator_faults = {len(counted)}")
    print(f"comparator_faults_all = {len(faults)}")
    print(f"strobes_judged = {judged}")
    print(f"dac_mismatch_cycles = {mismatches}")
    print(f"x1_settled_mv = {x1 * 1e3:.1f}")
    print(f"x2_settled_mv = {x2 * 1e3:.1f}")
    for start in faults[:5]:
        print(f"bitstream: comparator fault in the strobe at {start * 1e9:.1f} ns", file=sys.stderr)


if __name__ == "__main__":
    main()
