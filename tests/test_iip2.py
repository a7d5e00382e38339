"""Tests of the second-order intercept measurement."""

import numpy as np
import pytest

from toubal import iip2, measure


def record(path, fund_i, im2_i, fund_q, im2_q, swap=False, points=20001, span=400e-9):
    """IF pairs with fundamentals at 10 and 12.5 MHz and a product at 2.5 MHz."""
    time = np.linspace(0, span, points)
    def channel(fund, product):
        return (fund * np.cos(2 * np.pi * 10e6 * time) + fund * np.sin(2 * np.pi * 12.5e6 * time)
                + product * np.cos(2 * np.pi * 2.5e6 * time + 0.3) + 0.01)
    columns = {"if_i": channel(fund_i, im2_i), "if_q": channel(fund_q, im2_q)}
    names = ["if_q", "if_i"] if swap else ["if_i", "if_q"]
    lines = [" ".join(f"time {name}" for name in names)]
    for index, t in enumerate(time):
        lines.append(" ".join(f"{t:.9e} {columns[name][index]:.9e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_intercept(tmp_path):
    # 60 dBc of IM2 at -30 dBm gives +30 dBm, 40 dBc gives +10 dBm
    path = record(tmp_path / "r.txt", 0.1, 1e-4, 0.1, 1e-3)
    figures = iip2.iip2_figures(path, -30.0)
    assert figures["iip2_dbm_if_i"] == pytest.approx(30.0, abs=0.01)
    assert figures["iip2_dbm_if_q"] == pytest.approx(10.0, abs=0.01)
    assert figures["iip2_dbm"] == pytest.approx(10.0, abs=0.01)


def test_worse_channel_in_either_order(tmp_path):
    first = iip2.iip2_figures(record(tmp_path / "a.txt", 0.1, 1e-3, 0.1, 1e-4), -30.0)
    second = iip2.iip2_figures(record(tmp_path / "b.txt", 0.1, 1e-3, 0.1, 1e-4, swap=True), -30.0)
    assert first["iip2_dbm"] == pytest.approx(10.0, abs=0.01)
    assert second["iip2_dbm"] == pytest.approx(10.0, abs=0.01)
    assert first["iip2_dbm_if_i"] == pytest.approx(second["iip2_dbm_if_i"], abs=1e-6)


def test_power_per_tone_moves_the_intercept(tmp_path):
    path = record(tmp_path / "r.txt", 0.1, 1e-4, 0.1, 1e-4)
    assert iip2.iip2_figures(path, -20.0)["iip2_dbm"] == pytest.approx(40.0, abs=0.01)


def test_truncated_record_fails(tmp_path):
    path = record(tmp_path / "r.txt", 0.1, 1e-4, 0.1, 1e-4, span=300e-9, points=15001)
    with pytest.raises(measure.PeriodError):
        iip2.iip2_figures(path, -30.0)


def test_missing_channel_fails(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("time if_i\n0 1\n1e-9 2\n")
    with pytest.raises(measure.RecordError):
        iip2.iip2_figures(path, -30.0)


def test_plan_with_product_on_a_fundamental_fails(tmp_path):
    path = record(tmp_path / "r.txt", 0.1, 1e-4, 0.1, 1e-4)
    with pytest.raises(measure.PlanError):
        iip2.iip2_figures(path, -30.0, f1_hz=2.45e9, f2_hz=2.46e9, lo_hz=2.44e9)


def test_missing_record_exits_non_zero(tmp_path):
    assert iip2.main(["measure", str(tmp_path / "none.txt"), "--pin-dbm", "-30"]) == 1
