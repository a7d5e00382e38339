"""Model fit tests."""

import math
import pathlib
import tomllib

import numpy as np
import pytest

from toubal import fit, measure, modelbench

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

def test_lo_fundamental_tends_to_ideal_switching():
    assert fit.lo_fundamental(1e-4, edge=0.0) == pytest.approx(fit.IDEAL_C1, rel=1e-3)
    assert fit.lo_fundamental(1e-4) == pytest.approx(2 * math.sqrt(2) / math.pi, rel=3e-3)


def test_lo_fundamental_of_linear_switch():
    # Two quarter-period trapezoids half a period apart, over 2 v_sw: (2 h / (pi v_sw)) sin(pi/4) sinc
    ratio = math.pi * fit.LO_EDGE_S / fit.LO_PERIOD_S
    expected = 2 * fit.LO_PEAK_V / (math.pi * 100) * math.sin(math.pi / 4) * math.sin(ratio) / ratio
    assert fit.lo_fundamental(100.0) == pytest.approx(expected, rel=1e-3)


def test_lo_fundamental_falls_with_soft_switch():
    assert fit.lo_fundamental(0.05) > fit.lo_fundamental(0.2) > fit.lo_fundamental(0.8)


@pytest.mark.parametrize("threshold", [0.0, 0.8, -0.1])
def test_lo_fundamental_rejects_threshold_outside_swing(threshold):
    with pytest.raises(fit.FitError):
        fit.lo_fundamental(0.1, v_th=threshold)


# Mixer transconductance and DC sink

def test_mixer_transconductance_round_trip():
    # 2 cg0 / (c1 |Z|) with Z = 1 / (1/860 + 2/10k + j 2 pi 10 MHz 5 pF)
    impedance = 1 / complex(1 / 860 + 2 / 10e3, 2 * math.pi * 10e6 * 5e-12)
    assert fit.mixer_transconductance(2.0, 0.9, 860.0, 4.5e-12) == pytest.approx(
        4.0 / (0.9 * abs(impedance)), rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.mixer_transconductance(0.0, 1.2, 430.0, 9e-12)


def test_mixer_transconductance_follows_the_if():
    # A gain read at 15 MHz, lower on the load's slope, gives the same g_mix as at 10 MHz
    at_10 = 1 / complex(1 / 860 + 2 / 10e3, 2 * math.pi * 10e6 * 5e-12)
    at_15 = 1 / complex(1 / 860 + 2 / 10e3, 2 * math.pi * 15e6 * 5e-12)
    low = fit.mixer_transconductance(2.0, 0.9, 860.0, 4.5e-12)
    high = fit.mixer_transconductance(2.0 * abs(at_15 / at_10), 0.9, 860.0, 4.5e-12, 15e6)
    assert high == pytest.approx(low, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.mixer_transconductance(2.0, 0.9, 860.0, 4.5e-12, 0.0)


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
    parameters = {"rin": 50.0, "lin": 0.0, "cin": 0.0, "en_hg": 0.0, "en_lg": 0.0,
                  "en_byp": 0.0, "a_hg": 10.0, "a3_hg": 0.0, "a_lg": 2.0, "a3_lg": 0.0,
                  "a_byp": 0.3, "a3_byp": 0.0, "g_mix": 0.02, "b3": -0.01, "v_th": 0.4,
                  "v_sw": 0.1, "i_dc": 1e-3, "rl": 860.0, "cl": 4.5e-12, "in_if": 1e-11}
    parameters.update(changes)
    return parameters


def test_model_card():
    card = fit.model_card(card_parameters(a3_hg=-2.0, a3_byp=0.25))
    assert card.startswith(".model toubal_fe_fit toubal_fe (rin=50 ")
    assert " a3_hg=-2 " in card and " a_byp=0.3 a3_byp=0.25 " in card and card.endswith(")\n")


@pytest.mark.parametrize("changes", [{"rl": 0.0}, {"cin": -1e-12}, {"g_mix": math.nan},
                                     {"en_hg": 1.0}, {"in_if": -1e-12}, {"a_byp": 0.0},
                                     {"a3_byp": 2e6}, {"en_byp": -1e-9}])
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
    assert fit.cascade_iip3_dbm(parameters, "hg", pad=0.0) == pytest.approx(
        10 * math.log10(4 / 3 * 4 / 400 / 1e-3), abs=1e-6)
    assert fit.cascade_iip3_dbm(parameters, "hg", pad=0.0) == pytest.approx(11.249, abs=1e-3)


def test_cascade_iip3_of_bypass():
    # c3 -0.25 + -1 x 0.5^2 = -0.5 on a 50 ohm match: X 1.633 V, EMF 3.266 V, 26.67 mW
    parameters = card_parameters(a_byp=0.5, a3_byp=-0.25, b3=-1.0)
    assert fit.cascade_iip3_dbm(parameters, "byp", pad=0.0) == pytest.approx(
        10 * math.log10(8 / 3 * 4 / 400 / 1e-3), abs=1e-6)


def test_range_terms_reject_unknown_range():
    with pytest.raises(fit.FitError, match="no range"):
        fit.range_terms(card_parameters(), 1)


# Two-tone block fits

F2_HZ = 2.4575e9
LO_HZ = 2.445e9


def two_tone_record(path, gain, cubic, amplitude, mixer=False, delay=37e-12, f2_hz=F2_HZ,
                    lo_hz=LO_HZ, span=400e-9):
    """A block y = gain (x + cubic x^3) driven by two tones, after a delay, mixed down if asked."""
    count = round(span / 2e-12)
    time = 50e-9 + span * np.arange(count + 1) / count
    def tones(moment):
        return (amplitude * np.cos(2 * np.pi * fit.F1_HZ * moment + 0.3)
                + 0.9 * amplitude * np.cos(2 * np.pi * f2_hz * moment - 1.1))

    source = tones(time)
    late = tones(time - delay)
    output = gain * (late + cubic * late**3)
    names = ("rf_pin", "sec_diff")
    if mixer:
        output = output * 4 / np.pi * np.cos(2 * np.pi * lo_hz * time + 0.5)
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


def test_two_tone_fit_recovers_mixer_cubic_on_the_block_plan(tmp_path):
    # Tones 5 MHz apart with the LO at 2.44 GHz over 200 ns, as the model bench's block runs
    path = two_tone_record(tmp_path / "mixer.txt", 1.0, -1.4, 0.04, mixer=True, f2_hz=2.46e9,
                           lo_hz=2.44e9, span=200e-9)
    result = fit.fit_two_tone(path, "sec_diff", "if_diff", fit.F1_HZ, 2.46e9, shift_hz=2.44e9)
    assert result.gain == pytest.approx(2 / np.pi, rel=1e-3)
    assert result.cubic == pytest.approx(-1.4, rel=0.02)


def test_two_tone_fit_refuses_im3_on_the_beat(tmp_path):
    # With the LO at 2.445 GHz the lower IM3 falls at 5 MHz, on the tones' 5 MHz beat
    path = two_tone_record(tmp_path / "mixer.txt", 1.0, -1.4, 0.04, mixer=True, f2_hz=2.46e9,
                           lo_hz=LO_HZ, span=200e-9)
    with pytest.raises(fit.FitError, match="meets f2-f1"):
        fit.fit_two_tone(path, "sec_diff", "if_diff", fit.F1_HZ, 2.46e9, shift_hz=LO_HZ)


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


# Bypass range referred to the model's input network

BYPASS_GAIN = 0.32
BYPASS_ZIN = complex(80.0, -30.0)
MODEL_ZIN = complex(36.0, 3.4)
MIXER_CUBIC = -1.5


def pin_transfer(impedance):
    """V(rfin) over the EMF of the 50 ohm source, with the 150 fF pad across the pin."""
    pad = 1 / (1j * 2 * np.pi * fit.F1_HZ * 150e-15)
    shunt = impedance * pad / (impedance + pad)
    return abs(shunt / (50 + shunt))


@pytest.mark.parametrize("cubic", [-0.2, 0.2])
def test_bypass_fit_refers_gain_and_cubic(tmp_path, cubic):
    path = two_tone_record(tmp_path / "bypass.txt", BYPASS_GAIN, cubic, 0.15)
    block = fit.fit_two_tone(path, "rf_pin", "sec_diff", fit.F1_HZ, F2_HZ)
    network = fit.input_network(MODEL_ZIN.real, MODEL_ZIN.imag)
    bypass = fit.refer_to_network(block.gain, block.ratio, complex(MIXER_CUBIC), MIXER_CUBIC,
                                  BYPASS_ZIN.real, BYPASS_ZIN.imag, network)
    rho = pin_transfer(BYPASS_ZIN) / pin_transfer(MODEL_ZIN)
    print(f"bypass: block gain {block.gain:.5g}, cubic {block.cubic:.5g}; referred A "
          f"{bypass.gain:.5g}, a3 {bypass.cubic:.5g}, rho {rho:.5f}")
    assert block.gain == pytest.approx(BYPASS_GAIN, rel=1e-3)
    assert block.cubic == pytest.approx(cubic, rel=0.02)
    assert bypass.transfer_db == pytest.approx(20 * math.log10(rho), abs=1e-6)
    assert bypass.gain == pytest.approx(BYPASS_GAIN * rho, rel=1e-3)
    assert bypass.cubic == pytest.approx(cubic * rho**2, rel=0.02)

    # The model's cascade IIP3 through its own network is the block's through its own input
    third = block.cubic + MIXER_CUBIC * block.gain**2
    emf = math.sqrt(4 / (3 * abs(third))) / pin_transfer(BYPASS_ZIN)
    expected = 10 * math.log10(emf**2 / 400 / 1e-3)
    card = card_parameters(**network, a_byp=bypass.gain, a3_byp=bypass.cubic, b3=MIXER_CUBIC)
    print(f"bypass: model IIP3 {fit.cascade_iip3_dbm(card, 'byp'):.4f} dBm against {expected:.4f}")
    assert fit.cascade_iip3_dbm(card, "byp") == pytest.approx(expected, abs=1e-3)


def test_bypass_fit_keeps_matched_terms():
    network = fit.input_network(MODEL_ZIN.real, MODEL_ZIN.imag)
    bypass = fit.refer_to_network(BYPASS_GAIN, complex(-0.8), complex(MIXER_CUBIC), MIXER_CUBIC,
                                  MODEL_ZIN.real, MODEL_ZIN.imag, network)
    assert bypass.transfer_db == pytest.approx(0.0, abs=1e-9)
    assert (bypass.gain, bypass.cubic) == pytest.approx((BYPASS_GAIN, -0.8))


def test_bypass_fit_rejects_missing_record(tmp_path):
    with pytest.raises(fit.FitError, match="can't read"):
        fit.fit_two_tone(tmp_path / "bypass.txt", "rf_pin", "sec_diff", fit.F1_HZ, F2_HZ)


def test_bypass_fit_rejects_garbled_record(tmp_path):
    path = two_tone_record(tmp_path / "bypass.txt", BYPASS_GAIN, -0.8, 0.15)
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError):
        fit.fit_two_tone(path, "rf_pin", "sec_diff", fit.F1_HZ, F2_HZ)


@pytest.mark.parametrize("gain, zin_re", [(0.0, 80.0), (math.nan, 80.0), (0.32, -5.0)])
def test_bypass_fit_rejects_bad_terms(gain, zin_re):
    network = fit.input_network(MODEL_ZIN.real, MODEL_ZIN.imag)
    with pytest.raises(fit.FitError):
        fit.refer_to_network(gain, complex(-0.8), complex(MIXER_CUBIC), MIXER_CUBIC, zin_re,
                             -30.0, network)


# Drift removal

IM3_LOWER = 5.6e-4
IM3_UPPER = 3.2e-4


def drifting_if_record(path, lower, upper, drift=0.03, vector="if_i"):
    """IF tones at 10 and 12.5 MHz with IM3 at 7.5 and 15 MHz, a 2.5 MHz product, LO ripple and
    a linear drift of `drift` volts over the 400 ns record."""
    count = 200000
    time = 50e-9 + 400e-9 * np.arange(count + 1) / count
    values = (0.11 * np.cos(2 * np.pi * 10e6 * time + 0.3)
              + 0.11 * np.cos(2 * np.pi * 12.5e6 * time - 1.0)
              + lower * np.cos(2 * np.pi * 7.5e6 * time + 2.0)
              + upper * np.cos(2 * np.pi * 15e6 * time - 0.4)
              + 2e-3 * np.cos(2 * np.pi * 2.5e6 * time + 1.0)
              + 5e-3 * np.sin(2 * np.pi * LO_HZ * time)
              + drift * (time - time[0]) / 400e-9)
    return write_record(path, time, {"rf_pin": np.zeros_like(time), vector: values})


@pytest.mark.parametrize("lower, upper", [(IM3_LOWER, IM3_UPPER), (IM3_UPPER, IM3_LOWER)])
def test_two_tone_levels_remove_drift(tmp_path, lower, upper):
    path = drifting_if_record(tmp_path / "drift.txt", lower, upper)
    levels = fit.two_tone_levels(path, fit.F1_HZ, F2_HZ, LO_HZ, "if_i")
    print(f"drift: IM3 {levels['2f1-f2']:.3f} and {levels['2f2-f1']:.3f} dBV")
    assert levels["f1"] == pytest.approx(20 * math.log10(0.11), abs=0.01)
    assert levels["2f1-f2"] == pytest.approx(20 * math.log10(lower), abs=0.05)
    assert levels["2f2-f1"] == pytest.approx(20 * math.log10(upper), abs=0.05)

    # The worse product sets the IIP3 in either order: -30 + (fundamental - IM3) / 2
    worse, _, _ = measure.iip3_from_levels(levels, -30.0)
    assert worse == pytest.approx(-30 + 10 * math.log10(0.11 / IM3_LOWER), abs=0.03)


def test_drift_reaches_im3_without_removal(tmp_path):
    # The plain FFT of the same record reads the lower product several dB high
    path = drifting_if_record(tmp_path / "drift.txt", IM3_LOWER, IM3_UPPER)
    time, (values,) = measure.read_record(path, ["if_i"])
    plain, = measure.amplitudes(time, values, [7.5e6])
    assert 20 * math.log10(plain / IM3_LOWER) > 5


def test_two_tone_levels_reject_missing_vector(tmp_path):
    path = drifting_if_record(tmp_path / "drift.txt", IM3_LOWER, IM3_UPPER, vector="if_q")
    with pytest.raises(fit.FitError, match="no vector"):
        fit.two_tone_levels(path, fit.F1_HZ, F2_HZ, LO_HZ, "if_i")


def test_two_tone_levels_reject_short_record(tmp_path):
    path = drifting_if_record(tmp_path / "drift.txt", IM3_LOWER, IM3_UPPER)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    with pytest.raises(fit.FitError, match="not a whole number"):
        fit.two_tone_levels(path, fit.F1_HZ, F2_HZ, LO_HZ, "if_i")


def test_two_tone_fit_removes_mixer_drift(tmp_path):
    path = two_tone_record(tmp_path / "mixer.txt", 1.0, -1.4, 0.04, mixer=True)
    time, (source, output) = measure.read_record(path, ["sec_diff", "if_diff"])
    drift = 0.02 * (time - time[0]) / 400e-9
    write_record(path, time, {"sec_diff": source, "if_diff": output + drift})
    result = fit.fit_two_tone(path, "sec_diff", "if_diff", fit.F1_HZ, F2_HZ, shift_hz=LO_HZ)
    assert result.cubic == pytest.approx(-1.4, rel=0.02)


# Channel gain

def channel_record(path, gain, drift=0.0):
    count = 50000
    time = 50e-9 + 100e-9 * np.arange(count + 1) / count
    rf = 2e-3 * np.cos(2 * np.pi * 2.45e9 * time)
    intermediate = (gain * 2e-3 * np.cos(2 * np.pi * 10e6 * time + 0.7)
                    + drift * (time - time[0]) / 100e-9)
    return write_record(path, time,
                        {"rf_pin": rf, "if_i": intermediate, "if_q": 0.5 * intermediate})


def test_channel_gain(tmp_path):
    path = channel_record(tmp_path / "tone.txt", 30.0, drift=0.01)
    in_phase = fit.channel_gain_db(path, "if_i", 2.45e9, 10e6)
    quadrature = fit.channel_gain_db(path, "if_q", 2.45e9, 10e6)
    print(f"channel gains {in_phase:.4f} and {quadrature:.4f} dB")
    assert in_phase == pytest.approx(20 * math.log10(30), abs=0.01)
    assert quadrature == pytest.approx(20 * math.log10(15), abs=0.01)


def test_channel_gain_rejects_missing_channel(tmp_path):
    path = channel_record(tmp_path / "tone.txt", 30.0)
    with pytest.raises(fit.FitError, match="no vector"):
        fit.channel_gain_db(path, "if_x", 2.45e9, 10e6)


# Noise

SOURCE_DENSITY = 4 * 1.380649e-23 * 290 * 50
MATCHED = {"rin": 50.0, "lin": 0.0, "cin": 0.0}


def test_output_noise_current_round_trip():
    current = fit.output_noise_current(12.0, 4.0, 860.0, 4.5e-12)
    impedance = abs(fit.side_impedance(860.0, 4.5e-12))
    assert 2 * current**2 * impedance**2 == pytest.approx((144 + 16) * 1e-18)
    with pytest.raises(fit.FitError):
        fit.output_noise_current(-1.0, 4.0, 860.0, 4.5e-12)


def test_baseband_noise_of_open_pair():
    # With no load beside it, the baseband resistor gives its own 4 k T R across the pair
    assert fit.baseband_noise(1e9, 0.0, 290.0, frequency=1.0) == pytest.approx(
        4 * 1.380649e-23 * 290 * 10e3, rel=1e-4)


def test_noise_figure_of_input_noise_alone():
    # en of half the source's density and a large gain: F 2
    en = 0.5 * math.sqrt(SOURCE_DENSITY)
    nf = fit.noise_figure_db(en, MATCHED, 0.0, 860.0, 4.5e-12, 1e6, 290.0, pad=0.0)
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-4)


def test_noise_figure_of_output_noise_alone():
    # Output noise equal to the source's in both sidebands: F 2, and twice the output noise F 3
    current = 1e-11
    impedance = abs(fit.side_impedance(860.0, 4.5e-12))
    output = 2 * current**2 * impedance**2 + fit.baseband_noise(860.0, 4.5e-12, 300.0)
    gain = math.sqrt(output / (2 * SOURCE_DENSITY))
    assert fit.noise_figure_db(0.0, MATCHED, current, 860.0, 4.5e-12, gain, 300.0) == pytest.approx(
        10 * math.log10(2), abs=1e-6)
    assert fit.noise_figure_db(0.0, MATCHED, current, 860.0, 4.5e-12, gain / math.sqrt(2),
                               300.0) == pytest.approx(10 * math.log10(3), abs=1e-6)


def test_noise_figure_rejects_no_gain():
    with pytest.raises(fit.FitError):
        fit.noise_figure_db(1e-10, MATCHED, 1e-11, 860.0, 4.5e-12, 0.0, 300.0)


def test_simulated_noise_figure_matches_the_card():
    # Densities that the card's en_hg and in_if give must yield the card's own noise figure
    network = fit.input_network(48.0, 12.0)
    en, current, rl, cl, gain, kelvin = 4e-10, 1.2e-11, 860.0, 4.5e-12, 2.4, 300.15
    lna = en**2 / abs(fit.source_transfer(network))**2
    output = (2 * current**2 * abs(fit.side_impedance(rl, cl))**2
              + fit.baseband_noise(rl, cl, kelvin))
    expected = fit.noise_figure_db(en, network, current, rl, cl, gain, kelvin)
    print(f"noise figure from densities against the card's: {expected:.4f} dB")
    assert modelbench.simulated_noise_figure_db(lna, output, gain) == pytest.approx(expected,
                                                                                   abs=1e-9)


def test_simulated_noise_figure_rejects_no_gain():
    with pytest.raises(modelbench.BenchError):
        modelbench.simulated_noise_figure_db(1e-18, 1e-16, 0.0)
