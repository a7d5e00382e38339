# Model fit test cases

# Each block case is a set of records that the test writes in ngspice wrdata layout.
# The input is amplitude * cos(2 pi input_hz t) at each amplitude, in volts, and the
# output holds gain * (X + 0.75 cubic X^3) * cos(2 pi output_hz t + 0.7) plus the
# unwanted tones listed, so the fit must return gain and cubic within the tolerances.

[block.lna_falling]
kind = "lna"
gain = 8.5
cubic = -40.0
amplitudes = [0.005, 0.02, 0.04, 0.06, 0.08]
gain_tolerance = 1e-3
cubic_tolerance = 0.02
# third harmonic of the LNA's own cubic term
unwanted = [{ frequency = 7.365e9, amplitude = 0.01 }]

[block.lna_rising]
kind = "lna"
gain = 2.2
cubic = 15.0
amplitudes = [0.01, 0.05, 0.1, 0.15]
gain_tolerance = 1e-3
cubic_tolerance = 0.02
unwanted = []

[block.mixer_falling]
kind = "mixer"
gain = 3.1
cubic = -0.8
amplitudes = [0.02, 0.1, 0.2, 0.3, 0.4]
gain_tolerance = 1e-3
cubic_tolerance = 0.02
# LO feedthrough and the sum product
unwanted = [
    { frequency = 2.445e9, amplitude = 0.05 },
    { frequency = 4.9e9, amplitude = 0.02 },
]

# Printed scalars of a deck's log, with the error each case must raise

[scalars.good]
log = """
Circuit: Toubal LNA small signal
lna_gain = 1.068420000e+01
zin_re = 4.812000000e+01
zin_im = -6.310000000e+00
  iref_ua = 2.003000000e+01
"""
names = ["lna_gain", "zin_re", "zin_im", "iref_ua"]
values = [10.6842, 48.12, -6.31, 20.03]

[scalars.missing]
log = """
lna_gain = 1.068420000e+01
zin_re = 4.812000000e+01
"""
names = ["lna_gain", "zin_re", "zin_im"]
error = "no zin_im"

[scalars.garbled]
log = """
lna_gain = 1.0684e+01e
zin_re = 4.812000000e+01
"""
names = ["lna_gain", "zin_re"]
error = "not a number"

[scalars.not_finite]
log = """
nf_db = nan
"""
names = ["nf_db"]
error = "is nan"

[scalars.printed_twice]
log = """
iref_ua = 2.003000000e+01
iref_ua = 1.503000000e+01
"""
names = ["iref_ua"]
error = "printed twice"
