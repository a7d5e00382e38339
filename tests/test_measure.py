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
IQ = CASES["iq"]
IMAGE = CASES["image_rejection"]
EDIT = CASES["edit"]
CLI = CASES["cli"]

# Vector columns of each measurement's record, in their default order
VECTORS = {"gain": ("rf", "if"), "iip3": ("if",), "iq": ("rf", "i", "q")}
NAMES = {"rf": measure.RF_VECTOR, "if": measure.IF_VECTOR, "i": measure.I_VECTOR,
         "q": measure.Q_VECTOR}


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
    drift = vector.get("drift")
    settling = 0.0 if drift is None else drift["amplitude"] * np.exp(
        -(time - time[0]) / drift["time_constant"])
    return vector["offset"] + settling + sum(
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


def test_iip3_drift_is_fitted_out(tmp_path):
    case = IIP3["drifting"]
    record = render(case, "iip3", tmp_path / "tt.txt")
    fitted = measure.iip3_dbm(record, case["f1"], case["f2"], case["lo"], case["pin_dbm"])
    plain = measure.iip3_dbm(record, case["f1"], case["f2"], case["lo"], case["pin_dbm"],
                             detrend=False)
    assert list(fitted) == pytest.approx(iip3_figures(case), abs=case["tolerance_db"])
    assert abs(plain[0] - case["iip3_dbm"]) > 1.0


@pytest.mark.parametrize("name", ["harmonics_drift", "harmonics_fast_drift",
                                  "large_third_harmonic"])
def test_iip3_products_and_drift_are_fitted_out(tmp_path, name):
    case = IIP3[name]
    record = render(case, "iip3", tmp_path / "tt.txt")
    fitted = measure.iip3_dbm(record, case["f1"], case["f2"], case["lo"], case["pin_dbm"])
    plain = measure.iip3_dbm(record, case["f1"], case["f2"], case["lo"], case["pin_dbm"],
                             detrend=False)
    print(f"iip3 {name}: fitted {fitted[0]:.4f} dBm, whole-record DFT {plain[0]:.4f} dBm, "
          f"expected {case['iip3_dbm']:.4f} dBm")
    assert list(fitted) == pytest.approx(iip3_figures(case), abs=case["tolerance_db"])
    assert abs(plain[0] - case["iip3_dbm"]) > case["plain_error_db"]


def test_iip3_channels_worst_first(tmp_path):
    good = IIP3["equal"]
    worse = IIP3["worse_lower"]
    time = record_time(good)
    for order in [("if_i", "if_q"), ("if_q", "if_i")]:
        columns = {order[0]: waveform(time, good["if"]), order[1]: waveform(time, worse["if"])}
        path = tmp_path / f"{order[0]}.txt"
        np.savetxt(path, np.column_stack([time, columns["if_i"], time, columns["if_q"]]),
                   fmt="% .8e", header="time if_i time if_q", comments="")
        figures = dict(measure.iip3_channels(path, good["f1"], good["f2"], good["lo"],
                                             good["pin_dbm"], "iip3_dbm", ["if_i", "if_q"]))
        assert figures["iip3_dbm"] == pytest.approx(worse["iip3_dbm"], abs=0.05)
        assert figures[f"iip3_dbm_{order[0]}"] == pytest.approx(good["iip3_dbm"], abs=0.05)
        assert figures[f"iip3_dbm_{order[1]}"] == pytest.approx(worse["iip3_dbm"], abs=0.05)


def test_iip3_missing_channel_fails(tmp_path):
    case = IIP3["equal"]
    record = render(case, "iip3", tmp_path / "tt.txt")
    with pytest.raises(measure.RecordError):
        measure.iip3_channels(record, case["f1"], case["f2"], case["lo"], case["pin_dbm"],
                              "iip3_dbm", ["if_i", "if_q"])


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


# I/Q gain, phase and LO leakage

def iq_measure(case, record):
    return measure.iq_figures(record, case["rf_hz"], case["if_hz"], case.get("lo_hz"))


@pytest.mark.parametrize("name", measured(IQ))
def test_iq_measures(tmp_path, name):
    case = IQ[name]
    figures = iq_measure(case, render(case, "iq", tmp_path / "hg.txt"))
    assert figures["gain_i_db"] == pytest.approx(case["gain_i_db"], abs=case["tolerance_db"])
    assert figures["gain_q_db"] == pytest.approx(case["gain_q_db"], abs=case["tolerance_db"])
    assert figures["phase_deg"] == pytest.approx(case["phase_deg"], abs=case["tolerance_deg"])
    if "lo_dbm" in case:
        assert figures["lo_dbm"] == pytest.approx(case["lo_dbm"], abs=case["tolerance_db"])


@pytest.mark.parametrize("name", rejected(IQ))
def test_iq_rejects(tmp_path, name):
    case = IQ[name]
    record = render(case, "iq", tmp_path / "hg.txt")
    with pytest.raises(error_class(case)):
        iq_measure(case, record)


def test_iq_swapped_channels_flip_signs(tmp_path):
    leading = IQ["q_leading"]
    swapped = IQ["channels_swapped"]
    forward = measure.quadrature_error(iq_measure(leading, render(leading, "iq", tmp_path / "a.txt")))
    backward = measure.quadrature_error(iq_measure(swapped, render(swapped, "iq", tmp_path / "b.txt")))
    assert forward[0] == pytest.approx(-backward[0], abs=0.01)
    assert forward[0] > 0.5
    assert forward[1] == pytest.approx(2.0, abs=0.05)
    assert backward[1] == pytest.approx(-182.0, abs=0.05)


@pytest.mark.parametrize("case", IMAGE["cases"])
def test_image_rejection(case):
    value = measure.image_rejection_db(case["gain_db"], case["phase_deg"])
    assert value == pytest.approx(case["rejection_db"], abs=IMAGE["tolerance_db"])


def test_image_rejection_has_a_ceiling():
    assert measure.image_rejection_db(0.0, 0.0) == pytest.approx(
        measure.IMAGE_REJECTION_CEILING_DB)


@pytest.mark.parametrize("case", IMAGE["floor_cases"])
def test_image_rejection_has_a_floor(case):
    value = measure.image_rejection_db(case["gain_db"], case["phase_deg"])
    assert value == pytest.approx(measure.IMAGE_REJECTION_FLOOR_DB)


def test_image_rejection_refuses_nan():
    with pytest.raises(measure.MeasureError):
        measure.image_rejection_db(float("nan"), 0.0)


@pytest.mark.parametrize("first, second, worse", [(0.8, 0.2, 0.8), (0.2, 0.8, 0.8),
                                                  (-0.9, 0.3, -0.9), (0.3, -0.9, -0.9)])
def test_worse_signed(first, second, worse):
    assert measure.worse_signed(first, second) == worse


# Command line

def parse_figures(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines())}


CONV_FIGURES = ["hg_gain_db", "lg_gain_db", "hg_gain_i_db", "hg_gain_q_db", "lg_gain_i_db",
                "lg_gain_q_db", "step_db", "iq_gain_db", "iq_phase_deg", "lo_leak_dbm",
                "lg10_gain_db", "lg_compression_db"]


@pytest.mark.parametrize("key", ["conv", "conv_reversed"])
def test_cli_conv(tmp_path, key):
    conv = CLI[key]
    render(IQ[conv["high"]], "iq", tmp_path / "hg.txt")
    render(IQ[conv["low"]], "iq", tmp_path / "lg.txt")
    render(IQ[conv["large"]], "iq", tmp_path / "lg10.txt")
    result = run_cli("conv", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == set(CONV_FIGURES)
    for name, value in figures.items():
        assert value == pytest.approx(conv[name], abs=conv["tolerance"]), name


def test_cli_mismatch(tmp_path):
    setup = CLI["mismatch"]
    record = render(IQ[setup["record"]], "iq", tmp_path / "iq.txt")
    result = run_cli("mismatch", record)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    names = ["gain_i_db", "gain_q_db", "gain_imbalance_db", "phase_error_deg",
             "image_rejection_db"]
    assert set(figures) == set(names)
    for name in names:
        assert figures[name] == pytest.approx(setup[name], abs=setup["tolerance"]), name


def test_cli_mismatch_q_swapped(tmp_path):
    setup = CLI["mismatch_swapped"]
    record = render(IQ[setup["record"]], "iq", tmp_path / "iq.txt")
    result = run_cli("mismatch", record)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    for name in ["gain_imbalance_db", "phase_error_deg"]:
        assert figures[name] == pytest.approx(setup[name], abs=setup["tolerance"]), name
    assert measure.IMAGE_REJECTION_FLOOR_DB <= figures["image_rejection_db"]
    assert figures["image_rejection_db"] < setup["image_rejection_below_db"]


def test_cli_mismatch_missing_record(tmp_path):
    result = run_cli("mismatch", tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""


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
        record = render(IQ[setup[side]], "iq", tmp_path / file_name)
        damage = setup.get(f"corrupt_{side}")
        if damage:
            corrupt(record, damage, record)
    result = run_cli("conv", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


BYPASS_FIGURES = ["byp_gain_db", "lg_gain_db", "byp_gain_i_db", "byp_gain_q_db", "lg_gain_i_db",
                  "lg_gain_q_db", "byp_below_lg_db", "byp_iq_gain_db", "byp_iq_phase_deg",
                  "byp0_gain_db", "byp_compression_db"]
BYPASS_RECORDS = [("low", "lg.txt"), ("small", "byp.txt"), ("large", "byp0.txt")]


def bypass_cli(setup, folder):
    plan = [] if setup.get("default_plan") else ["--rf", CLI["bypass"]["rf_hz"],
                                                 "--if", CLI["bypass"]["if_hz"]]
    return run_cli("bypass", "--dir", folder, *plan)


@pytest.mark.parametrize("key", ["bypass", "bypass_reversed"])
def test_cli_bypass(tmp_path, key):
    setup = CLI[key]
    for side, file_name in BYPASS_RECORDS:
        render(IQ[setup[side]], "iq", tmp_path / file_name)
    result = bypass_cli(setup, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == set(BYPASS_FIGURES)
    for name, value in figures.items():
        assert value == pytest.approx(setup[name], abs=setup["tolerance"]), name


@pytest.mark.parametrize("kind", CLI["bypass_failure"])
def test_cli_bypass_failure_prints_no_figure(tmp_path, kind):
    setup = CLI["bypass_failure"][kind]
    for side, file_name in BYPASS_RECORDS:
        if side not in setup:
            continue
        record = render(IQ[setup[side]], "iq", tmp_path / file_name)
        damage = setup.get(f"corrupt_{side}")
        if damage:
            corrupt(record, damage, record)
    result = bypass_cli(setup, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
