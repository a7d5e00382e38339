"""Model fit tests."""

import math
import pathlib
import tomllib

import numpy as np
import pytest

from toubal import fit

CASE_FILE = pathlib.Path(__file__).resolve().parent / "cases" / "fit_cases.toml"

with CASE_FILE.open("rb") as case_stream:
    CASES = tomllib.load(case_stream)
BLOCKS = CASES["block"]
SCALARS = CASES["scalars"]

# Tones and span of each block's records
PLANS = {
    "lna": {"input": ("rf_pin", fit.F1_HZ), "output": ("sec_diff", fit.F1_HZ),
            "span": 20 / fit.F1_HZ, "step": 1 / (40 * fit.F1_HZ)},
    "mixer": {"input": ("sec_diff", fit.F1_HZ), "output": ("if_diff", fit.IF_HZ),
              "span": 200e-9, "step": 20e-12},
}


def write_record(path, time, vectors):
    """Write named vectors in ngspice wrdata layout (t, v1, t, v2) under a wr_vecnames header."""
    columns, header = [], []
    for name, values in vectors.items():
        columns += [time, values]
        header += ["time", name]
    np.savetxt(path, np.column_stack(columns), fmt="% .10e", header=" ".join(header), comments="")
    return path


def block_records(case, folder):
    """One record of the block's response at each of its amplitudes."""
    plan = PLANS[case["kind"]]
    (input_name, input_hz), (output_name, output_hz) = plan["input"], plan["output"]
    count = round(plan["span"] / plan["step"])
    time = 50e-9 + plan["span"] * np.arange(count + 1) / count
    paths = []
    for number, amplitude in enumerate(case["amplitudes"], 1):
        level = case["gain"] * amplitude * (1 + 0.75 * case["cubic"] * amplitude**2)
        source = amplitude * np.cos(2 * np.pi * input_hz * time)
        output = level * np.cos(2 * np.pi * output_hz * time + 0.7)
        for tone in case["unwanted"]:
            output += tone["amplitude"] * np.cos(2 * np.pi * tone["frequency"] * time)
        paths.append(write_record(folder / f"{case['kind']}_{number}.txt", time,
                                  {input_name: source, output_name: output}))
    return paths


def fitter(case):
    return fit.fit_lna if case["kind"] == "lna" else fit.fit_mixer


# Block fits

@pytest.mark.parametrize("name", BLOCKS)
def test_block_fit_recovers_gain_and_cubic(tmp_path, name):
    case = BLOCKS[name]
    result = fitter(case)(block_records(case, tmp_path))
    print(f"{name}: gain {result.gain:.6g}, cubic {result.cubic:.6g}, residual {result.residual:.2e}")
    assert result.gain == pytest.approx(case["gain"], rel=case["gain_tolerance"])
    assert result.cubic == pytest.approx(case["cubic"], rel=case["cubic_tolerance"])
    assert result.points == len(case["amplitudes"])


def test_block_fit_sees_sign_of_cubic(tmp_path):
    case = dict(BLOCKS["lna_falling"], cubic=-BLOCKS["lna_falling"]["cubic"])
    assert fit.fit_lna(block_records(case, tmp_path)).cubic > 0


def test_block_fit_rejects_missing_record(tmp_path):
    paths = block_records(BLOCKS["lna_falling"], tmp_path)
    paths[2].unlink()
    with pytest.raises(fit.FitError, match="can't read"):
        fit.fit_lna(paths)


def test_block_fit_rejects_garbled_record(tmp_path):
    paths = block_records(BLOCKS["mixer_falling"], tmp_path)
    lines = paths[1].read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    paths[1].write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError, match="not numeric"):
        fit.fit_mixer(paths)


def test_block_fit_rejects_wrong_vector(tmp_path):
    paths = block_records(BLOCKS["lna_falling"], tmp_path)
    with pytest.raises(fit.FitError, match="no vector"):
        fit.fit_mixer(paths)


def test_block_fit_rejects_part_period(tmp_path):
    case = BLOCKS["mixer_falling"]
    paths = block_records(case, tmp_path)
    time = np.linspace(50e-9, 150e-9, 5001)
    write_record(paths[0], time, {"sec_diff": 0.02 * np.cos(2 * np.pi * fit.F1_HZ * time),
                                  "if_diff": 0.06 * np.cos(2 * np.pi * fit.IF_HZ * time)})
    with pytest.raises(fit.FitError, match="not a whole number"):
        fit.fit_mixer(paths)


def test_block_fit_needs_three_amplitudes(tmp_path):
    case = dict(BLOCKS["lna_rising"], amplitudes=[0.01, 0.1])
    with pytest.raises(fit.FitError, match="at least 3"):
        fit.fit_lna(block_records(case, tmp_path))


# Printed scalars

@pytest.mark.parametrize("name", SCALARS)
def test_scalars(tmp_path, name):
    case = SCALARS[name]
    log = tmp_path / "deck.log"
    log.write_text(case["log"])
    if "error" in case:
        with pytest.raises(fit.FitError, match=case["error"]):
            fit.read_scalars(log, case["names"])
    else:
        found = fit.read_scalars(log, case["names"])
        assert [found[name] for name in case["names"]] == pytest.approx(case["values"])


def test_scalars_reject_missing_log(tmp_path):
    with pytest.raises(fit.FitError, match="can't read"):
        fit.read_scalars(tmp_path / "absent.log", ["lna_gain"])


# LO fundamental

def test_lo_fundamental_tends_to_square_wave():
    assert fit.lo_fundamental(1e-4, edge=0.0) == pytest.approx(4 / math.pi, rel=1e-3)
    assert fit.lo_fundamental(1e-4) == pytest.approx(4 / math.pi, rel=2e-3)


def test_lo_fundamental_of_linear_switch():
    # A trapezoid's fundamental is the square wave's times sinc(pi edge / period)
    ratio = math.pi * fit.LO_EDGE_S / fit.LO_PERIOD_S
    expected = fit.LO_PEAK_V / 100 * 4 / math.pi * math.sin(ratio) / ratio
    assert fit.lo_fundamental(100.0) == pytest.approx(expected, rel=1e-3)


def test_lo_fundamental_falls_with_soft_switch():
    assert fit.lo_fundamental(0.05) > fit.lo_fundamental(0.2) > fit.lo_fundamental(0.8)


# Mixer transconductance and DC sink

def test_mixer_transconductance_round_trip():
    # 2 cg0 / (c1 |Z|) with Z = 1 / (1/430 + 2/10k + j 2 pi 10 MHz 9.5 pF)
    impedance = 1 / complex(1 / 430 + 2 / 10e3, 2 * math.pi * 10e6 * 9.5e-12)
    assert fit.mixer_transconductance(2.0, 1.2, 430.0, 9e-12) == pytest.approx(
        4.0 / (1.2 * abs(impedance)), rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.mixer_transconductance(0.0, 1.2, 430.0, 9e-12)


def test_dc_sink():
    assert fit.dc_sink(1.37, 1.8, 430.0) == pytest.approx(0.43 / 430.0)
    with pytest.raises(fit.FitError):
        fit.dc_sink(1.9, 1.8, 430.0)


# Input network and noise

@pytest.mark.parametrize("reactance", [15.0, -25.0, 0.0])
def test_input_network_reproduces_impedance(reactance):
    network = fit.input_network(42.0, reactance)
    assert fit.input_impedance(network) == pytest.approx(complex(42.0, reactance), abs=1e-9)
    assert min(network["lin"], network["cin"]) == 0.0


def test_input_network_rejects_negative_resistance():
    with pytest.raises(fit.FitError):
        fit.input_network(-3.0, 10.0)


def test_input_noise_of_matched_input():
    # F 2 on a 50 ohm match without pad: en is half the source's own 4kTR density
    network = {"rin": 50.0, "lin": 0.0, "cin": 0.0}
    expected = 0.5 * math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert fit.input_noise(10 * math.log10(2), network, pad=0.0) == pytest.approx(expected)
    assert fit.input_noise(0.0, network) == 0.0
    with pytest.raises(fit.FitError):
        fit.input_noise(-0.5, network)


# Card and cascade

def card_parameters(**changes):
    parameters = {"rin": 50.0, "lin": 0.0, "cin": 0.0, "en": 0.0, "a_hg": 10.0, "a3_hg": 0.0,
                  "a_lg": 2.0, "a3_lg": 0.0, "g_mix": 0.02, "b3": -0.01, "v_sw": 0.1,
                  "i_dc": 1e-3, "rl": 430.0, "cl": 9e-12}
    parameters.update(changes)
    return parameters


def test_model_card():
    card = fit.model_card(card_parameters(a3_hg=-2.0))
    assert card.startswith(".model toubal_fe_fit toubal_fe (rin=50 ")
    assert " a3_hg=-2 " in card and card.endswith(")\n")


@pytest.mark.parametrize("changes", [{"rl": 0.0}, {"cin": -1e-12}, {"g_mix": math.nan},
                                     {"en": 1.0}])
def test_model_card_rejects_range(changes):
    with pytest.raises(fit.FitError, match="outside"):
        fit.model_card(card_parameters(**changes))


def test_model_card_rejects_missing_and_unknown():
    parameters = card_parameters(gain=3.0)
    del parameters["v_sw"]
    with pytest.raises(fit.FitError, match="unknown"):
        fit.model_card(parameters)


def test_cascade_iip3():
    # c3 -1 on a 50 ohm match: X 1.1547 V, EMF 2.3094 V, 13.33 mW
    parameters = card_parameters(a3_hg=0.0, b3=-0.01)
    assert fit.cascade_iip3_dbm(parameters, 1, pad=0.0) == pytest.approx(
        10 * math.log10(4 / 3 * 4 / 400 / 1e-3), abs=1e-6)
    assert fit.cascade_iip3_dbm(parameters, 1, pad=0.0) == pytest.approx(11.249, abs=1e-3)
