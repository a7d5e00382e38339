"""Four-phase LO figures at the switch gates."""

import argparse
import pathlib
import sys

import numpy as np

from toubal.measure import RecordError, read_record

PHASES = ["ip", "qp", "in", "qn"]


class PhaseError(Exception):
    """A record that the phase figures can't be taken from."""


def read_gates(path):
    """Time, the four gate voltages in phase order and the replica's vlx, from a wrdata file."""
    names = [f"gate_{phase}" for phase in PHASES] + ["vlx"]
    time, columns = read_record(path, names)
    if len(time) < 100:
        raise PhaseError(f"{path}: {len(time)} points, too short for phase figures")
    return time, np.array(columns[:4]), np.array(columns[4])


def crossings(time, values, level, rising):
    """Times at which values cross level, rising or falling, by linear interpolation."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pair_crossings(time, falling, rising):
    """Times and levels at which one phase falls through the next as it rises."""
    difference = falling - rising
    index = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    times = time[index] + fraction * (time[index + 1] - time[index])
    levels = falling[index] + fraction * (falling[index + 1] - falling[index])
    return times, levels


def phase_order(time, gates, level, period):
    """True when every period holds exactly one rising edge of each phase, in phase order."""
    events = []
    for number, gate in enumerate(gates):
        events += [(moment, number) for moment in crossings(time, gate, level, rising=True)]
    events.sort()
    periods = (time[-1] - time[0]) / period
    if len(events) < 4 * int(periods) or len(events) > 4 * (int(periods) + 1):
        return False
    labels = [number for _, number in events]
    return all((labels[k + 1] - labels[k]) % 4 == 1 for k in range(len(labels) - 1))


def phase_figures(path, lo_hz):
    """Widths at the commutation level, centre spacing, crossing against vlx, and phase order."""
    time, gates, vlx = read_gates(path)
    period = 1 / lo_hz
    if time[-1] - time[0] < 4 * period:
        raise PhaseError(f"{path}: record shorter than four LO periods")

    # Find where each phase hands over to the next
    levels = []
    for number in range(4):
        _, pair = pair_crossings(time, gates[number], gates[(number + 1) % 4])
        if len(pair) == 0:
            return [("order_ok", 0.0)]
        levels.append(float(np.mean(pair)))
    level = float(np.mean(levels))
    if not phase_order(time, gates, level, period):
        return [("order_ok", 0.0)]

    # Take each phase's width and centre over whole pulses
    widths = []
    centres = []
    for gate in gates:
        starts = crossings(time, gate, level, rising=True)
        ends = crossings(time, gate, level, rising=False)
        ends = ends[ends > starts[0]]
        count = min(len(starts), len(ends))
        if count < 2:
            raise PhaseError(f"{path}: fewer than two whole pulses of a phase")
        widths.append(float(np.mean(ends[:count] - starts[:count])) / period * 100)
        centres.append((starts[:count] + ends[:count]) / 2)

    # Compare each centre with the next phase's, a quarter period later
    spacing = []
    for number in range(4):
        following = centres[(number + 1) % 4]
        errors = []
        for centre in centres[number]:
            later = following[following > centre]
            if len(later):
                errors.append(later[0] - centre - period / 4)
        spacing.append(float(np.mean(errors)) * 1e12)

    figures = [("order_ok", 1.0)]
    figures += [(f"width_{phase}_pct", width) for phase, width in zip(PHASES, widths)]
    figures += [(f"spacing_{phase}_ps", error) for phase, error in zip(PHASES, spacing)]
    figures.append(("spacing_err_ps", max(spacing, key=abs)))
    figures.append(("width_err_pct", max((width - 25 for width in widths), key=abs)))
    figures.append(("level_v", level))
    figures.append(("cross_err_mv", (level - float(np.mean(vlx))) * 1e3))
    figures.append(("cross_pair_err_mv", max(((pair - float(np.mean(vlx))) * 1e3 for pair in levels),
                                             key=abs)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m toubal.lophase")
    parser.add_argument("records", nargs="+", metavar="FILE:LO_HZ:PREFIX",
                        help="a record of the four gates and vlx, its LO frequency, and the prefix of its figures")
    arguments = parser.parse_args(argv)

    # Read the plan of each record
    plans = []
    for record in arguments.records:
        try:
            path, lo_hz, prefix = record.split(":")
            plans.append((path, float(lo_hz), prefix))
        except ValueError:
            print(f"lophase: {record} is not FILE:LO_HZ:PREFIX", file=sys.stderr)
            return 1

    # Compute every figure before printing any
    figures = []
    for path, lo_hz, prefix in plans:
        print(f"lophase: reading {path} at an LO of {lo_hz / 1e9:.4f} GHz")
        try:
            figures += [(prefix + name, value) for name, value in phase_figures(path, lo_hz)]
        except (PhaseError, RecordError) as error:
            print(f"lophase: {error}", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
