"""Front-end model fit."""

import dataclasses
import math
import pathlib
import re

import numpy as np
from scipy.interpolate import CubicSpline

from toubal import measure

F1_HZ = 2.455e9
IF_HZ = 10e6

# Bench LO, one 25 % phase at each of the model's four LO pins
LO_PEAK_V = 0.8
LO_CROSSING_V = 0.4
LO_EDGE_S = 60e-12
LO_PERIOD_S = 408.997955e-12

# Ideal four-phase switching of one channel: +1, 0, -1, 0 over the quarters
IDEAL_C1 = 2 * math.sqrt(2) / math.pi

# Bench source and baseband load
SOURCE_OHM = 50.0
PAD_F = 150e-15
BASEBAND_OHM = 10e3
BASEBAND_F = 0.5e-12

BOLTZMANN = 1.380649e-23
NOISE_KELVIN = 290.0

# Model parameters in card order, with the ranges that model/toubal_fe.va checks
PARAMETERS = {
    "rin": (0.0, 1e5, False),
    "lin": (0.0, 1e-6, True),
    "cin": (0.0, 1e-9, True),
    "en_hg": (0.0, 1e-6, True),
    "en_lg": (0.0, 1e-6, True),
    "en_byp": (0.0, 1e-6, True),
    "a_hg": (0.0, 1e4, False),
    "a3_hg": (-1e6, 1e6, True),
    "a_lg": (0.0, 1e4, False),
    "a3_lg": (-1e6, 1e6, True),
    "a_byp": (0.0, 1e4, False),
    "a3_byp": (-1e6, 1e6, True),
    "g_mix": (0.0, 10.0, False),
    "b3": (-1e6, 1e6, True),
    "v_th": (0.0, 10.0, False),
    "v_sw": (0.0, 10.0, False),
    "i_dc": (0.0, 0.1, True),
    "rl": (0.0, 1e7, False),
    "cl": (0.0, 1e-9, True),
    "in_if": (0.0, 1e-6, True),
}

# Ranges in the card's parameter names: high gain, low gain and bypass
RANGE_NAMES = ("hg", "lg", "byp")

# Drift removal: bins that may hold products, then the quiet bins that give the drift
DRIFT_LOW_BINS = 16
DRIFT_QUIET_BINS = 48

SCALAR_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$")


class FitError(Exception):
    """A log, record or figure that can't give a model parameter."""


def read_scalars(path, names):
    """Return the named `name = value` figures that a deck printed into its log."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"{path}: can't read ({error.strerror or error})") from None

    # Collect every printed value of a wanted name
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = SCALAR_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise FitError(f"{path}: line {number}: {name} = {token!r} is not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{path}: line {number}: {name} is {token}")
        if name in found and found[name] != value:
            raise FitError(f"{path}: {name} printed twice, as {found[name]:g} and {value:g}")
        found[name] = value

    # Refuse a log that lacks a name
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)} printed")
    return found


def drift_free_phasors(time, values, frequencies, low_bins=DRIFT_LOW_BINS,
                       quiet_bins=DRIFT_QUIET_BINS):
    """Complex peak amplitude of each tone, with the leakage of a slow drift taken out.

    A record that has not settled ends at another level than it starts, and that step leaks into
    every bin as a ramp's spectrum does, falling as 1/k. The ramp's share is fitted on the quiet
    bins above low_bins, where the record holds no tone, and taken out of each tone's bin. Every
    tone must hold a whole number of periods. Phase is against the record's first point.
    """
    span = time[-1] - time[0]
    if not span > 0 or len(time) < 3:
        raise FitError("record too short to fit")
    indices = []
    for frequency in frequencies:
        cycles = frequency * span
        if not (frequency > 0 and abs(cycles - round(cycles)) < measure.PERIOD_TOLERANCE):
            raise FitError(f"{frequency / 1e6:g} MHz is not a whole number of periods "
                           "of the record")
        indices.append(round(cycles))
    quiet = [k for k in range(low_bins + 1, low_bins + quiet_bins + 1) if k not in indices]

    # Resample on a uniform grid over one record span
    # The grid is never coarser than the record, so the LO's ripple can't alias onto a bin.
    count = max(len(time) - 1, 64 * (max(indices + quiet) + 1))
    grid = time[0] + span * np.arange(count) / count
    spectrum = np.fft.rfft(CubicSpline(time, values)(grid)) * 2 / count
    ramp = np.fft.rfft(np.arange(count) / count) * 2 / count

    # Fit the ramp's share on the quiet bins and take it out
    weight = np.vdot(ramp[quiet], ramp[quiet]).real
    share = float(np.real(np.vdot(ramp[quiet], spectrum[quiet])) / weight)
    return [complex(spectrum[k] - share * ramp[k]) for k in indices]


def two_tone_levels(path, f1_hz, f2_hz, lo_hz, vector):
    """IF fundamentals and IM3 products in dBV of one vector, drift taken out."""
    try:
        time, (output,) = measure.read_record(path, [vector])
        plan = measure.tone_plan(f1_hz, f2_hz, lo_hz)
        tones = {"f1": plan["fundamentals"]["f1"], "f2": plan["fundamentals"]["f2"],
                 "2f1-f2": plan["im3"]["2f1-f2"], "2f2-f1": plan["im3"]["2f2-f1"]}
        measure.check_periods(time, list(tones.values()), str(path))
        measure.check_plan(plan, 0.5 / (time[-1] - time[0]))
        found = drift_free_phasors(time, output, list(tones.values()))
        return {name: measure.decibels(abs(phasor), f"{path}: {name}")
                for name, phasor in zip(tones, found)}
    except measure.MeasureError as error:
        raise FitError(str(error)) from None


def channel_gain_db(path, vector, rf_hz, if_hz, input_vector="rf_pin"):
    """IF fundamental of one channel over the RF fundamental at the pin, drift taken out."""
    try:
        time, (rf, output) = measure.read_record(path, [input_vector, vector])
        measure.check_periods(time, [rf_hz, if_hz], str(path))
        rf_amplitude, = measure.amplitudes(time, rf, [rf_hz])
        if_phasor, = drift_free_phasors(time, output, [if_hz])
        return (measure.decibels(abs(if_phasor), f"{path}: {vector}")
                - measure.decibels(rf_amplitude, f"{path}: {input_vector}"))
    except measure.MeasureError as error:
        raise FitError(str(error)) from None


@dataclasses.dataclass
class TwoToneFit:
    """Cubic term that gives a block's worse IM3 product at its two-tone drive."""

    gain: float
    cubic: float
    phase_deg: float
    side: str
    amplitude: float
    ratio: complex


def fit_two_tone(path, input_vector, output_vector, f1_hz, f2_hz, shift_hz=0.0, load=None):
    """Small-signal gain and cubic term of y = gain (x + cubic x^3) from one two-tone record.

    The output tones sit shift_hz below the input tones (the LO frequency for the mixer, 0 for
    the LNA). Each IM3 product is set against its own fundamental's complex gain, and the
    larger product gives the cubic term. Its sign is that of the product's real part, and its
    phase from 0 or 180 degrees is reported. load(frequency), when given, is the output load's
    complex gain against the fundamental's, so a product at another IF is taken back to it. The
    output's drift is fitted and taken out before its tones are read.
    """
    if not (0 < f1_hz < f2_hz) or shift_hz < 0 or f1_hz - shift_hz <= 0:
        raise FitError(f"two-tone plan {f1_hz:g}, {f2_hz:g} Hz less {shift_hz:g} Hz can't be fitted")
    lower, upper = 2 * f1_hz - f2_hz, 2 * f2_hz - f1_hz
    inputs = [f1_hz, f2_hz]
    outputs = [f1_hz - shift_hz, f2_hz - shift_hz, lower - shift_hz, upper - shift_hz]
    if lower - shift_hz <= 0:
        raise FitError(f"IM3 product 2f1-f2 falls at or below DC after a {shift_hz:g} Hz shift")

    # Read both tones and both products
    try:
        time, (source, output) = measure.read_record(path, [input_vector, output_vector])
        measure.check_periods(time, sorted(set(inputs + outputs)), str(path))
        if shift_hz > 0:
            measure.check_plan(measure.tone_plan(f1_hz, f2_hz, shift_hz),
                               0.5 / (time[-1] - time[0]))
        x1, x2 = measure.phasors(time, source, inputs)
        y1, y2, y_lower, y_upper = drift_free_phasors(time, output, outputs)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    if min(abs(x1), abs(x2), abs(y1), abs(y2)) <= 0:
        raise FitError(f"{path}: a tone is missing")

    # Refer each product to the input through its fundamental's gain
    gain1, gain2 = y1 / x1, y2 / x2
    if load is not None:
        y_lower = y_lower * load(outputs[0]) / load(outputs[2])
        y_upper = y_upper * load(outputs[1]) / load(outputs[3])
    candidates = {
        "2f1-f2": y_lower / (gain1 * 0.75 * x1**2 * x2.conjugate()),
        "2f2-f1": y_upper / (gain2 * 0.75 * x2**2 * x1.conjugate()),
    }
    side = max(candidates, key=lambda name: abs(candidates[name]))
    ratio = candidates[side]
    if not np.isfinite(ratio):
        raise FitError(f"{path}: IM3 ratio not finite")
    sign = 1.0 if ratio.real >= 0 else -1.0
    phase = math.degrees(math.atan2(ratio.imag, ratio.real * sign))

    # Take the compression of the fundamental back out of the gain
    # With two tones, the f1 output is gain x1 (1 + 0.75 cubic |x1|^2 + 1.5 cubic |x2|^2).
    cubic = sign * abs(ratio)
    fundamental = abs(gain1) / (1 + cubic * (0.75 * abs(x1)**2 + 1.5 * abs(x2)**2))
    if not fundamental > 0:
        raise FitError(f"{path}: fitted small-signal gain {fundamental:g} is not positive")
    return TwoToneFit(float(fundamental), float(cubic), float(phase), side, float(abs(x1)),
                      complex(ratio))


def cascade_cubic(lna_ratio, mixer_ratio, gain, mixer_cubic):
    """Real LNA cubic term that gives the model the blocks' cascade IM3.

    The blocks' cubic terms are complex (IM3 against its fundamental), and the cascade's is
    lna_ratio + mixer_ratio gain^2. The model is real, with the mixer's term mixer_cubic, so
    the LNA's term is the root of |a3 + mixer_cubic gain^2| = |cascade| nearest the LNA's own
    real part. With real block terms it is the LNA's own term.
    """
    values = [lna_ratio, mixer_ratio, gain, mixer_cubic]
    if not all(np.isfinite(value) for value in values) or gain <= 0:
        raise FitError(f"cascade of {lna_ratio}, {mixer_ratio}, gain {gain:g} can't be formed")
    total = abs(lna_ratio + mixer_ratio * gain**2)
    roots = [-mixer_cubic * gain**2 + total, -mixer_cubic * gain**2 - total]
    return float(min(roots, key=lambda root: abs(root - lna_ratio.real)))


@dataclasses.dataclass
class ReferredRange:
    """LNA terms of a range, referred to the model's input network."""

    gain: float
    cubic: float
    transfer_db: float


def refer_to_network(gain, lna_ratio, mixer_ratio, mixer_cubic, zin_re, zin_im, network,
                     frequency=F1_HZ, pad=PAD_F):
    """A and a3 of a range whose own input impedance the model's one network does not hold.

    gain and lna_ratio are the range's LNA gain and complex IM3 ratio against V(rfin), and
    zin_re + j zin_im its own input impedance. From the 50 ohm source the transistors put T_range
    of the EMF on rfin, and the model's network puts T_model there. With rho = |T_range / T_model|,
    A rho and the cascade cubic times rho^2 give the model the range's secondary voltage and its
    cascade IM3 against the source's EMF, so gain from the source and IIP3 in available power hold,
    while the model's gain over V(rfin) is off by rho.
    """
    if not (math.isfinite(gain) and gain > 0):
        raise FitError(f"range gain {gain:g} can't be referred")
    own = abs(source_transfer(input_network(zin_re, zin_im, frequency), frequency, pad))
    model = abs(source_transfer(network, frequency, pad))
    if not (own > 0 and model > 0):
        raise FitError("input transfer of the range or of the model is zero")
    rho = own / model
    cubic = cascade_cubic(lna_ratio * rho**2, mixer_ratio, gain * rho, mixer_cubic)
    return ReferredRange(float(gain * rho), cubic, float(20 * math.log10(rho)))


def lo_fundamental(v_sw, v_th=LO_CROSSING_V, peak=LO_PEAK_V, edge=LO_EDGE_S, period=LO_PERIOD_S,
                   samples=1 << 16):
    """Fundamental amplitude of one channel's switching for the bench's four-phase LO.

    Each phase is a pulse from 0 to peak, a quarter period wide at its 50 % level with linear
    edges, and the model switches it as 0.5 (1 + tanh((v - v_th) / v_sw)). The I channel is the
    loip phase's switching less the loin phase's, half a period later.
    """
    if not (v_sw > 0 and 0 < v_th < peak and period > 0 and 0 <= edge < period / 4):
        raise FitError(f"LO of v_sw {v_sw:g} V, v_th {v_th:g} V, peak {peak:g} V, edge {edge:g} s, "
                       f"period {period:g} s can't be drawn")

    # Draw one phase as the bench's pulse source gives it, and the opposite phase
    time = period * np.arange(samples) / samples
    width = period / 4 - edge
    corners = [0.0, edge, edge + width, 2 * edge + width, period]
    levels = [0.0, peak, peak, 0.0, 0.0]
    positive = np.interp(time, corners, levels)
    negative = np.interp((time - period / 2) % period, corners, levels)
    switched = 0.5 * (np.tanh((positive - v_th) / v_sw) - np.tanh((negative - v_th) / v_sw))

    # Take the fundamental's Fourier sum
    return float(abs(2 / samples * np.dot(switched, np.exp(-2j * np.pi * time / period))))


def side_impedance(rl, cl, frequency=IF_HZ):
    """One IF side to AC ground, with half the differential baseband load."""
    omega = 2 * math.pi * frequency
    return 1 / (1 / rl + 2 / BASEBAND_OHM + 1j * omega * (cl + BASEBAND_F))


def mixer_transconductance(cg0, c1, rl, cl, if_hz=IF_HZ):
    """g_mix from the IF over secondary conversion gain, cg0 read at the IF if_hz.

    The model sinks half its mixer current from each side, so the IF difference is
    g_mix c1 / 2 times the secondary amplitude times one side's load.
    """
    if not (cg0 > 0 and c1 > 0 and rl > 0 and cl >= 0 and if_hz > 0):
        raise FitError(f"cg0 {cg0:g}, c1 {c1:g}, rl {rl:g}, cl {cl:g} at {if_hz:g} Hz "
                       "give no g_mix")
    return 2 * cg0 / (c1 * abs(side_impedance(rl, cl, if_hz)))


def input_network(zin_re, zin_im, frequency=F1_HZ):
    """rin, lin and cin that give zin_re + j zin_im at frequency."""
    if not (zin_re > 0 and math.isfinite(zin_im)):
        raise FitError(f"input impedance {zin_re:g} {zin_im:+g}j ohm has no passive model")
    omega = 2 * math.pi * frequency

    # Place an inductive part in series
    if zin_im >= 0:
        return {"rin": zin_re, "lin": zin_im / omega, "cin": 0.0}

    # Place a capacitive part across rin
    magnitude = zin_re**2 + zin_im**2
    return {"rin": magnitude / zin_re, "lin": 0.0, "cin": -zin_im / (omega * magnitude)}


def input_impedance(network, frequency=F1_HZ):
    omega = 2 * math.pi * frequency
    return 1j * omega * network["lin"] + 1 / (1 / network["rin"] + 1j * omega * network["cin"])


def source_transfer(network, frequency=F1_HZ, pad=PAD_F):
    """V(rfin) over the 50 ohm source's EMF, with the bench's pad capacitor."""
    omega = 2 * math.pi * frequency
    shunt = 1 / (1 / input_impedance(network, frequency) + 1j * omega * pad)
    return shunt / (SOURCE_OHM + shunt)


def input_noise(nf_db, network, frequency=F1_HZ, pad=PAD_F):
    """White noise voltage en on x, in V/sqrt(Hz), that gives nf_db from the 50 ohm source."""
    if not (math.isfinite(nf_db) and nf_db >= 0):
        raise FitError(f"noise figure {nf_db:g} dB is below 0 dB")
    excess = 10 ** (nf_db / 10) - 1
    source_density = 4 * BOLTZMANN * NOISE_KELVIN * SOURCE_OHM
    return math.sqrt(excess * source_density) * abs(source_transfer(network, frequency, pad))


def dc_sink(if_dc_v, vdd, rl):
    """i_dc at each output from the IF DC level."""
    current = (vdd - if_dc_v) / rl
    if not (rl > 0 and current >= 0):
        raise FitError(f"IF DC {if_dc_v:g} V against vdd {vdd:g} V gives no sink current")
    return current


def model_card(parameters, name="toubal_fe_fit"):
    """The .model line of model_card.spice."""
    unknown = sorted(set(parameters) - set(PARAMETERS))
    missing = [key for key in PARAMETERS if key not in parameters]
    if unknown or missing:
        raise FitError(f"card parameters unknown {unknown}, missing {missing}")

    # Check each value against the model's own range
    fields = []
    for key, (low, high, closed) in PARAMETERS.items():
        value = float(parameters[key])
        inside = (low <= value if closed else low < value) and value <= high
        if not (math.isfinite(value) and inside):
            raise FitError(f"{key} = {value:g} is outside the model's range")
        fields.append(f"{key}={value:.10g}")
    return f".model {name} toubal_fe ({' '.join(fields)})\n"


def range_terms(parameters, name):
    """A and a3 of one range of a card, by its name in RANGE_NAMES."""
    if name not in RANGE_NAMES:
        raise FitError(f"no range {name!r}, only {', '.join(RANGE_NAMES)}")
    return parameters[f"a_{name}"], parameters[f"a3_{name}"]


def conversion_gain_db(parameters, name, amplitude, c1):
    """Model's IF over V(rfin) at 10 MHz for a single tone of amplitude on x."""
    gain, cubic = range_terms(parameters, name)

    # Cascade the LNA, the mixer and one side's load
    secondary = gain * amplitude * (1 + 0.75 * cubic * amplitude**2)
    mixer = (parameters["g_mix"] * c1 / 2 * abs(side_impedance(parameters["rl"], parameters["cl"]))
             * (1 + 0.75 * parameters["b3"] * secondary**2))
    return 20 * math.log10(secondary / amplitude * mixer)


def cascade_iip3_dbm(parameters, name, pad=PAD_F):
    """Available power a tone at the model's input IP3, from c3 = a3 + b3 A^2 on x."""
    gain, cubic = range_terms(parameters, name)
    third = cubic + parameters["b3"] * gain**2
    if third == 0:
        raise FitError("no third-order term, so no IP3")

    # Refer the intercept amplitude back to the source's EMF
    amplitude = math.sqrt(4 / (3 * abs(third)))
    network = {key: parameters[key] for key in ("rin", "lin", "cin")}
    emf = amplitude / abs(source_transfer(network, F1_HZ, pad))
    return 10 * math.log10(emf**2 / (8 * SOURCE_OHM) / 1e-3)


def output_noise_current(mixer_nv, load_nv, rl, cl, frequency=IF_HZ):
    """in_if at each output, in A/sqrt(Hz), from the mixer's and the loads' densities.

    mixer_nv and load_nv are differential densities in nV/sqrt(Hz). Two uncorrelated currents, one
    at each output of the pair, give 2 in_if^2 |Z|^2 there, with Z one side's load.
    """
    if not (mixer_nv >= 0 and load_nv >= 0 and rl > 0 and cl >= 0):
        raise FitError(f"mixer {mixer_nv:g} and load {load_nv:g} nV/sqrt(Hz) give no in_if")
    density = (mixer_nv**2 + load_nv**2) * 1e-18
    return math.sqrt(density / 2) / abs(side_impedance(rl, cl, frequency))


def baseband_noise(rl, cl, kelvin, frequency=IF_HZ):
    """Density in V^2/Hz that the baseband resistor gives across the IF pair."""
    if not (kelvin > 0 and rl > 0 and cl >= 0):
        raise FitError(f"baseband noise at {kelvin:g} K can't be formed")
    return 4 * BOLTZMANN * kelvin / BASEBAND_OHM * abs(2 * side_impedance(rl, cl, frequency))**2


def noise_figure_db(en, network, in_if, rl, cl, conversion_gain, kelvin, pad=PAD_F):
    """DSB noise figure of one channel from the model's noise sources and its conversion gain.

    en is referred to the source's EMF through the input network and pad. in_if at both outputs
    and the baseband resistor are referred through conversion_gain, the IF over the source's EMF
    of one sideband, with the source's noise in both sidebands.
    """
    values = [en, in_if, conversion_gain]
    if not (all(math.isfinite(value) and value >= 0 for value in values) and conversion_gain > 0):
        raise FitError(f"en {en:g}, in_if {in_if:g}, gain {conversion_gain:g} give no noise figure")
    source = 4 * BOLTZMANN * NOISE_KELVIN * SOURCE_OHM
    input_part = en**2 / (source * abs(source_transfer(network, F1_HZ, pad))**2)
    output = 2 * in_if**2 * abs(side_impedance(rl, cl))**2 + baseband_noise(rl, cl, kelvin)
    return 10 * math.log10(1 + input_part + output / (2 * conversion_gain**2 * source))
