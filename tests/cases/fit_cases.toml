# Model fit test cases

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
