"""Tests of the gain track through the range changes."""

import numpy as np
import pytest

from toubal import modes


def synthetic(path, gains_db, hole_db=0.0, tau_s=0.0, step_s=0.5e-9):
    """A record of four 600 ns segments with the given lesser-channel gains."""
    time = np.arange(0, 4 * modes.SEGMENT_S, step_s)
    rf_amplitude = 3e-3
    rf = rf_amplitude * np.sin(2 * np.pi * modes.RF_HZ * time)
    gain = np.zeros_like(time)
    for index, value in enumerate(gains_db):
        inside = time >= index * modes.SEGMENT_S
        gain[inside] = value
        if index and tau_s:
            after = time - index * modes.SEGMENT_S
            gain[inside] += hole_db * np.exp(-after[inside] / tau_s)
    if_amplitude = rf_amplitude * 10 ** (gain / 20)
    if_i = if_amplitude * np.cos(2 * np.pi * modes.IF_HZ * time)
    if_q = 1.5 * if_amplitude * np.sin(2 * np.pi * modes.IF_HZ * time)
    lines = ["time rf_pin if_i if_q"]
    lines += [f"{t:.6e} {r:.6e} {i:.6e} {q:.6e}" for t, r, i, q in zip(time, rf, if_i, if_q)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_settled_gains_of_each_segment(tmp_path, capsys):
    record = synthetic(tmp_path / "record.txt", [27.0, 13.0, -1.0, 27.0])
    assert modes.measure(record) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["high_to_low_final_db"]) == pytest.approx(13.0, abs=0.01)
    assert float(figures["low_to_bypass_final_db"]) == pytest.approx(-1.0, abs=0.01)
    assert float(figures["bypass_to_high_final_db"]) == pytest.approx(27.0, abs=0.01)
    assert float(figures["bypass_to_high_settle_ns"]) == pytest.approx(50.0, abs=0.1)


def test_hole_and_recovery_time(tmp_path):
    record = synthetic(tmp_path / "record.txt", [27.0, 13.0, -1.0, 27.0], hole_db=-12.0, tau_s=60e-9)
    time, rf, if_i, if_q = modes.read_record(record)
    ends, gains = modes.gain_track(time, rf, if_i, if_q)
    figures = modes.edge_figures(ends, gains, 3 * modes.SEGMENT_S, 4 * modes.SEGMENT_S)
    # 12 dB decaying with 60 ns is under 0.5 dB after 60 ns * ln(24) = 191 ns at the window's start,
    # so the 50 ns window ending there gives about 240 ns
    assert 200e-9 <= figures["settle_s"] <= 260e-9
    assert figures["hole_db"] < -5.0
    assert figures["final_db"] == pytest.approx(27.0, abs=0.05)


def test_lesser_channel_is_taken(tmp_path):
    record = synthetic(tmp_path / "record.txt", [20.0, 20.0, 20.0, 20.0])
    time, rf, if_i, if_q = modes.read_record(record)
    _, gains = modes.gain_track(time, rf, if_i, if_q)
    assert np.allclose(gains, 20.0, atol=0.01)
    _, gains = modes.gain_track(time, rf, if_q, if_i)
    assert np.allclose(gains, 20.0, atol=0.01)


def test_segment_that_never_settles(tmp_path):
    record = synthetic(tmp_path / "record.txt", [27.0, 13.0, -1.0, 27.0], hole_db=-12.0, tau_s=2e-6)
    time, rf, if_i, if_q = modes.read_record(record)
    ends, gains = modes.gain_track(time, rf, if_i, if_q)
    figures = modes.edge_figures(ends, gains, 3 * modes.SEGMENT_S, 4 * modes.SEGMENT_S)
    assert figures["settle_s"] == float("inf")


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time rf_pin if_i\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(modes.RecordError, match="if_q"):
        modes.read_record(path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time rf_pin if_i if_q\n0 0 0 0\n1e-9 x 0 0\n")
    with pytest.raises(modes.RecordError, match="unreadable"):
        modes.read_record(path)


def test_missing_record_fails(tmp_path):
    assert modes.main(["measure", str(tmp_path / "none.txt")]) == 1


def test_uneven_grid_fails():
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    with pytest.raises(modes.RecordError, match="uniform"):
        modes.gain_track(time, np.ones(4), np.ones(4), np.ones(4))
