"""Figures of the receiver IP's records, taken through its LO generator."""

import argparse
import math
import pathlib
import sys

from toubal import measure

LO2_FACTOR = 2


def leak_dbm(path, lo_hz, rf_vector=measure.RF_VECTOR):
    """Power at the LO and at twice the LO delivered into the 50 ohm source at rfin, in dBm."""
    time, (rf,) = measure.read_record(path, [rf_vector])
    tones = [lo_hz, LO2_FACTOR * lo_hz]
    measure.check_periods(time, tones, str(path))
    figures = []
    for name, phasor in zip(["lo_leak_dbm", "lo2_leak_dbm"], measure.phasors(time, rf, tones)):
        volts_db = measure.decibels(abs(phasor), f"{path}: {name}")
        figures.append((name, volts_db - 10 * math.log10(2 * measure.SOURCE_OHMS * 1e-3)))
    return figures


def ip_figures(path, rf_hz=measure.RF_HZ, if_hz=measure.IF_HZ, lo_hz=measure.LO_HZ):
    """Gain of each channel, the I/Q error and the LO leakage of one high-gain record."""
    high = measure.iq_figures(path, rf_hz, if_hz)
    gain_error, phase_error = measure.quadrature_error(high, rf_hz > lo_hz)
    figures = [
        ("hg_gain_db", min(high["gain_i_db"], high["gain_q_db"])),
        ("hg_gain_i_db", high["gain_i_db"]), ("hg_gain_q_db", high["gain_q_db"]),
        ("iq_gain_db", abs(gain_error)), ("iq_gain_signed_db", gain_error),
        ("iq_phase_deg", phase_error),
        ("image_rejection_db", measure.image_rejection_db(gain_error, phase_error)),
    ]
    return figures + leak_dbm(path, lo_hz)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m toubal.ipmeasure")
    parser.add_argument("record", type=pathlib.Path)
    parser.add_argument("--rf", type=float, default=measure.RF_HZ)
    parser.add_argument("--if", dest="if_hz", type=float, default=measure.IF_HZ)
    parser.add_argument("--lo", type=float, default=measure.LO_HZ)
    arguments = parser.parse_args(argv)
    print(f"ipmeasure: reading {arguments.record}")
    try:
        figures = ip_figures(arguments.record, arguments.rf, arguments.if_hz, arguments.lo)
    except measure.MeasureError as error:
        print(f"ipmeasure: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
