"""Model bench tests."""

import math
import pathlib
import tomllib

import pytest

from toubal import modelbench

CASES = pathlib.Path(__file__).resolve().parent / "cases"

with (CASES / "compression_cases.toml").open("rb") as case_stream:
    COMPRESSION = tomllib.load(case_stream)

REFERENCE_DBM = -40.0


def gain_curve(k, k5=0.0):
    """Gain less its small-signal value in dB, falling as k P + k5 P^2 with P in milliwatts."""
    def compression_at(power):
        loss = k * 10 ** (power / 10) + k5 * 10 ** (power / 5)
        return 20 * math.log10(max(1 - loss, 1e-6))
    return compression_at


def counted(curve):
    """Wrap a curve so that the test can see every power it was run at."""
    powers = []

    def compression_at(power):
        powers.append(power)
        return curve(power)
    return compression_at, powers


# Top level

def test_top_level_writes_its_body_in_place():
    top = modelbench.top_level(CASES / "toplevel" / "top.spice")
    lines = top.splitlines()
    assert lines[lines.index(".subckt toubal_rx rfin loip loqp loin loqn ifip ifin ifqp ifqn gr "
                             "byp en vdd vss") + 1] == "* Front-end blocks"
    assert "xbias en gr byp vb vb3 vbs vbmix vblo vbp ilo hg hgb bp vdd vss bias" in lines
    assert not any(line.lower().startswith(".include") for line in lines)
    assert lines[-1] == ".ends toubal_rx"


def test_top_level_of_the_project_holds_every_block():
    top = modelbench.top_level().splitlines()
    for block in ("xlna", "xlnacore", "xbal", "xcore", "xio", "xbias"):
        assert any(line.startswith(block + " ") for line in top), block


def test_top_level_refuses_missing_body():
    with pytest.raises(modelbench.BenchError, match="absent_blocks.spice does not exist"):
        modelbench.top_level(CASES / "toplevel" / "missing_body.spice")


def test_top_level_refuses_empty_subcircuit():
    with pytest.raises(modelbench.BenchError, match="no bias block"):
        modelbench.top_level(CASES / "toplevel" / "no_bias.spice")


# Source power

def test_emf_for_power():
    assert modelbench.emf_for_power(-40.0) == pytest.approx(6.3246e-3, rel=1e-4)
    assert modelbench.emf_for_power(10.0) == pytest.approx(2.0, rel=1e-9)


def test_power_law_step_of_a_cubic_lands_on_the_point():
    curve = gain_curve(2.8)
    step = modelbench.power_law_step(-24.0, curve(-24.0))
    assert curve(step) == pytest.approx(-1.0, abs=1e-9)


def test_power_law_step_refuses_an_expanding_gain():
    with pytest.raises(modelbench.BenchError, match="no power-law step"):
        modelbench.power_law_step(-20.0, 0.1)


# Compression search

@pytest.mark.parametrize("name", COMPRESSION["cubic"])
def test_compression_of_a_cubic(name):
    case = COMPRESSION["cubic"][name]
    curve, powers = counted(gain_curve(case["k"]))
    power, compression = modelbench.compression_point(curve, REFERENCE_DBM, case["start"],
                                                      case["stop"], name)
    print(f"{name}: {power:.3f} dBm after {len(powers)} runs")
    assert power == pytest.approx(case["p1db"], abs=0.05)
    assert compression == pytest.approx(-1.0, abs=modelbench.COMPRESSION_TOLERANCE_DB)
    assert max(powers) <= case["stop"]
    assert len(powers) <= 4


@pytest.mark.parametrize("name", COMPRESSION["fifth"])
def test_compression_of_a_fifth_order_curve(name):
    case = COMPRESSION["fifth"][name]
    curve, powers = counted(gain_curve(case["k"], case["k5"]))
    power, compression = modelbench.compression_point(curve, REFERENCE_DBM, case["start"],
                                                      case["stop"], name)
    print(f"{name}: {power:.3f} dBm after {len(powers)} runs")
    assert compression == pytest.approx(-1.0, abs=modelbench.COMPRESSION_TOLERANCE_DB)
    assert curve(power) == compression
    assert len(powers) <= modelbench.COMPRESSION_RUNS


def test_compression_refuses_an_expanding_gain():
    curve, powers = counted(lambda power: 0.02 * 10 ** (power / 10))
    with pytest.raises(modelbench.CompressionError, match="never falls 1 dB .* up to 20 dBm"):
        modelbench.compression_point(curve, REFERENCE_DBM, 0.0, 20.0, "expanding")
    assert powers[-1] == 20.0


def test_compression_refuses_a_point_beyond_the_stop():
    curve, powers = counted(gain_curve(1.5e-3))
    with pytest.raises(modelbench.CompressionError, match="never falls 1 dB"):
        modelbench.compression_point(curve, REFERENCE_DBM, 0.0, 15.0, "late")
    assert max(powers) == 15.0


def test_compression_refuses_too_few_runs():
    with pytest.raises(modelbench.CompressionError, match="after 1 runs"):
        modelbench.compression_point(gain_curve(2.8), REFERENCE_DBM, -24.0, 0.0, "short", runs=1)
