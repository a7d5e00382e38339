"""IF gain through the range changes."""

import argparse
import pathlib
import shlex
import subprocess
import sys

import numpy as np

from toubal.records import read_figures, table

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = pathlib.Path("signoff/toubal.toml")
BUILD = pathlib.Path("build/modes")
DOC = pathlib.Path("doc/modes.rst")
CORNERS = ["tt", "ss_cold"]

RF_HZ = 2.46e9
IF_HZ = 20e6
SEGMENT_S = 600e-9
WINDOW_S = 50e-9
STEP_S = 10e-9
BAND_DB = 0.5
SETTLED_S = 150e-9

# Ranges of the four segments, in the order of benches/modes_tone.sp
SEGMENTS = ["high", "low", "bypass", "high"]

BENCH = '''
[[bench]]
name = "modes_tone"
deck = "benches/modes_tone.sp"
post = ".venv/bin/python -m toubal.modes measure $SIGNOFF_DIR/record.txt"
minutes = 120
'''


class RecordError(Exception):
    """A record that gives no gain track."""


def read_record(path):
    """Time, RF pin and both IF pairs from a wr_vecnames record, selected by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path} is empty")
    names = lines[0].split()
    wanted = ["rf_pin", "if_i", "if_q"]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise RecordError(f"{path} has no vector {', '.join(missing)}")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RecordError(f"{path}: unreadable line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RecordError(f"{path}: rows do not match the {len(names)} names")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    return data[:, 0], columns["rf_pin"], columns["if_i"], columns["if_q"]


def amplitude(time, signal, frequency, start, stop):
    """Amplitude of one frequency over a window of whole periods."""
    inside = (time >= start - 1e-13) & (time < stop - 1e-13)
    t = time[inside]
    x = signal[inside]
    phasor = np.mean(x * np.exp(-2j * np.pi * frequency * t))
    return 2 * abs(phasor)


def gain_track(time, rf_pin, if_i, if_q, step=STEP_S, window=WINDOW_S):
    """Lesser of the I and Q gain in dB for each window, against the window's end time."""
    time = np.asarray(time, dtype=float)
    if len(time) < 3:
        raise RecordError("record too short")
    spacing = np.diff(time)
    if np.any(spacing <= 0) or np.ptp(spacing) > 1e-3 * np.mean(spacing):
        raise RecordError("record is not on a uniform grid")
    if time[-1] - time[0] < window:
        raise RecordError("record shorter than one window")
    ends = np.arange(time[0] + window, time[-1] + 0.5 * spacing[0], step)
    gains = []
    for end in ends:
        rf = amplitude(time, rf_pin, RF_HZ, end - window, end)
        if rf <= 0:
            raise RecordError(f"no RF at the pin in the window ending {end * 1e9:.0f} ns")
        channels = [amplitude(time, signal, IF_HZ, end - window, end) for signal in (if_i, if_q)]
        gains.append(20 * np.log10(min(channels) / rf))
    return ends, np.array(gains)


def edge_figures(ends, gains, edge, stop, band=BAND_DB, settled=SETTLED_S):
    """Settled gain, deepest hole and settling time of one segment after its edge."""
    inside = (ends - WINDOW_S >= edge - 1e-13) & (ends <= stop + 1e-13)
    if not np.any(inside):
        raise RecordError(f"no whole window between {edge * 1e9:.0f} and {stop * 1e9:.0f} ns")

    # Take the settled gain over the segment's last windows
    t = ends[inside]
    g = gains[inside]
    tail = g[t >= stop - settled]
    final = np.median(tail)
    outside = np.abs(g - final) > band

    # A gain still moving by more than the band over the last windows has not settled
    if np.ptp(tail) > band:
        settle = float("inf")
    elif not np.any(outside):
        settle = t[0] - edge
    elif outside[-1]:
        settle = float("inf")
    else:
        settle = t[np.nonzero(outside)[0][-1] + 1] - edge
    return {"final_db": float(final), "hole_db": float(np.min(g) - final), "settle_s": float(settle)}


def measure(path):
    """Print the figures of every edge of a record."""
    time, rf_pin, if_i, if_q = read_record(path)
    ends, gains = gain_track(time, rf_pin, if_i, if_q)
    for index in range(1, len(SEGMENTS)):
        edge = index * SEGMENT_S
        figures = edge_figures(ends, gains, edge, edge + SEGMENT_S)
        name = f"{SEGMENTS[index - 1]}_to_{SEGMENTS[index]}"
        print(f"{name}_final_db = {figures['final_db']:.4f}")
        print(f"{name}_hole_db = {figures['hole_db']:.4f}")
        if np.isfinite(figures["settle_s"]):
            print(f"{name}_settle_ns = {figures['settle_s'] * 1e9:.1f}")
        else:
            print(f"modes: {name} never settles within {BAND_DB} dB", file=sys.stderr)
    np.savetxt(pathlib.Path(path).with_name("track.txt"), np.column_stack([ends, gains]),
               header="window_end_s gain_db")
    return 0




def write_doc(command, results):
    edges = [f"{SEGMENTS[index - 1]}_to_{SEGMENTS[index]}" for index in range(1, len(SEGMENTS))]
    header = ["corner", "change", "settled gain (dB)", "deepest hole (dB)", "within 0.5 dB after (ns)"]
    rows = []
    for corner in CORNERS:
        figures = results[corner]
        for edge in edges:
            final = figures.get(f"{edge}_final_db")
            hole = figures.get(f"{edge}_hole_db")
            settle = figures.get(f"{edge}_settle_ns")
            rows.append([corner, edge.replace("_", " "),
                         "failed" if final is None else f"{final:.2f}",
                         "failed" if hole is None else f"{hole:.2f}",
                         "never" if settle is None else f"{settle:.0f}"])
    text = [
        ".. Generated by make modes (toubal/modes.py). Do not edit: run make modes again.",
        "",
        "IF gain through the range changes",
        "=================================",
        "",
        "The whole front-end (transistors, schematic with the drawn cores extracted as signoff/toubal.toml",
        "names them) converts a -40 dBm tone at 2.46 GHz with the LO at 2.44 GHz, so the IF is 20 MHz.",
        "gr and byp switch with 1 ns edges every 600 ns, from high gain to low gain, to bypass and back to",
        "high gain. The gain is the lesser of the I and Q channels, read over 50 ns windows stepped by",
        "10 ns, each against the pin voltage of the same window, and is given against the window's end.",
        "A segment's settled gain is the median over its last 150 ns. The deepest hole is the lowest window",
        "gain after the edge against that settled gain, and the settling time is when the gain enters and",
        "stays within 0.5 dB of it. Because a window must lie wholly after the edge, no time under 50 ns",
        "can be resolved.",
        "",
        table(header, rows),
        "",
        "Command",
        "-------",
        "",
        f"``{command}``, on the configuration that ``make modes`` writes under build/modes/.",
        "",
    ]
    (ROOT / DOC).write_text("\n".join(text))


def run():
    text = (ROOT / CONFIG).read_text()
    config = BUILD / "toubal_modes.toml"
    (ROOT / config).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / config).write_text(f"# Generated by make modes from {CONFIG}, with the modes_tone bench added\n"
                               + text + BENCH)
    print(f"modes: wrote {config}", flush=True)
    command = ["signoff", "sim", str(config), "modes_tone", "--corner", ",".join(CORNERS),
               "-j", "2", "--out", str(BUILD / "runs")]
    print(f"modes: {shlex.join(command)}", flush=True)
    subprocess.run(command, cwd=ROOT, check=False)
    results = {}
    for corner in CORNERS:
        results[corner] = read_figures(ROOT / BUILD / "runs" / "spec" / "modes_tone" / corner / "post.log")
        print(f"modes: {corner}: {len(results[corner])} figures", flush=True)
    write_doc(shlex.join(command), results)
    print(f"modes: wrote {DOC}", flush=True)
    wanted = 3 * (len(SEGMENTS) - 1)
    failed = [corner for corner in CORNERS if len(results[corner]) < wanted]
    if failed:
        print(f"modes: missing figures at {', '.join(failed)}", flush=True)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m toubal.modes")
    commands = parser.add_subparsers(dest="command")
    reader = commands.add_parser("measure")
    reader.add_argument("record")
    commands.add_parser("run")
    args = parser.parse_args(argv)
    try:
        if args.command == "measure":
            return measure(args.record)
        return run()
    except RecordError as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
