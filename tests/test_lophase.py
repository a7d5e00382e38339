"""Four-phase figures on synthetic gate records."""

import numpy as np
import pytest

from toubal import lophase

LO_HZ = 2.44e9
STEP = 1e-12


def trapezoid(time, start, width, period, edge=40e-12, low=0.9, high=1.7):
    """A periodic pulse that is high from start for width at its mid level, with linear edges."""
    phase = np.mod(time - start + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - width) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def write_record(path, gates, vlx):
    """Write a wrdata-style record with vector names."""
    time = np.arange(len(vlx)) * STEP
    header = "time gate_ip time gate_qp time gate_in time gate_qn time vlx"
    rows = np.column_stack([column for gate in [*gates, vlx] for column in (time, gate)])
    np.savetxt(path, rows, header=header, comments="")
    return path


def four_phases(starts, widths, count=20000):
    time = np.arange(count) * STEP
    period = 1 / LO_HZ
    gates = [trapezoid(time, start, width, period) for start, width in zip(starts, widths)]
    return time, gates


def figures_of(tmp_path, gates, vlx_level=1.3):
    path = write_record(tmp_path / "gates.txt", gates, np.full(len(gates[0]), vlx_level))
    return dict(lophase.phase_figures(path, LO_HZ))


def test_ideal_phases(tmp_path):
    print("lophase: four ideal 25 % phases")
    period = 1 / LO_HZ
    _, gates = four_phases([k * period / 4 for k in range(4)], [period / 4] * 4)
    figures = figures_of(tmp_path, gates)
    assert figures["order_ok"] == 1
    for phase in lophase.PHASES:
        assert figures[f"width_{phase}_pct"] == pytest.approx(25, abs=0.1)
    assert abs(figures["spacing_err_ps"]) < 0.2
    assert figures["level_v"] == pytest.approx(1.3, abs=0.01)
    assert abs(figures["cross_err_mv"]) < 10


def test_narrow_and_late_phase(tmp_path):
    print("lophase: one phase 5 ps narrow, the next 3 ps late")
    period = 1 / LO_HZ
    starts = [0, period / 4 + 3e-12, period / 2, 3 * period / 4]
    widths = [period / 4 - 5e-12, period / 4 - 3e-12, period / 4, period / 4]
    _, gates = four_phases(starts, widths)
    figures = figures_of(tmp_path, gates)
    assert figures["order_ok"] == 1
    assert figures["width_ip_pct"] < 25
    assert abs(figures["spacing_err_ps"]) > 1


def test_swapped_quadrature(tmp_path):
    print("lophase: Q phases swapped, so the order fails")
    period = 1 / LO_HZ
    _, gates = four_phases([0, 3 * period / 4, period / 2, period / 4], [period / 4] * 4)
    figures = figures_of(tmp_path, gates)
    assert figures["order_ok"] == 0


def test_half_rate(tmp_path):
    print("lophase: phases at half the LO, as an undivided input would not give")
    period = 2 / LO_HZ
    _, gates = four_phases([k * period / 4 for k in range(4)], [period / 4] * 4)
    figures = figures_of(tmp_path, gates)
    assert figures["order_ok"] == 0


def test_stuck_gate(tmp_path):
    print("lophase: one gate stuck low")
    period = 1 / LO_HZ
    _, gates = four_phases([k * period / 4 for k in range(4)], [period / 4] * 4)
    gates[2] = np.full(len(gates[2]), 0.9)
    figures = figures_of(tmp_path, gates)
    assert figures["order_ok"] == 0


def test_short_record(tmp_path):
    print("lophase: a record of three periods is refused")
    _, gates = four_phases([0, 1e-10, 2e-10, 3e-10], [1e-10] * 4, count=1200)
    with pytest.raises(lophase.PhaseError):
        figures_of(tmp_path, gates)
