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
SCALARS = CASES["scalars"]

def write_record(path, time, vectors):
    """Write named vectors in ngspice wrdata layout (t, v1, t, v2) under a wr_vecnames header."""
    columns, header = [], []
    for name, values in vectors.items():
        columns += [time, values]
        header += ["time", name]
    np.savetxt(path, np.column_stack(columns), fmt="% .10e", header=" ".join(header), comments="")
    return path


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


# Two-tone block fits

F2_HZ = 2.4575e9
LO_HZ = 2.445e9


def two_tone_record(path, gain, cubic, amplitude, mixer=False, delay=37e-12):
    """A block y = gain (x + cubic x^3) driven by two tones, after a delay, mixed down if asked."""
    count = 200000
    time = 50e-9 + 400e-9 * np.arange(count + 1) / count
    def tones(moment):
        return (amplitude * np.cos(2 * np.pi * fit.F1_HZ * moment + 0.3)
                + 0.9 * amplitude * np.cos(2 * np.pi * F2_HZ * moment - 1.1))

    source = tones(time)
    late = tones(time - delay)
    output = gain * (late + cubic * late**3)
    names = ("rf_pin", "sec_diff")
    if mixer:
        output = output * 4 / np.pi * np.cos(2 * np.pi * LO_HZ * time + 0.5)
        names = ("sec_diff", "if_diff")
    return write_record(path, time, {names[0]: source, names[1]: output})


@pytest.mark.parametrize("cubic", [-5.0, 5.0])
def test_two_tone_fit_recovers_lna_cubic(tmp_path, cubic):
    path = two_tone_record(tmp_path / "lna.txt", 10.0, cubic, 0.01)
    result = fit.fit_two_tone(path, "rf_pin", "sec_diff", fit.F1_HZ, F2_HZ)
    print(f"lna: gain {result.gain:.6g}, cubic {result.cubic:.6g}, phase {result.phase_deg:.2f} deg")
    assert result.gain == pytest.approx(10.0, rel=1e-3)
    assert result.cubic == pytest.approx(cubic, rel=0.02)
    assert abs(result.phase_deg) < 5


@pytest.mark.parametrize("cubic", [-1.4, 1.4])
def test_two_tone_fit_recovers_mixer_cubic(tmp_path, cubic):
    path = two_tone_record(tmp_path / "mixer.txt", 1.0, cubic, 0.04, mixer=True)
    result = fit.fit_two_tone(path, "sec_diff", "if_diff", fit.F1_HZ, F2_HZ, shift_hz=LO_HZ)
    print(f"mixer: gain {result.gain:.6g}, cubic {result.cubic:.6g}, side {result.side}")
    assert result.gain == pytest.approx(2 / np.pi, rel=1e-3)
    assert result.cubic == pytest.approx(cubic, rel=0.02)


def test_two_tone_fit_takes_load_back_out(tmp_path):
    path = two_tone_record(tmp_path / "mixer.txt", 1.0, -1.4, 0.04, mixer=True)
    flat = fit.fit_two_tone(path, "sec_diff", "if_diff", fit.F1_HZ, F2_HZ, shift_hz=LO_HZ)
    tilted = fit.fit_two_tone(path, "sec_diff", "if_diff", fit.F1_HZ, F2_HZ, shift_hz=LO_HZ,
                              load=lambda frequency: 1 / (1 + 1j * frequency / 42e6))
    assert abs(tilted.cubic) != pytest.approx(abs(flat.cubic), rel=1e-3)
    assert tilted.cubic < 0


def test_two_tone_fit_rejects_missing_tone(tmp_path):
    count = 2000
    time = 400e-9 * np.arange(count + 1) / count
    source = 0.01 * np.cos(2 * np.pi * fit.F1_HZ * time)
    path = write_record(tmp_path / "one.txt", time, {"rf_pin": source, "sec_diff": 10 * source})
    with pytest.raises(fit.FitError):
        fit.fit_two_tone(path, "rf_pin", "sec_diff", fit.F1_HZ, F2_HZ)


def test_two_tone_fit_rejects_short_record(tmp_path):
    path = two_tone_record(tmp_path / "lna.txt", 10.0, -5.0, 0.01)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    with pytest.raises(fit.FitError, match="not a whole number"):
        fit.fit_two_tone(path, "rf_pin", "sec_diff", fit.F1_HZ, F2_HZ)


@pytest.mark.parametrize("lna, mixer", [(-5.0, -1.4), (5.0, -1.4), (-30.0, 0.2)])
def test_cascade_cubic_keeps_real_terms(lna, mixer):
    assert fit.cascade_cubic(complex(lna), complex(mixer), 10.0, mixer) == pytest.approx(lna)


def test_cascade_cubic_matches_quadrature_sum():
    lna = 18.0j
    mixer = complex(-1.5)
    cubic = fit.cascade_cubic(lna, mixer, 2.0, -1.5)
    print(f"cascade: LNA term {cubic:.4g} against |cascade| {abs(lna + mixer * 4):.4g}")
    assert abs(cubic - 1.5 * 4) == pytest.approx(abs(lna + mixer * 4))
    assert cubic == pytest.approx(6 - abs(lna + mixer * 4))


def test_two_tone_fit_rejects_missing_record(tmp_path):
    with pytest.raises(fit.FitError, match="can't read"):
        fit.fit_two_tone(tmp_path / "absent.txt", "rf_pin", "sec_diff", fit.F1_HZ, F2_HZ)


def test_two_tone_fit_rejects_garbled_record(tmp_path):
    path = two_tone_record(tmp_path / "lna.txt", 10.0, -5.0, 0.01)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError, match="not numeric"):
        fit.fit_two_tone(path, "rf_pin", "sec_diff", fit.F1_HZ, F2_HZ)


def test_two_tone_fit_rejects_wrong_vector(tmp_path):
    path = two_tone_record(tmp_path / "lna.txt", 10.0, -5.0, 0.01)
    with pytest.raises(fit.FitError, match="no vector"):
        fit.fit_two_tone(path, "sec_diff", "if_diff", fit.F1_HZ, F2_HZ, shift_hz=LO_HZ)
