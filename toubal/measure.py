"""FFT gain and IIP3 measurement."""

import argparse
import math
import pathlib
import sys

import numpy as np
from scipy.interpolate import CubicSpline

RF_HZ = 2.45e9
LO_HZ = 2.44e9
IF_HZ = 10e6

# Vector names in the benches' records
RF_VECTOR = "rf_pin"
IF_VECTOR = "if_diff"
I_VECTOR = "if_i"
Q_VECTOR = "if_q"

# The RF source's own resistance, which takes the LO leakage at rfin
SOURCE_OHMS = 50.0

# Ceiling of the image rejection, reached only by a record with no imbalance at all, and its
# floor, reached only by a pair with no wanted sideband (equal gains and 180 degrees of error)
IMAGE_REJECTION_CEILING_DB = 200.0
IMAGE_REJECTION_FLOOR_DB = -IMAGE_REJECTION_CEILING_DB

# A tone may miss a whole number of periods by this fraction of its own period.
# Records interpolated on the tstep grid (.options interp) miss by rounding only,
# and a 1e-3 misfit leaks under -60 dBc into the next bin and costs under 1e-5 dB.
PERIOD_TOLERANCE = 1e-3

# Drift fitted out of a two-tone record together with its tones: a straight line and one settling
# exponential, whose time constant is searched between these fractions of the record. A product
# left out of the fit projects onto the drift and from there into the tones' bins, so every product
# up to PRODUCT_ORDER is fitted too. Keep the polynomial at degree 1, because higher degrees grow
# alike to the lowest bins: degree 5 moved IIP3 by 0.05 dB on a settled record of known IM3, and
# degree 2 beside the exponential by 0.03 dB on a drifting one.
DRIFT_DEGREE = 1
SETTLING_RANGE = (0.01, 1.0)
SETTLING_STEPS = 25
SETTLING_REFINEMENTS = 40
PRODUCT_ORDER = 5

# The largest time step must be at most this fraction of the highest tone's period.
# At ten points a period the cubic spline is within 0.02 dB on the fundamental.
SAMPLES_PER_PERIOD = 10


class MeasureError(Exception):
    """A record that can't give a figure."""


class RecordError(MeasureError):
    """A missing, empty or garbled wrdata record."""


class PeriodError(MeasureError):
    """A record that doesn't hold whole periods of a tone or samples it too coarsely."""


class PlanError(MeasureError):
    """A two-tone plan whose IM3 products can't be told from other products."""


def read_record(path, names):
    """Return time and the named vectors of an ngspice wrdata file written with wr_vecnames."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: can't read ({error.strerror or error})") from None

    # Split the header from the rows
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise RecordError(f"{path}: empty record")
    header = lines[0][1]
    if any(_is_number(token) for token in header):
        raise RecordError(f"{path}: no vector names, so write it after 'set wr_vecnames'")

    # Parse rows
    rows = []
    for number, tokens in lines[1:]:
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise RecordError(f"{path}: line {number} is not numeric") from None
    if not rows:
        raise RecordError(f"{path}: empty record")

    # Check the column layout
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise RecordError(f"{path}: rows have {sorted(widths)} columns, so a column is missing")
    width = widths.pop()
    if width % 2:
        raise RecordError(f"{path}: {width} columns, expected time and value pairs")
    if len(header) != width:
        raise RecordError(f"{path}: {len(header)} names for {width} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: NaN or inf in record")
    if len(data) < 3:
        raise RecordError(f"{path}: only {len(data)} time points")

    # Find each vector by name
    columns = {}
    for column in range(1, width, 2):
        name = header[column]
        if name in columns:
            raise RecordError(f"{path}: vector {name} appears twice")
        columns[name] = column
    missing = [name for name in names if name not in columns]
    if missing:
        raise RecordError(
            f"{path}: no vector {', '.join(missing)} among {', '.join(columns)}")

    # Check the time columns
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise RecordError(f"{path}: time is not strictly increasing at row {row}")
    span = time[-1] - time[0]
    for column in range(2, width, 2):
        if np.max(np.abs(data[:, column] - time)) > 1e-9 * span:
            raise RecordError(f"{path}: time column {column + 1} differs from column 1")

    return time, [data[:, columns[name]] for name in names]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def check_periods(time, frequencies, label="record"):
    """Raise PeriodError unless the record holds whole periods of every tone."""
    span = time[-1] - time[0]
    for frequency in frequencies:
        if frequency <= 0 or not math.isfinite(frequency):
            raise PeriodError(f"{label}: tone frequency {frequency:g} Hz is not positive")
        cycles = frequency * span
        whole = round(cycles)
        if whole < 1 or abs(cycles - whole) > PERIOD_TOLERANCE:
            raise PeriodError(
                f"{label}: {span * 1e9:.6g} ns holds {cycles:.6f} periods of "
                f"{frequency / 1e6:.6g} MHz, not a whole number")
    highest = max(frequencies)
    largest_step = np.max(np.diff(time))
    if largest_step * highest * SAMPLES_PER_PERIOD > 1:
        raise PeriodError(
            f"{label}: largest step {largest_step * 1e12:.4g} ps is over 1/{SAMPLES_PER_PERIOD} "
            f"of the {highest / 1e6:.6g} MHz period")


def amplitudes(time, values, frequencies):
    """Peak amplitude of each tone over the whole record, no window."""
    return [abs(phasor) for phasor in phasors(time, values, frequencies)]


def phasors(time, values, frequencies):
    """Complex peak amplitude of each tone, phase against the record's first point."""
    span = time[-1] - time[0]

    # Resample on a fine uniform grid over exactly one record span
    count = max(4 * len(time), 64 * math.ceil(max(frequencies) * span))
    grid = time[0] + span * np.arange(count) / count
    samples = CubicSpline(time, values)(grid)

    # Take the Fourier sum at each tone
    phase = 2 * np.pi * (grid - time[0])
    return [complex(2 / count * np.dot(samples, np.exp(-1j * frequency * phase)))
            for frequency in frequencies]


def detrended_phasors(time, values, frequencies, degree=DRIFT_DEGREE):
    """Complex peak amplitude of each tone, fitted jointly with a drift.

    A record that is still settling carries a slow drift whose spectrum reaches low bins. Each tone,
    a polynomial of the given degree and one exponential exp(-t / tau) are fitted together by least
    squares, with tau the one of SETTLING_RANGE that leaves the least residual, so the drift is
    taken out without biasing the tones."""
    span = time[-1] - time[0]

    # Resample on a fine uniform grid over exactly one record span
    count = max(4 * len(time), 64 * math.ceil(max(frequencies) * span))
    grid = time[0] + span * np.arange(count) / count
    samples = CubicSpline(time, values)(grid)

    # Build the polynomial and every tone
    phase = 2 * np.pi * (grid - time[0])
    position = (grid - time[0]) / span
    columns = [np.polynomial.legendre.legval(2 * position - 1, [0] * order + [1])
               for order in range(degree + 1)]
    for frequency in frequencies:
        columns += [np.cos(frequency * phase), np.sin(frequency * phase)]
    fixed = np.column_stack(columns)
    if np.linalg.matrix_rank(fixed) < fixed.shape[1]:
        raise PlanError("two fitted tones or a tone and the drift can't be told apart")
    basis, _ = np.linalg.qr(fixed)
    rest = samples - basis @ (basis.T @ samples)

    # Search the settling time constant on the residual left by each
    def residual(log_fraction):
        settling = np.exp(-position / math.exp(log_fraction))
        settling -= basis @ (basis.T @ settling)
        weight = float(settling @ settling)
        return -float(settling @ rest) ** 2 / weight if weight > 0 else 0.0

    low, high = (math.log(fraction) for fraction in SETTLING_RANGE)
    steps = np.linspace(low, high, SETTLING_STEPS)
    best = int(np.argmin([residual(step) for step in steps]))
    low, high = steps[max(best - 1, 0)], steps[min(best + 1, SETTLING_STEPS - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(SETTLING_REFINEMENTS):
        inner, outer = high - golden * (high - low), low + golden * (high - low)
        if residual(inner) < residual(outer):
            high = outer
        else:
            low = inner
    settling = np.exp(-position / math.exp((low + high) / 2))

    # Fit the drift and every tone together
    design = np.column_stack([settling, fixed])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise PlanError("the settling drift and a tone can't be told apart")
    coefficients, *_ = np.linalg.lstsq(design, samples, rcond=None)
    tones = coefficients[degree + 2:]
    return [complex(tones[2 * index], -tones[2 * index + 1]) for index in range(len(frequencies))]


def product_frequencies(f1_hz, f2_hz, lo_hz, resolution_hz, order=PRODUCT_ORDER):
    """IF frequencies of every product of two tones up to the given order, DC left out.

    Each product m f1 + n f2 with |m| + |n| at most order lands at |m (f1 - lo) + n (f2 - lo)| at
    the IF, whether it forms ahead of the mixer (m + n = 1) or after it (harmonics and
    intermodulation of the IF tones). Products within resolution_hz of DC or of one already listed
    are merged, since no fit can tell them apart."""
    first, second = f1_hz - lo_hz, f2_hz - lo_hz
    found = []
    for m in range(-order, order + 1):
        for n in range(-order, order + 1):
            if not 0 < abs(m) + abs(n) <= order:
                continue
            frequency = abs(m * first + n * second)
            if frequency < resolution_hz:
                continue
            if all(abs(frequency - other) >= resolution_hz for other in found):
                found.append(frequency)
    return sorted(found)


def decibels(amplitude, label):
    if amplitude <= 0:
        raise MeasureError(f"{label}: zero amplitude")
    return 20 * math.log10(amplitude)


def gain_db(path, rf_hz=RF_HZ, if_hz=IF_HZ):
    """IF fundamental over RF fundamental, from the rf_pin and if_diff vectors."""
    time, (rf, intermediate) = read_record(path, [RF_VECTOR, IF_VECTOR])
    check_periods(time, [rf_hz, if_hz], str(path))
    rf_amplitude, = amplitudes(time, rf, [rf_hz])
    if_amplitude, = amplitudes(time, intermediate, [if_hz])
    return decibels(if_amplitude, f"{path}: IF") - decibels(rf_amplitude, f"{path}: RF")


def wrap_degrees(angle):
    """Wrap an angle in degrees to (-180, 180]."""
    return 180.0 - math.fmod(math.fmod(180.0 - angle, 360.0) + 360.0, 360.0)


def image_rejection_db(gain_imbalance_db, phase_error_deg):
    """Image rejection of a quadrature pair with this gain imbalance and phase error.

    The figure lies between IMAGE_REJECTION_FLOOR_DB and IMAGE_REJECTION_CEILING_DB, so a
    pair with no image or no wanted sideband still gives a number."""
    if not (math.isfinite(gain_imbalance_db) and math.isfinite(phase_error_deg)):
        raise MeasureError(f"gain imbalance {gain_imbalance_db} dB and phase error "
                           f"{phase_error_deg} degrees give no image rejection")
    ratio = 10 ** (gain_imbalance_db / 20)
    cross = 2 * ratio * math.cos(math.radians(phase_error_deg))

    # Hold each sideband to the least share of their sum
    least = 2 * (1 + ratio ** 2) * 10 ** (-IMAGE_REJECTION_CEILING_DB / 10)
    wanted = max(1 + cross + ratio ** 2, least)
    image = max(1 - cross + ratio ** 2, least)
    return 10 * math.log10(wanted / image)


def iq_figures(path, rf_hz=RF_HZ, if_hz=IF_HZ, lo_hz=None, rf_vector=RF_VECTOR):
    """Gain of each channel, the phase of Q against I and, given lo_hz, the LO power at rfin.

    The record holds rf_pin, if_i and if_q. The phase is Q's phasor against I's, wrapped to
    (-180, 180] degrees, so Q leading I reads positive. The LO power is that delivered into the
    50 ohm source at rfin, in dBm."""
    names = [rf_vector, I_VECTOR, Q_VECTOR]
    time, (rf, in_phase, quadrature) = read_record(path, names)
    tones = [rf_hz, if_hz] + ([lo_hz] if lo_hz is not None else [])
    check_periods(time, tones, str(path))

    # Take the phasors
    rf_phasors = phasors(time, rf, [rf_hz] + ([lo_hz] if lo_hz is not None else []))
    i_phasor, = phasors(time, in_phase, [if_hz])
    q_phasor, = phasors(time, quadrature, [if_hz])
    rf_db = decibels(abs(rf_phasors[0]), f"{path}: RF")
    figures = {
        "gain_i_db": decibels(abs(i_phasor), f"{path}: I") - rf_db,
        "gain_q_db": decibels(abs(q_phasor), f"{path}: Q") - rf_db,
        "phase_deg": wrap_degrees(math.degrees(math.atan2(
            (q_phasor / i_phasor).imag, (q_phasor / i_phasor).real))),
    }

    # Take the LO power into the source
    if lo_hz is not None:
        # dBm is 20 log10 of the peak volts over sqrt(2 R 1 mW)
        volts_dbm = decibels(abs(rf_phasors[1]), f"{path}: LO at rfin")
        figures["lo_dbm"] = volts_dbm - 10 * math.log10(2 * SOURCE_OHMS * 1e-3)
    return figures


def quadrature_error(figures, rf_above_lo=True):
    """Signed gain imbalance (I less Q, dB) and phase error (degrees) of an I/Q pair."""
    expected = 90.0 if rf_above_lo else -90.0
    return figures["gain_i_db"] - figures["gain_q_db"], figures["phase_deg"] - expected


def worse_signed(first, second):
    """The one of two values larger in magnitude, keeping its sign."""
    return first if abs(first) >= abs(second) else second


def conv_figures(folder, rf_hz=RF_HZ, if_hz=IF_HZ, lo_hz=LO_HZ):
    """Figures of the conv bench from its hg.txt, lg.txt and lg10.txt records."""
    folder = pathlib.Path(folder)
    high = iq_figures(folder / "hg.txt", rf_hz, if_hz, lo_hz)
    low = iq_figures(folder / "lg.txt", rf_hz, if_hz)
    large = iq_figures(folder / "lg10.txt", rf_hz, if_hz)
    gain_error, phase_error = quadrature_error(high, rf_hz > lo_hz)
    hg_gain = min(high["gain_i_db"], high["gain_q_db"])
    lg_gain = min(low["gain_i_db"], low["gain_q_db"])
    compression = worse_signed(low["gain_i_db"] - large["gain_i_db"],
                               low["gain_q_db"] - large["gain_q_db"])
    return [
        ("hg_gain_db", hg_gain), ("lg_gain_db", lg_gain),
        ("hg_gain_i_db", high["gain_i_db"]), ("hg_gain_q_db", high["gain_q_db"]),
        ("lg_gain_i_db", low["gain_i_db"]), ("lg_gain_q_db", low["gain_q_db"]),
        ("step_db", hg_gain - lg_gain),
        ("iq_gain_db", abs(gain_error)), ("iq_phase_deg", phase_error),
        ("lo_leak_dbm", high["lo_dbm"]),
        ("lg10_gain_db", min(large["gain_i_db"], large["gain_q_db"])),
        ("lg_compression_db", compression),
    ]


def bypass_figures(folder, rf_hz=RF_HZ, if_hz=IF_HZ, lo_hz=LO_HZ):
    """Figures of the bypass bench from its lg.txt, byp.txt and byp0.txt records."""
    folder = pathlib.Path(folder)
    low = iq_figures(folder / "lg.txt", rf_hz, if_hz)
    small = iq_figures(folder / "byp.txt", rf_hz, if_hz)
    large = iq_figures(folder / "byp0.txt", rf_hz, if_hz)
    gain_error, phase_error = quadrature_error(small, rf_hz > lo_hz)
    lg_gain = min(low["gain_i_db"], low["gain_q_db"])
    byp_gain = min(small["gain_i_db"], small["gain_q_db"])

    # Take the more compressed channel, which is the lower figure
    compression = min(large["gain_i_db"] - small["gain_i_db"],
                      large["gain_q_db"] - small["gain_q_db"])
    return [
        ("byp_gain_db", byp_gain), ("lg_gain_db", lg_gain),
        ("byp_gain_i_db", small["gain_i_db"]), ("byp_gain_q_db", small["gain_q_db"]),
        ("lg_gain_i_db", low["gain_i_db"]), ("lg_gain_q_db", low["gain_q_db"]),
        ("byp_below_lg_db", lg_gain - byp_gain),
        ("byp_iq_gain_db", abs(gain_error)), ("byp_iq_phase_deg", phase_error),
        ("byp0_gain_db", min(large["gain_i_db"], large["gain_q_db"])),
        ("byp_compression_db", compression),
    ]


def mismatch_figures(path, rf_hz=RF_HZ, if_hz=IF_HZ, lo_hz=LO_HZ, rf_vector=RF_VECTOR):
    """Signed I/Q imbalance of one mismatch sample and the image rejection that it gives."""
    figures = iq_figures(path, rf_hz, if_hz, rf_vector=rf_vector)
    gain_error, phase_error = quadrature_error(figures, rf_hz > lo_hz)
    return [("gain_i_db", figures["gain_i_db"]), ("gain_q_db", figures["gain_q_db"]),
            ("gain_imbalance_db", gain_error), ("phase_error_deg", phase_error),
            ("image_rejection_db", image_rejection_db(gain_error, phase_error))]


def tone_plan(f1_hz, f2_hz, lo_hz):
    """IF fundamentals, IM3 products and second-order products of a two-tone plan."""
    fund1 = abs(f1_hz - lo_hz)
    fund2 = abs(f2_hz - lo_hz)
    return {
        "fundamentals": {"f1": fund1, "f2": fund2},
        "im3": {"2f1-f2": abs(2 * f1_hz - f2_hz - lo_hz), "2f2-f1": abs(2 * f2_hz - f1_hz - lo_hz)},
        "second_order": {"f2-f1": abs(fund2 - fund1), "2f1": 2 * fund1, "2f2": 2 * fund2,
                         "f1+f2": fund1 + fund2},
    }


def check_plan(plan, resolution_hz):
    """Raise PlanError if an IM3 product is within resolution_hz of DC, a fundamental or a
    second-order product."""
    fundamentals = plan["fundamentals"]
    if min(fundamentals.values()) < resolution_hz:
        raise PlanError("a fundamental falls on DC")
    if abs(fundamentals["f1"] - fundamentals["f2"]) < resolution_hz:
        raise PlanError("the two fundamentals share one bin")
    others = {"DC": 0.0, **fundamentals, **plan["second_order"]}
    for product, frequency in plan["im3"].items():
        for other, other_frequency in others.items():
            if abs(frequency - other_frequency) < resolution_hz:
                raise PlanError(
                    f"IM3 product {product} at {frequency / 1e6:g} MHz meets {other} at "
                    f"{other_frequency / 1e6:g} MHz")


def two_tone_levels(path, f1_hz, f2_hz, lo_hz, vector=IF_VECTOR, detrend=True):
    """Output levels in dBV of the IF fundamentals and IM3 products of a two-tone record.

    With detrend, every product up to PRODUCT_ORDER and the drift are fitted together, so a record
    that is still settling reads as a settled one."""
    if f1_hz == f2_hz:
        raise PlanError("the two tones are at one frequency")

    # Check the plan on the record's bins
    # Every tone holds whole periods once check_periods passes, so two products share a bin only
    # when they are under half a bin apart.
    time, (output,) = read_record(path, [vector])
    plan = tone_plan(f1_hz, f2_hz, lo_hz)
    tones = {"f1": plan["fundamentals"]["f1"], "f2": plan["fundamentals"]["f2"],
             "2f1-f2": plan["im3"]["2f1-f2"], "2f2-f1": plan["im3"]["2f2-f1"]}
    check_periods(time, [tone for tone in tones.values() if tone > 0], str(path))
    check_plan(plan, 0.5 / (time[-1] - time[0]))

    # Measure the IF tones and IM3 products
    if detrend:
        resolution = 0.5 / (time[-1] - time[0])
        products = [frequency for frequency in product_frequencies(f1_hz, f2_hz, lo_hz, resolution)
                    if all(abs(frequency - tone) >= resolution for tone in tones.values())]
        fitted = list(tones.values()) + products
        found = [abs(phasor) for phasor in detrended_phasors(time, output, fitted)][:len(tones)]
    else:
        found = amplitudes(time, output, list(tones.values()))
    return {name: decibels(amplitude, f"{path}: {tones[name] / 1e6:g} MHz")
            for name, amplitude in zip(tones, found)}


def iip3_from_levels(levels, pin_dbm):
    """Return (worse, from 2f1-f2, from 2f2-f1) input IP3 in dBm."""
    if not math.isfinite(pin_dbm):
        raise MeasureError(f"input power {pin_dbm} dBm is not finite")

    # Pair each IM3 product with the fundamental next to it
    from_2f1_f2 = pin_dbm + (levels["f1"] - levels["2f1-f2"]) / 2
    from_2f2_f1 = pin_dbm + (levels["f2"] - levels["2f2-f1"]) / 2
    return min(from_2f1_f2, from_2f2_f1), from_2f1_f2, from_2f2_f1


def iip3_dbm(path, f1_hz, f2_hz, lo_hz, pin_dbm, vector=IF_VECTOR, detrend=True):
    """Return (worse, from 2f1-f2, from 2f2-f1) input IP3 in dBm."""
    return iip3_from_levels(two_tone_levels(path, f1_hz, f2_hz, lo_hz, vector, detrend), pin_dbm)


def iip3_channels(path, f1_hz, f2_hz, lo_hz, pin_dbm, name, vectors):
    """IIP3 figures of one or more IF channels of a two-tone record, the worst channel first."""
    results = []
    for vector in vectors:
        levels = two_tone_levels(path, f1_hz, f2_hz, lo_hz, vector)
        results.append((vector, levels, iip3_from_levels(levels, pin_dbm)))

    # Report the worst channel under the plain names
    vector, levels, (worse, lower, upper) = min(results, key=lambda result: result[2][0])
    figures = [(name, worse), (f"{name}_2f1_f2", lower), (f"{name}_2f2_f1", upper),
               ("fund_f1_dbv", levels["f1"]), ("fund_f2_dbv", levels["f2"]),
               ("im3_2f1_f2_dbv", levels["2f1-f2"]), ("im3_2f2_f1_dbv", levels["2f2-f1"])]
    if len(vectors) > 1:
        figures += [(f"{name}_{vector}", result[0]) for vector, _, result in results]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m toubal.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    conv = commands.add_parser(
        "conv", help="both ranges and the large low-gain case from DIR/hg.txt, lg.txt and lg10.txt")
    conv.add_argument("--dir", required=True, type=pathlib.Path)
    conv.add_argument("--rf", type=float, default=RF_HZ)
    conv.add_argument("--if", dest="if_hz", type=float, default=IF_HZ)
    conv.add_argument("--lo", type=float, default=LO_HZ)

    bypass = commands.add_parser(
        "bypass", help="low gain against bypass, small and large, from DIR/lg.txt, byp.txt and byp0.txt")
    bypass.add_argument("--dir", required=True, type=pathlib.Path)
    bypass.add_argument("--rf", type=float, default=RF_HZ)
    bypass.add_argument("--if", dest="if_hz", type=float, default=IF_HZ)
    bypass.add_argument("--lo", type=float, default=LO_HZ)

    mismatch = commands.add_parser("mismatch", help="I/Q imbalance of one I/Q record")
    mismatch.add_argument("record", type=pathlib.Path)
    mismatch.add_argument("--rf", type=float, default=RF_HZ)
    mismatch.add_argument("--if", dest="if_hz", type=float, default=IF_HZ)
    mismatch.add_argument("--lo", type=float, default=LO_HZ)
    mismatch.add_argument("--rf-vector", default=RF_VECTOR,
                          help="the input vector that the gains are taken against")

    gain = commands.add_parser("gain", help="conversion gain of one record")
    gain.add_argument("record", type=pathlib.Path)
    gain.add_argument("--rf", type=float, default=RF_HZ)
    gain.add_argument("--if", dest="if_hz", type=float, default=IF_HZ)
    gain.add_argument("--name", default="gain_db")

    iip3 = commands.add_parser("iip3", help="input IP3 of a two-tone IF record")
    iip3.add_argument("record", type=pathlib.Path)
    iip3.add_argument("--f1", type=float, required=True)
    iip3.add_argument("--f2", type=float, required=True)
    iip3.add_argument("--lo", type=float, required=True)
    iip3.add_argument("--pin-dbm", type=float, required=True)
    iip3.add_argument("--name", default="iip3_dbm")
    iip3.add_argument("--vector", action="append", dest="vectors",
                      help="IF vector, once for each channel (default if_diff); with more than one, "
                           "the figure is the worst channel's and each channel's is printed too")

    arguments = parser.parse_args(argv)

    # Compute every figure before printing any
    try:
        if arguments.command == "conv":
            figures = conv_figures(arguments.dir, arguments.rf, arguments.if_hz, arguments.lo)
        elif arguments.command == "bypass":
            figures = bypass_figures(arguments.dir, arguments.rf, arguments.if_hz, arguments.lo)
        elif arguments.command == "mismatch":
            figures = mismatch_figures(arguments.record, arguments.rf, arguments.if_hz, arguments.lo,
                                       arguments.rf_vector)
        elif arguments.command == "gain":
            figures = [(arguments.name, gain_db(arguments.record, arguments.rf, arguments.if_hz))]
        else:
            figures = iip3_channels(arguments.record, arguments.f1, arguments.f2, arguments.lo,
                                    arguments.pin_dbm, arguments.name,
                                    arguments.vectors or [IF_VECTOR])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
