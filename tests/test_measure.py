"""FFT measurement tests."""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from toubal import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]

RF = 2.45e9
LO = 2.445e9
TONE_LOW = 2.45e9
TONE_HIGH = 2.4525e9
START = 50e-9


def uneven_time(span, step, seed):
    """Time points from START to START + span with steps between 0.5 and 1.5 times step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * span / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < span]
    return START + np.append(time, span)


def write_record(path, time, *vectors):
    """Write a record in ngspice wrdata layout (t, v1, t, v2, ...)."""
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")
    return path


def single_tone(path, span=200e-9, rf_amplitude=0.1, if_amplitude=0.5, seed=1):
    time = uneven_time(span, 8e-12, seed)
    rf = 0.9 + rf_amplitude * np.sin(2 * np.pi * RF * time + 0.3)
    intermediate = (if_amplitude * np.cos(2 * np.pi * 5e6 * time - 1.1)
                    + 0.02 * np.cos(2 * np.pi * LO * time)
                    + 0.01 * np.sin(2 * np.pi * 15e6 * time))
    return write_record(path, time, rf, intermediate)


def two_tone(path, f1, f2, fund1, fund2, im3_1, im3_2, span=400e-9, seed=2):
    """IF record with tones at |f1-LO|, |f2-LO| and IM3 at |2f1-f2-LO|, |2f2-f1-LO|."""
    time = uneven_time(span, 0.5e-9, seed)
    parts = [(fund1, f1 - LO, 0.2), (fund2, f2 - LO, 1.0),
             (im3_1, 2 * f1 - f2 - LO, 2.1), (im3_2, 2 * f2 - f1 - LO, -0.7)]
    output = 0.05 + sum(amplitude * np.cos(2 * np.pi * abs(frequency) * time + phase)
                        for amplitude, frequency, phase in parts)
    return write_record(path, time, output)


def expected_iip3(pin, fund, im3):
    return pin + 20 * math.log10(fund / im3) / 2


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "toubal.measure", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, check=False)


# Single-tone gain

def test_gain_known(tmp_path):
    record = single_tone(tmp_path / "hg.txt")
    assert measure.gain_db(record) == pytest.approx(20 * math.log10(5), abs=0.01)


def test_gain_catches_amplitude_factor(tmp_path):
    record = single_tone(tmp_path / "hg.txt", if_amplitude=0.25)
    assert measure.gain_db(record) == pytest.approx(20 * math.log10(2.5), abs=0.01)


def test_gain_on_ngspice_time_offset(tmp_path):
    # Start 24 fs late, as ngspice does after tstart
    time = uneven_time(200e-9, 8e-12, 3)
    time[0] += 24e-15
    rf = 0.1 * np.sin(2 * np.pi * RF * time)
    intermediate = 0.5 * np.sin(2 * np.pi * 5e6 * time)
    record = write_record(tmp_path / "hg.txt", time, rf, intermediate)
    assert measure.gain_db(record) == pytest.approx(20 * math.log10(5), abs=0.01)


def test_gain_truncated_fails(tmp_path):
    record = single_tone(tmp_path / "hg.txt", span=190e-9)
    with pytest.raises(measure.PeriodError):
        measure.gain_db(record)


def test_gain_coarse_steps_fail(tmp_path):
    time = uneven_time(200e-9, 60e-12, 4)
    rf = 0.1 * np.sin(2 * np.pi * RF * time)
    record = write_record(tmp_path / "hg.txt", time, rf, rf)
    with pytest.raises(measure.PeriodError):
        measure.gain_db(record)


# Two-tone IIP3

def test_iip3_known(tmp_path):
    record = two_tone(tmp_path / "tt.txt", TONE_LOW, TONE_HIGH, 0.1, 0.1, 1e-3, 1e-3)
    worse, lower, upper = measure.iip3_dbm(record, TONE_LOW, TONE_HIGH, LO, -30.0)
    assert worse == pytest.approx(-10.0, abs=0.05)
    assert lower == pytest.approx(-10.0, abs=0.05)
    assert upper == pytest.approx(-10.0, abs=0.05)


def test_iip3_swapped_order(tmp_path):
    record = two_tone(tmp_path / "tt.txt", TONE_LOW, TONE_HIGH, 0.1, 0.1, 1e-3, 1e-3)
    worse, _, _ = measure.iip3_dbm(record, TONE_HIGH, TONE_LOW, LO, -30.0)
    assert worse == pytest.approx(-10.0, abs=0.05)


@pytest.mark.parametrize("swapped", [False, True], ids=["in_order", "swapped"])
@pytest.mark.parametrize("stronger", ["lower", "upper"])
def test_iip3_picks_worse_product(tmp_path, swapped, stronger):
    # Keep the fundamentals unequal, so a product paired with the wrong fundamental shows
    im3_lower, im3_upper = (2e-3, 1.5e-3) if stronger == "lower" else (1e-3, 3e-3)
    record = two_tone(tmp_path / "tt.txt", TONE_LOW, TONE_HIGH, 0.1, 0.2, im3_lower, im3_upper)
    from_lower = expected_iip3(-30.0, 0.1, im3_lower)
    from_upper = expected_iip3(-30.0, 0.2, im3_upper)

    f1, f2 = (TONE_HIGH, TONE_LOW) if swapped else (TONE_LOW, TONE_HIGH)
    worse, from_2f1_f2, from_2f2_f1 = measure.iip3_dbm(record, f1, f2, LO, -30.0)
    if swapped:
        from_2f1_f2, from_2f2_f1 = from_2f2_f1, from_2f1_f2

    assert from_2f1_f2 == pytest.approx(from_lower, abs=0.05)
    assert from_2f2_f1 == pytest.approx(from_upper, abs=0.05)
    assert worse == pytest.approx(min(from_lower, from_upper), abs=0.05)


def test_iip3_truncated_fails(tmp_path):
    record = two_tone(tmp_path / "tt.txt", TONE_LOW, TONE_HIGH, 0.1, 0.1, 1e-3, 1e-3, span=390e-9)
    with pytest.raises(measure.PeriodError):
        measure.iip3_dbm(record, TONE_LOW, TONE_HIGH, LO, -30.0)


# Bad records

def good_rows(tmp_path):
    return single_tone(tmp_path / "good.txt").read_text().splitlines()


def corrupt(tmp_path, kind):
    rows = good_rows(tmp_path)
    if kind == "empty":
        rows = []
    elif kind == "nan":
        rows[100] = rows[100].rsplit(None, 1)[0] + " nan"
    elif kind == "inf":
        rows[100] = rows[100].rsplit(None, 1)[0] + " inf"
    elif kind == "text":
        rows[100] = rows[100].rsplit(None, 1)[0] + " 1.0e-3x"
    elif kind == "short_row":
        rows[100] = rows[100].rsplit(None, 1)[0]
    elif kind == "one_vector":
        rows = [" ".join(row.split()[:2]) for row in rows]
    elif kind == "odd_columns":
        rows = [" ".join(row.split()[:3]) for row in rows]
    elif kind == "non_monotonic":
        rows[100], rows[101] = rows[101], rows[100]
    elif kind == "repeated_time":
        rows[101] = rows[100]
    elif kind == "time_mismatch":
        tokens = rows[100].split()
        tokens[2] = f"{float(tokens[2]) + 1e-9:.8e}"
        rows[100] = " ".join(tokens)
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(rows) + ("\n" if rows else ""))
    return path


BAD_KINDS = ["empty", "nan", "inf", "text", "short_row", "one_vector", "odd_columns",
             "non_monotonic", "repeated_time", "time_mismatch"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.RecordError):
        measure.gain_db(tmp_path / "absent.txt")


@pytest.mark.parametrize("kind", BAD_KINDS)
def test_bad_record_fails(tmp_path, kind):
    with pytest.raises(measure.RecordError):
        measure.gain_db(corrupt(tmp_path, kind))


def test_header_line_is_skipped(tmp_path):
    rows = good_rows(tmp_path)
    path = tmp_path / "named.txt"
    path.write_text("time v(rfin) time v(ifp)-v(ifn)\n" + "\n".join(rows) + "\n")
    assert measure.gain_db(path) == pytest.approx(20 * math.log10(5), abs=0.01)


# Command line

def test_cli_conv(tmp_path):
    single_tone(tmp_path / "hg.txt", if_amplitude=0.5)
    single_tone(tmp_path / "lg.txt", if_amplitude=0.1, seed=5)
    result = run_cli("conv", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["hg_gain_db"]) == pytest.approx(20 * math.log10(5), abs=0.01)
    assert float(figures["lg_gain_db"]) == pytest.approx(0.0, abs=0.01)
    assert float(figures["step_db"]) == pytest.approx(20 * math.log10(5), abs=0.01)


def test_cli_gain_name(tmp_path):
    record = single_tone(tmp_path / "hg.txt")
    result = run_cli("gain", record, "--name", "hg_gain_db")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "hg_gain_db"
    assert float(value) == pytest.approx(20 * math.log10(5), abs=0.01)


def test_cli_iip3(tmp_path):
    record = two_tone(tmp_path / "tt.txt", TONE_LOW, TONE_HIGH, 0.1, 0.1, 1e-3, 2e-3)
    result = run_cli("iip3", record, "--f1", TONE_LOW, "--f2", TONE_HIGH, "--lo", LO,
                     "--pin-dbm", -30)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["iip3_dbm"]) == pytest.approx(expected_iip3(-30, 0.1, 2e-3), abs=0.05)
    assert set(figures) == {"iip3_dbm", "iip3_dbm_2f1_f2", "iip3_dbm_2f2_f1"}


@pytest.mark.parametrize("kind", ["missing_lg", "truncated_lg", "nan_hg"])
def test_cli_conv_failure_prints_no_figure(tmp_path, kind):
    single_tone(tmp_path / "hg.txt")
    if kind == "truncated_lg":
        single_tone(tmp_path / "lg.txt", span=190e-9)
    elif kind == "nan_hg":
        single_tone(tmp_path / "lg.txt")
        rows = (tmp_path / "hg.txt").read_text().splitlines()
        rows[10] = rows[10].rsplit(None, 1)[0] + " nan"
        (tmp_path / "hg.txt").write_text("\n".join(rows) + "\n")
    result = run_cli("conv", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
