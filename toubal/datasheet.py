"""Datasheet tables."""

import argparse
import csv
import pathlib
import re
import shlex
import subprocess
import sys
import tomllib

from toubal import records

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = pathlib.Path("signoff/toubal.toml")
BUILD = pathlib.Path("build/datasheet")
MISMATCH_BUILD = pathlib.Path("build/datasheet_mismatch")
ROWS_DOC = pathlib.Path("doc/datasheet_rows.rst")
LO_CONFIG = pathlib.Path("signoff/lo_gen.toml")
LO_ROWS_DOC = pathlib.Path("doc/datasheet_lo_gen.rst")
MODEL_DOC = pathlib.Path("doc/datasheet_model.rst")
TWOTONE_DOC = pathlib.Path("doc/twotone.rst")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
TYPICAL = "tt"
GENERATOR = "make datasheet (toubal/datasheet.py)"
NOT_MEASURED = "not measured"

# Benches whose rows draw mismatch samples at tt
MISMATCH_BENCHES = ["offset"]

# Figures of the model bench, in the order the table gives them
MODEL_FIGURES = [
    ("hg_iip3_dbm", "high-gain IIP3, lesser of I and Q", "dBm"),
    ("lg_iip3_dbm", "low-gain IIP3, lesser of I and Q", "dBm"),
    ("gain_err_db", "high-gain conversion gain, model less transistors", "dB"),
    ("nf_db", "high-gain noise figure of one channel, DSB", "dB"),
    ("nf_cascade_db", "cascade noise estimate from .noise, DSB", "dB"),
    ("hg_twotone_pin_dbm", "high-gain two-tone input power per tone", "dBm"),
    ("hg_fund_dbv", "high-gain IF fundamental", "dBV"),
    ("hg_im3_dbv", "high-gain IF IM3 product", "dBV"),
    ("lg_twotone_pin_dbm", "low-gain two-tone input power per tone", "dBm"),
    ("lg_fund_dbv", "low-gain IF fundamental", "dBV"),
    ("lg_im3_dbv", "low-gain IF IM3 product", "dBV"),
]


class DatasheetError(Exception):
    """A run that can't give the datasheet its figures."""


def load_rows(config):
    """Rows of the locked limits file first, then the project's own."""
    document = tomllib.loads((ROOT / config).read_text())
    rows = []
    if "include" in document:
        included = tomllib.loads((ROOT / document["include"]).read_text())
        rows += included.get("spec", [])
    rows += document.get("spec", [])
    drawn = [cell["name"] for cell in document.get("cell", []) if cell.get("layout")]
    benches = [bench["name"] for bench in document.get("bench", [])]
    return rows, drawn, benches


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) if parts else "none"
    if row.get("stretch"):
        text += " (stretch)"
    if row.get("corners"):
        text += f" at {', '.join(row['corners'])}"
    return text


def source_text(row, drawn):
    """Model for the model bench, else transistors or schematic as the row's about says."""
    extracted = f" with {', '.join(name.replace('_', ' ') for name in drawn)} extracted" if drawn else ""
    if row["figure"].startswith("model."):
        return "model"
    if "(transistors" in row.get("about", ""):
        return "transistors" + extracted
    return "schematic" + extracted


def read_values(folder):
    """Values of each row by corner, from spec/values.csv."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header {reader.fieldnames} has no row, where and value")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: line {number} has no number: {line}") from None
            # A mismatch row's place reads like "tt, 3sigma of 50 samples".
            corner = re.split(r"[,\s]", (line["where"] or "").strip())[0]
            values.setdefault(line["row"], []).append((corner, value))
    return values


def read_status(folder, rows):
    """Status of each row as signoff wrote it in spec/table.md, found by the row's about."""
    path = folder / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    names = {row.get("about", row["name"]): row["name"] for row in rows}
    status = {}
    lines = path.read_text().splitlines()
    for line in lines[2:]:
        if not line.strip():
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: unread line: {line}")
        if cells[0] not in names:
            raise DatasheetError(f"{path}: no row has the description {cells[0]!r}")
        status[names[cells[0]]] = cells[7]
    return status


def number(value):
    return f"{value:.4g}"


def spread(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in row[1:]]
    return lines + [""]


def write_rows(folder, command, config, mismatch=None, out=None):
    """Write the rows; mismatch is an optional (folder, command) whose run gives the rows of the
    mismatch benches, because a run with --corner draws their samples at every corner."""
    rows, drawn, _ = load_rows(config)
    values = read_values(ROOT / folder)
    status = read_status(ROOT / folder, rows)
    sources = {}
    if mismatch is not None:
        mismatch_values = read_values(ROOT / mismatch[0])
        mismatch_status = read_status(ROOT / mismatch[0], rows)
        for row in rows:
            if row["figure"].split(".")[0] in MISMATCH_BENCHES:
                values[row["name"]] = mismatch_values.get(row["name"], [])
                status[row["name"]] = mismatch_status.get(row["name"], NOT_MEASURED)
                sources[row["name"]] = "[2]"

    # Build one line a row
    table = []
    unmeasured = []
    for row in rows:
        found = values.get(row["name"], [])
        typical = [value for corner, value in found if corner == TYPICAL]
        everything = [value for _, value in found]
        if found:
            cells = [number(min(everything)), spread(typical) if typical else NOT_MEASURED,
                     number(max(everything))]
            run = sources.get(row["name"], "[1]")
        else:
            cells = [NOT_MEASURED] * 3
            run = "none"
            unmeasured.append(row["name"])
        corners = sorted({corner for corner, _ in found}, key=lambda name: (
            CORNERS.index(name) if name in CORNERS else len(CORNERS), name))
        table.append([f"``{row['name']}``", *cells, row.get("unit", ""), limit_text(row),
                      source_text(row, drawn), ", ".join(corners) or "none",
                      status.get(row["name"], NOT_MEASURED), run])

    # Write the include
    text = [
        f".. Generated by {GENERATOR} from ``{command}``. Do not edit: run make datasheet again.",
        "",
        *list_table(["row", "min", "typical (tt)", "max", "unit", "limit", "source", "corners",
                     "status", "run"], table),
        f"[1] ``{command}``",
        "",
    ]
    if mismatch is not None:
        text += [f"[2] ``{mismatch[1]}``", ""]
    (ROOT / (out or ROWS_DOC)).write_text("\n".join(text))
    return len(rows), unmeasured


def transistor_iip3():
    """IIP3 at the lowest power of each range at tt, from doc/twotone.rst's results table."""
    path = ROOT / TWOTONE_DOC
    if not path.is_file():
        raise DatasheetError(f"{TWOTONE_DOC} is missing; run make twotone")
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0] != TYPICAL or fields[1] not in ("high", "low"):
            continue
        try:
            power, iip3 = float(fields[2]), float(fields[3])
        except ValueError:
            continue
        if fields[1] not in found or power < found[fields[1]][0]:
            found[fields[1]] = (power, iip3)
    if set(found) != {"high", "low"}:
        raise DatasheetError(f"{TWOTONE_DOC} holds no tt IIP3 for both ranges")
    return found


def write_model(log, command):
    """Write the model's figures at tt, or say why there are none; return the failure if any."""
    header = f".. Generated by {GENERATOR}. Do not edit: run make datasheet again."
    try:
        if not (ROOT / log).is_file():
            raise DatasheetError(f"the model bench left no {log}")
        printed = records.read_figures(ROOT / log)
        missing = [name for name, _, _ in MODEL_FIGURES if name not in printed]
        if missing:
            raise DatasheetError(f"{log} holds no {', '.join(missing)}")
        transistors = transistor_iip3()
    except DatasheetError as error:
        (ROOT / MODEL_DOC).write_text("\n".join([
            header, "",
            "The model's figures are not given, because the model bench's run failed or has not",
            f"been made ({error}, run ``{command}``).", ""]))
        return str(error)

    # Tabulate the model's figures
    rows = [[description, number(printed[name]), unit] for name, description, unit in MODEL_FIGURES]
    text = [header, "", f"The model bench gives these figures at tt (``{command}``).", "",
            *list_table(["figure", "value", "unit"], rows)]

    # Set the model's IIP3 beside the transistor two-tone
    for prefix, range_name in (("hg", "high"), ("lg", "low")):
        model = printed[f"{prefix}_iip3_dbm"]
        power, transistor = transistors[range_name]
        side = "above" if model >= transistor else "below"
        text += [f"In {range_name} gain the model's IIP3 is {model:.2f} dBm, against "
                 f"{transistor:.2f} dBm from the transistor two-tone at {power:g} dBm per tone "
                 f"(doc/twotone.rst), so the model lies {abs(model - transistor):.2f} dB {side} "
                 "the transistors.", ""]
    (ROOT / MODEL_DOC).write_text("\n".join(text))
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m toubal.datasheet")
    parser.add_argument("--run", type=pathlib.Path,
                        help="read this signoff sim folder, which holds its command.txt, and run nothing")
    parser.add_argument("--mismatch-run", type=pathlib.Path,
                        help="read the mismatch rows from this signoff sim folder, which holds its "
                             "command.txt")
    parser.add_argument("--model-log", type=pathlib.Path,
                        help="the model bench's command.log (default: the run's own at tt)")
    parser.add_argument("--lo-run", type=pathlib.Path,
                        help="also write the LO generator's rows from this signoff run or sim folder of "
                             f"{LO_CONFIG}, which holds its command.txt")
    parser.add_argument("-j", "--cores", type=int, default=2, choices=range(1, 9))
    arguments = parser.parse_args(argv)

    # Run every bench at the four corners, and the mismatch benches at their own corner
    folder = arguments.run or BUILD
    mismatch_folder = arguments.mismatch_run or (None if arguments.run else MISMATCH_BUILD)
    if arguments.run is None:
        _, _, benches = load_rows(CONFIG)
        commands = [
            (BUILD, ["signoff", "sim", str(CONFIG),
                     *[bench for bench in benches if bench not in MISMATCH_BENCHES],
                     "--corner", ",".join(CORNERS),
                     "-j", str(arguments.cores), "--out", str(BUILD)]),
            (MISMATCH_BUILD, ["signoff", "sim", str(CONFIG), *MISMATCH_BENCHES,
                              "-j", str(arguments.cores), "--out", str(MISMATCH_BUILD)]),
        ]
        for out, command in commands:
            print(f"datasheet: {shlex.join(command)}", flush=True)
            done = subprocess.run(command, cwd=ROOT, check=False)
            if (ROOT / out).is_dir():
                (ROOT / out / "command.txt").write_text(shlex.join(command) + "\n")
            print(f"datasheet: signoff sim exited {done.returncode}", flush=True)
    command_file = ROOT / folder / "command.txt"
    if not command_file.is_file():
        print(f"datasheet: {folder} holds no command.txt, so the command that made it is unknown",
              flush=True)
        return 1
    command = command_file.read_text().strip()
    mismatch = None
    if mismatch_folder is not None:
        mismatch_file = ROOT / mismatch_folder / "command.txt"
        if not mismatch_file.is_file():
            print(f"datasheet: {mismatch_folder} holds no command.txt, so the command that made it "
                  "is unknown", flush=True)
            return 1
        mismatch = (mismatch_folder, mismatch_file.read_text().strip())

    # Write the rows
    try:
        count, unmeasured = write_rows(folder, command, CONFIG, mismatch)
    except DatasheetError as error:
        print(f"datasheet: {error}", flush=True)
        return 1
    print(f"datasheet: wrote {ROWS_DOC}, {count} rows, {count - len(unmeasured)} measured",
          flush=True)
    if unmeasured:
        print(f"datasheet: not measured: {', '.join(unmeasured)}", flush=True)

    # Write the model's figures
    # The log sits at FOLDER/spec/model/tt/command.log of the run that made it.
    log = arguments.model_log or folder / "spec" / "model" / TYPICAL / "command.log"
    model_folder = log.parents[3] if len(log.parents) > 3 else folder
    model_command_file = ROOT / model_folder / "command.txt"
    model_command = (model_command_file.read_text().strip() if model_command_file.is_file()
                     else f"no command.txt in {model_folder}")
    failure = write_model(log, model_command)
    if failure:
        print(f"datasheet: wrote {MODEL_DOC} without the model's figures: {failure}", flush=True)
        return 1
    print(f"datasheet: wrote {MODEL_DOC}", flush=True)

    # Write the LO generator's rows
    if arguments.lo_run is not None:
        lo_file = ROOT / arguments.lo_run / "command.txt"
        if not lo_file.is_file():
            print(f"datasheet: {arguments.lo_run} holds no command.txt, so the command that made it "
                  "is unknown", flush=True)
            return 1
        try:
            count, unmeasured = write_rows(arguments.lo_run, lo_file.read_text().strip(), LO_CONFIG,
                                           out=LO_ROWS_DOC)
        except DatasheetError as error:
            print(f"datasheet: {error}", flush=True)
            return 1
        print(f"datasheet: wrote {LO_ROWS_DOC}, {count} rows, {count - len(unmeasured)} measured",
              flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
