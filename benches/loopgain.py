"""Loop gain and phase margin from Middlebrook's double injection."""

import argparse
import sys

import numpy as np


class LoopError(Exception):
    pass


def read_complex(path):
    """Frequency and complex columns of a wrdata file, keyed by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = np.array([line.split() for line in handle if line.strip()], dtype=float)
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from None
    except ValueError:
        raise LoopError(f"{path}: a value is not a number, or a row is short") from None
    names = header[1::2]
    if header[:1] != ["frequency"] or header[1::2] != header[2::2] or table.ndim != 2 or table.shape[1] != len(header):
        raise LoopError(f"{path}: not a table of complex columns after frequency")
    if len(table) < 2 or not np.all(np.isfinite(table)):
        raise LoopError(f"{path}: fewer than two rows, or values that are not finite")
    columns = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(names)}
    return table[:, 0], columns


def loop_gain(driver_voltage, load_voltage, driver_current, injected=1.0):
    """T from a series voltage injection (driver and load voltages) and a shunt current injection into the load side."""
    by_voltage = -driver_voltage / load_voltage
    by_current = -driver_current / (driver_current + injected)
    return (by_voltage * by_current - 1) / (by_voltage + by_current + 2)


def margin(frequency, gain):
    """Unity-gain frequency and phase margin in degrees at the first crossing of |T| = 1 downward."""
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) == 0:
        raise LoopError("|T| does not fall through 1 in the swept range")
    k = below[0]
    share = np.log(magnitude[k]) / np.log(magnitude[k] / magnitude[k + 1])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # a negative-feedback loop starts near 0 degrees, or -90 where an integrator dominates; an inverted
    # one starts near -180 or -270 and so reads a margin at or below zero instead of passing as stable
    phase -= 360 * np.ceil((phase[0] - 45) / 360)
    crossing = np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k]))
    return crossing, 180 + phase[k] + share * (phase[k + 1] - phase[k])


def worst_margin(paths):
    """Unity-gain frequency and phase margin of the file with the least margin."""
    results = []
    for path in paths:
        frequency, columns = read_complex(path)
        missing = {"va", "vb", "ia"} - set(columns)
        if missing:
            raise LoopError(f"{path}: no column {', '.join(sorted(missing))}")
        results.append(margin(frequency, loop_gain(columns["va"], columns["vb"], columns["ia"])))
    return min(results, key=lambda result: result[1])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", help="figure name, such as pm_diff")
    parser.add_argument("files", nargs="+", help="wrdata files with columns va, vb and ia, one for each held phase")
    options = parser.parse_args(arguments)
    try:
        crossing, worst = worst_margin(options.files)
    except LoopError as error:
        sys.exit(f"loopgain: {error}")
    print(f"{options.name}_deg = {worst:.2f}")
    print(f"{options.name}_ugf_mhz = {crossing / 1e6:.2f}")


if __name__ == "__main__":
    main()
