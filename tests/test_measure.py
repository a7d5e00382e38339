"""FFT measurement tests."""

import pathlib
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from toubal import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE_FILE = pathlib.Path(__file__).resolve().parent / "cases" / "measure_cases.toml"

with CASE_FILE.open("rb") as case_stream:
    CASES = tomllib.load(case_stream)
GAIN = CASES["gain"]
IIP3 = CASES["iip3"]
EDIT = CASES["edit"]
CLI = CASES["cli"]

# Vector columns of each measurement's record, in their default order
VECTORS = {"gain": ("rf", "if"), "iip3": ("if",)}
NAMES = {"rf": measure.RF_VECTOR, "if": measure.IF_VECTOR}


def measured(cases):
    return [name for name, case in cases.items() if "error" not in case]


def rejected(cases):
    return [name for name, case in cases.items() if "error" in case]


def record_time(case):
    """Uneven time points from start to start + span."""
    span, step, jitter = case["span"], case["step"], case["jitter"]
    rng = np.random.default_rng(case["seed"])
    steps = step * rng.uniform(1 - jitter, 1 + jitter, int(1.2 * span / step))
    if steps.sum() <= span:
        raise ValueError(f"{steps.size} steps of {step:g} s do not reach {span:g} s")
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = case["start"] + np.append(time[time < span], span)
    time[0] += case.get("late_first_point", 0.0)
    return time


def waveform(time, vector):
    return vector["offset"] + sum(
        tone["amplitude"] * np.cos(2 * np.pi * tone["frequency"] * time + tone["phase"])
        for tone in vector["tones"])


def render(case, kind, path):
    """Write a case in ngspice wrdata layout (t, v1, t, v2, ...) under a wr_vecnames header."""
    time = record_time(case)
    columns = []
    header = []
    for name in case.get("columns", VECTORS[kind]):
        columns += [time, waveform(time, case[name])]
        header += ["time", NAMES[name]]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", header=" ".join(header), comments="")
    return path


def error_class(case):
    error = getattr(measure, case["error"], None)
    if not (isinstance(error, type) and issubclass(error, measure.MeasureError)):
        raise ValueError(f"{case['error']} is not a measurement error")
    return error


def iip3_figures(case):
    return [case["iip3_dbm"], case["iip3_dbm_2f1_f2"], case["iip3_dbm_2f2_f1"]]


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "toubal.measure", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, check=False)


# Single-tone gain

@pytest.mark.parametrize("name", measured(GAIN))
def test_gain_measures(tmp_path, name):
    case = GAIN[name]
    record = render(case, "gain", tmp_path / "hg.txt")
    assert measure.gain_db(record) == pytest.approx(case["gain_db"], abs=case["tolerance_db"])


@pytest.mark.parametrize("name", rejected(GAIN))
def test_gain_rejects(tmp_path, name):
    case = GAIN[name]
    record = render(case, "gain", tmp_path / "hg.txt")
    with pytest.raises(error_class(case)):
        measure.gain_db(record)


# Two-tone IIP3

@pytest.mark.parametrize("name", measured(IIP3))
def test_iip3_measures(tmp_path, name):
    case = IIP3[name]
    record = render(case, "iip3", tmp_path / "tt.txt")
    figures = measure.iip3_dbm(record, case["f1"], case["f2"], case["lo"], case["pin_dbm"])
    assert list(figures) == pytest.approx(iip3_figures(case), abs=case["tolerance_db"])


@pytest.mark.parametrize("name", rejected(IIP3))
def test_iip3_rejects(tmp_path, name):
    case = IIP3[name]
    record = render(case, "iip3", tmp_path / "tt.txt")
    with pytest.raises(error_class(case)):
        measure.iip3_dbm(record, case["f1"], case["f2"], case["lo"], case["pin_dbm"])


# Bad records

def corrupt(good, kind, path):
    """Write a copy of a good record with one kind of damage."""
    rows = good.read_text().splitlines()
    row = EDIT["row"]
    if kind == "empty":
        rows = []
    elif kind == "nan":
        rows[row] = rows[row].rsplit(None, 1)[0] + " nan"
    elif kind == "inf":
        rows[row] = rows[row].rsplit(None, 1)[0] + " inf"
    elif kind == "text":
        rows[row] = rows[row].rsplit(None, 1)[0] + " 1.0e-3x"
    elif kind == "short_row":
        rows[row] = rows[row].rsplit(None, 1)[0]
    elif kind == "one_vector":
        rows = [" ".join(line.split()[:2]) for line in rows]
    elif kind == "odd_columns":
        rows = [" ".join(line.split()[:3]) for line in rows]
    elif kind == "non_monotonic":
        rows[row], rows[row + 1] = rows[row + 1], rows[row]
    elif kind == "repeated_time":
        rows[row + 1] = rows[row]
    elif kind == "time_mismatch":
        tokens = rows[row].split()
        tokens[2] = f"{float(tokens[2]) + 1e-9:.8e}"
        rows[row] = " ".join(tokens)
    else:
        raise ValueError(f"unknown damage {kind}")
    path.write_text("\n".join(rows) + ("\n" if rows else ""))
    return path


BAD_KINDS = ["empty", "nan", "inf", "text", "short_row", "one_vector", "odd_columns",
             "non_monotonic", "repeated_time", "time_mismatch"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.RecordError):
        measure.gain_db(tmp_path / "absent.txt")


@pytest.mark.parametrize("kind", BAD_KINDS)
def test_bad_record_fails(tmp_path, kind):
    good = render(GAIN[EDIT["base"]], "gain", tmp_path / "good.txt")
    with pytest.raises(measure.RecordError):
        measure.gain_db(corrupt(good, kind, tmp_path / "bad.txt"))


def test_unnamed_record_fails(tmp_path):
    good = render(GAIN[EDIT["base"]], "gain", tmp_path / "good.txt")
    path = tmp_path / "unnamed.txt"
    path.write_text("\n".join(good.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(measure.RecordError):
        measure.gain_db(path)


def test_foreign_names_fail(tmp_path):
    good = render(GAIN[EDIT["base"]], "gain", tmp_path / "good.txt")
    path = tmp_path / "foreign.txt"
    rows = good.read_text().splitlines()
    path.write_text("\n".join([EDIT["foreign_header"]] + rows[1:]) + "\n")
    with pytest.raises(measure.RecordError):
        measure.gain_db(path)


def test_iip3_column_order(tmp_path):
    first = IIP3["rf_first"]
    last = IIP3["rf_last"]
    forward = measure.iip3_dbm(render(first, "iip3", tmp_path / "first.txt"), first["f1"],
                               first["f2"], first["lo"], first["pin_dbm"])
    backward = measure.iip3_dbm(render(last, "iip3", tmp_path / "last.txt"), last["f1"],
                                last["f2"], last["lo"], last["pin_dbm"])
    assert list(forward) == pytest.approx(list(backward), abs=1e-9)


# Command line

def parse_figures(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines())}


def test_cli_conv(tmp_path):
    conv = CLI["conv"]
    render(GAIN[conv["high"]], "gain", tmp_path / "hg.txt")
    render(GAIN[conv["low"]], "gain", tmp_path / "lg.txt")
    render(GAIN[conv["large"]], "gain", tmp_path / "lg10.txt")
    result = run_cli("conv", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"hg_gain_db", "lg_gain_db", "step_db", "lg10_gain_db",
                            "lg_compression_db"}
    for name, value in figures.items():
        assert value == pytest.approx(conv[name], abs=conv["tolerance_db"]), name


def test_cli_gain_name(tmp_path):
    setup = CLI["gain"]
    case = GAIN[setup["record"]]
    record = render(case, "gain", tmp_path / "hg.txt")
    result = run_cli("gain", record, "--name", setup["name"])
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == setup["name"]
    assert float(value) == pytest.approx(case["gain_db"], abs=case["tolerance_db"])


def iip3_cli(case, record):
    return run_cli("iip3", record, "--f1", case["f1"], "--f2", case["f2"], "--lo", case["lo"],
                   "--pin-dbm", case["pin_dbm"])


@pytest.mark.parametrize("key", ["record", "rf_first"])
def test_cli_iip3(tmp_path, key):
    case = IIP3[CLI["iip3"][key]]
    result = iip3_cli(case, render(case, "iip3", tmp_path / "tt.txt"))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    names = ["iip3_dbm", "iip3_dbm_2f1_f2", "iip3_dbm_2f2_f1"]
    levels = ["fund_f1_dbv", "fund_f2_dbv", "im3_2f1_f2_dbv", "im3_2f2_f1_dbv"]
    assert set(figures) == set(names + levels)
    assert [figures[name] for name in names] == pytest.approx(iip3_figures(case),
                                                              abs=case["tolerance_db"])


def test_cli_iip3_refuses_first_plan(tmp_path):
    case = IIP3[CLI["iip3"]["first_plan"]]
    result = iip3_cli(case, render(case, "iip3", tmp_path / "tt.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "IM3" in result.stderr


@pytest.mark.parametrize("kind", CLI["conv_failure"])
def test_cli_conv_failure_prints_no_figure(tmp_path, kind):
    setup = CLI["conv_failure"][kind]
    for side, file_name in [("high", "hg.txt"), ("low", "lg.txt"), ("large", "lg10.txt")]:
        if side not in setup:
            continue
        record = render(GAIN[setup[side]], "gain", tmp_path / file_name)
        damage = setup.get(f"corrupt_{side}")
        if damage:
            corrupt(record, damage, record)
    result = run_cli("conv", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
