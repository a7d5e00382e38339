# Measurement test cases

# Every record starts at start and ends at start + span. Its time steps are drawn
# uniformly between (1 - jitter) and (1 + jitter) times step by a generator seeded
# with seed, so the grid is uneven like an ngspice record. Each vector is its offset
# plus the sum of amplitude * cos(2 pi frequency t + phase), in volts, hertz and radians.
# A case gives either its expected figures with a tolerance or the error it must raise.

# Single-tone gain (columns t, rf, t, if unless columns says otherwise)

[gain.known]
start = 50e-9
span = 200e-9
step = 8e-12
jitter = 0.5
seed = 1
# 20 log10(0.5 / 0.1) = 20 log10(5) = 13.9794 dB
gain_db = 13.9794
tolerance_db = 0.01

[gain.known.rf]
offset = 0.9
tones = [{ frequency = 2.45e9, amplitude = 0.1, phase = 0.3 }]

[gain.known.if]
offset = 0.0
tones = [
    { frequency = 5e6, amplitude = 0.5, phase = -1.1 },
    { frequency = 2.445e9, amplitude = 0.02, phase = 0.0 },
    { frequency = 15e6, amplitude = 0.01, phase = 0.4 },
]

[gain.if_halved]
start = 50e-9
span = 200e-9
step = 8e-12
jitter = 0.5
seed = 1
# 20 log10(0.25 / 0.1) = 20 log10(2.5) = 7.9588 dB, 6.02 dB under known
gain_db = 7.9588
tolerance_db = 0.01

[gain.if_halved.rf]
offset = 0.9
tones = [{ frequency = 2.45e9, amplitude = 0.1, phase = 0.3 }]

[gain.if_halved.if]
offset = 0.0
tones = [
    { frequency = 5e6, amplitude = 0.25, phase = -1.1 },
    { frequency = 2.445e9, amplitude = 0.02, phase = 0.0 },
    { frequency = 15e6, amplitude = 0.01, phase = 0.4 },
]

[gain.unity]
start = 50e-9
span = 200e-9
step = 8e-12
jitter = 0.5
seed = 5
# 20 log10(0.1 / 0.1) = 0 dB
gain_db = 0.0
tolerance_db = 0.01

[gain.unity.rf]
offset = 0.9
tones = [{ frequency = 2.45e9, amplitude = 0.1, phase = 0.3 }]

[gain.unity.if]
offset = 0.0
tones = [
    { frequency = 5e6, amplitude = 0.1, phase = -1.1 },
    { frequency = 2.445e9, amplitude = 0.02, phase = 0.0 },
    { frequency = 15e6, amplitude = 0.01, phase = 0.4 },
]

# The first point is 24 fs late, so the span is 24 fs short. That is
# 2.45e9 * 24e-15 = 5.9e-5 of an RF period, inside the 1e-3 period tolerance.
[gain.late_first_point]
start = 50e-9
span = 200e-9
step = 8e-12
jitter = 0.5
seed = 3
late_first_point = 24e-15
# 20 log10(0.5 / 0.1) = 13.9794 dB
gain_db = 13.9794
tolerance_db = 0.01

[gain.late_first_point.rf]
offset = 0.0
tones = [{ frequency = 2.45e9, amplitude = 0.1, phase = 0.0 }]

[gain.late_first_point.if]
offset = 0.0
tones = [{ frequency = 5e6, amplitude = 0.5, phase = 0.0 }]

# 190 ns holds 2.45e9 * 190e-9 = 465.5 RF periods and 0.95 of an IF period
[gain.truncated]
start = 50e-9
span = 190e-9
step = 8e-12
jitter = 0.5
seed = 1
error = "PeriodError"

[gain.truncated.rf]
offset = 0.9
tones = [{ frequency = 2.45e9, amplitude = 0.1, phase = 0.3 }]

[gain.truncated.if]
offset = 0.0
tones = [
    { frequency = 5e6, amplitude = 0.5, phase = -1.1 },
    { frequency = 2.445e9, amplitude = 0.02, phase = 0.0 },
    { frequency = 15e6, amplitude = 0.01, phase = 0.4 },
]

# Steps reach 1.5 * 60 ps = 90 ps, over the 1 / (10 * 2.45 GHz) = 40.8 ps limit
[gain.coarse_steps]
start = 50e-9
span = 200e-9
step = 60e-12
jitter = 0.5
seed = 4
error = "PeriodError"

[gain.coarse_steps.rf]
offset = 0.0
tones = [{ frequency = 2.45e9, amplitude = 0.1, phase = 0.0 }]

[gain.coarse_steps.if]
offset = 0.0
tones = [{ frequency = 5e6, amplitude = 0.5, phase = 0.0 }]

# Two-tone IIP3 (columns t, if)

# With LO at 2.445 GHz and tones at 2.455 and 2.4575 GHz, the IF holds the
# fundamentals at 10 and 12.5 MHz, 2f1 - f2 at 7.5 MHz and 2f2 - f1 at 15 MHz.
# The second-order products (2.5, 20, 22.5 and 25 MHz) lie in bins of their own.
# Each IIP3 is pin_dbm + (Pfund - PIM3) / 2, with the product paired to the
# fundamental next to it, and the worse is the lower of the two. With f1 and f2
# swapped, 2f1 - f2 is the 15 MHz product. A 400 ns record holds whole periods
# of every one of them.

[iip3.equal]
start = 50e-9
span = 400e-9
step = 0.5e-9
jitter = 0.5
seed = 2
f1 = 2.455e9
f2 = 2.4575e9
lo = 2.445e9
pin_dbm = -30.0
# -30 + 20 log10(0.1 / 1e-3) / 2 = -30 + 40 / 2 = -10 dBm on both sides
iip3_dbm = -10.0
iip3_dbm_2f1_f2 = -10.0
iip3_dbm_2f2_f1 = -10.0
tolerance_db = 0.05

[iip3.equal.if]
offset = 0.05
tones = [
    { frequency = 10e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 12.5e6, amplitude = 0.1, phase = 1.0 },
    { frequency = 7.5e6, amplitude = 1e-3, phase = 2.1 },
    { frequency = 15e6, amplitude = 1e-3, phase = -0.7 },
]

# Second-order products 10 times over the IM3 products leave the figure alone,
# because each sits in a bin of its own.
[iip3.second_order]
start = 50e-9
span = 400e-9
step = 0.5e-9
jitter = 0.5
seed = 6
f1 = 2.455e9
f2 = 2.4575e9
lo = 2.445e9
pin_dbm = -30.0
# -30 + 20 log10(0.1 / 1e-3) / 2 = -10 dBm on both sides
iip3_dbm = -10.0
iip3_dbm_2f1_f2 = -10.0
iip3_dbm_2f2_f1 = -10.0
tolerance_db = 0.05

[iip3.second_order.if]
offset = 0.05
tones = [
    { frequency = 10e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 12.5e6, amplitude = 0.1, phase = 1.0 },
    { frequency = 7.5e6, amplitude = 1e-3, phase = 2.1 },
    { frequency = 15e6, amplitude = 1e-3, phase = -0.7 },
    { frequency = 2.5e6, amplitude = 1e-2, phase = 0.5 },
    { frequency = 20e6, amplitude = 1e-2, phase = -1.3 },
    { frequency = 22.5e6, amplitude = 1e-2, phase = 0.9 },
    { frequency = 25e6, amplitude = 1e-2, phase = 2.7 },
]

[iip3.equal_swapped]
start = 50e-9
span = 400e-9
step = 0.5e-9
jitter = 0.5
seed = 2
f1 = 2.4575e9
f2 = 2.455e9
lo = 2.445e9
pin_dbm = -30.0
# -30 + 20 log10(0.1 / 1e-3) / 2 = -10 dBm on both sides
iip3_dbm = -10.0
iip3_dbm_2f1_f2 = -10.0
iip3_dbm_2f2_f1 = -10.0
tolerance_db = 0.05

[iip3.equal_swapped.if]
offset = 0.05
tones = [
    { frequency = 10e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 12.5e6, amplitude = 0.1, phase = 1.0 },
    { frequency = 7.5e6, amplitude = 1e-3, phase = 2.1 },
    { frequency = 15e6, amplitude = 1e-3, phase = -0.7 },
]

# The fundamentals differ (0.1 and 0.2), so a product paired with the wrong
# fundamental shows.

[iip3.worse_lower]
start = 50e-9
span = 400e-9
step = 0.5e-9
jitter = 0.5
seed = 2
f1 = 2.455e9
f2 = 2.4575e9
lo = 2.445e9
pin_dbm = -30.0
# Lower: -30 + 20 log10(0.1 / 2e-3) / 2 = -30 + 33.9794 / 2 = -13.0103 dBm
# Upper: -30 + 20 log10(0.2 / 1.5e-3) / 2 = -30 + 42.4988 / 2 = -8.7506 dBm
iip3_dbm = -13.0103
iip3_dbm_2f1_f2 = -13.0103
iip3_dbm_2f2_f1 = -8.7506
tolerance_db = 0.05

[iip3.worse_lower.if]
offset = 0.05
tones = [
    { frequency = 10e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 12.5e6, amplitude = 0.2, phase = 1.0 },
    { frequency = 7.5e6, amplitude = 2e-3, phase = 2.1 },
    { frequency = 15e6, amplitude = 1.5e-3, phase = -0.7 },
]

[iip3.worse_lower_swapped]
start = 50e-9
span = 400e-9
step = 0.5e-9
jitter = 0.5
seed = 2
f1 = 2.4575e9
f2 = 2.455e9
lo = 2.445e9
pin_dbm = -30.0
# Lower (now 2f2 - f1): -30 + 33.9794 / 2 = -13.0103 dBm
# Upper (now 2f1 - f2): -30 + 42.4988 / 2 = -8.7506 dBm
iip3_dbm = -13.0103
iip3_dbm_2f1_f2 = -8.7506
iip3_dbm_2f2_f1 = -13.0103
tolerance_db = 0.05

[iip3.worse_lower_swapped.if]
offset = 0.05
tones = [
    { frequency = 10e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 12.5e6, amplitude = 0.2, phase = 1.0 },
    { frequency = 7.5e6, amplitude = 2e-3, phase = 2.1 },
    { frequency = 15e6, amplitude = 1.5e-3, phase = -0.7 },
]

[iip3.worse_upper]
start = 50e-9
span = 400e-9
step = 0.5e-9
jitter = 0.5
seed = 2
f1 = 2.455e9
f2 = 2.4575e9
lo = 2.445e9
pin_dbm = -30.0
# Lower: -30 + 20 log10(0.1 / 1e-3) / 2 = -30 + 40 / 2 = -10 dBm
# Upper: -30 + 20 log10(0.2 / 3e-3) / 2 = -30 + 36.4782 / 2 = -11.7609 dBm
iip3_dbm = -11.7609
iip3_dbm_2f1_f2 = -10.0
iip3_dbm_2f2_f1 = -11.7609
tolerance_db = 0.05

[iip3.worse_upper.if]
offset = 0.05
tones = [
    { frequency = 10e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 12.5e6, amplitude = 0.2, phase = 1.0 },
    { frequency = 7.5e6, amplitude = 1e-3, phase = 2.1 },
    { frequency = 15e6, amplitude = 3e-3, phase = -0.7 },
]

[iip3.worse_upper_swapped]
start = 50e-9
span = 400e-9
step = 0.5e-9
jitter = 0.5
seed = 2
f1 = 2.4575e9
f2 = 2.455e9
lo = 2.445e9
pin_dbm = -30.0
# Lower (now 2f2 - f1): -30 + 40 / 2 = -10 dBm
# Upper (now 2f1 - f2): -30 + 36.4782 / 2 = -11.7609 dBm
iip3_dbm = -11.7609
iip3_dbm_2f1_f2 = -11.7609
iip3_dbm_2f2_f1 = -10.0
tolerance_db = 0.05

[iip3.worse_upper_swapped.if]
offset = 0.05
tones = [
    { frequency = 10e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 12.5e6, amplitude = 0.2, phase = 1.0 },
    { frequency = 7.5e6, amplitude = 1e-3, phase = 2.1 },
    { frequency = 15e6, amplitude = 3e-3, phase = -0.7 },
]

# The RF pin is written before the IF and after it. The figures are those of
# worse_lower in both orders, because the IF is found by its name.
[iip3.rf_first]
start = 50e-9
span = 400e-9
step = 0.5e-9
jitter = 0.5
seed = 2
f1 = 2.455e9
f2 = 2.4575e9
lo = 2.445e9
pin_dbm = -30.0
columns = ["rf", "if"]
iip3_dbm = -13.0103
iip3_dbm_2f1_f2 = -13.0103
iip3_dbm_2f2_f1 = -8.7506
tolerance_db = 0.05

[iip3.rf_first.rf]
offset = 0.9
tones = [
    { frequency = 2.455e9, amplitude = 0.02, phase = 0.0 },
    { frequency = 2.4575e9, amplitude = 0.02, phase = 0.4 },
]

[iip3.rf_first.if]
offset = 0.05
tones = [
    { frequency = 10e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 12.5e6, amplitude = 0.2, phase = 1.0 },
    { frequency = 7.5e6, amplitude = 2e-3, phase = 2.1 },
    { frequency = 15e6, amplitude = 1.5e-3, phase = -0.7 },
]

[iip3.rf_last]
start = 50e-9
span = 400e-9
step = 0.5e-9
jitter = 0.5
seed = 2
f1 = 2.455e9
f2 = 2.4575e9
lo = 2.445e9
pin_dbm = -30.0
columns = ["if", "rf"]
iip3_dbm = -13.0103
iip3_dbm_2f1_f2 = -13.0103
iip3_dbm_2f2_f1 = -8.7506
tolerance_db = 0.05

[iip3.rf_last.rf]
offset = 0.9
tones = [
    { frequency = 2.455e9, amplitude = 0.02, phase = 0.0 },
    { frequency = 2.4575e9, amplitude = 0.02, phase = 0.4 },
]

[iip3.rf_last.if]
offset = 0.05
tones = [
    { frequency = 10e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 12.5e6, amplitude = 0.2, phase = 1.0 },
    { frequency = 7.5e6, amplitude = 2e-3, phase = 2.1 },
    { frequency = 15e6, amplitude = 1.5e-3, phase = -0.7 },
]

# 390 ns holds 7.5e6 * 390e-9 = 2.925 periods of the 7.5 MHz product
[iip3.truncated]
start = 50e-9
span = 390e-9
step = 0.5e-9
jitter = 0.5
seed = 2
f1 = 2.455e9
f2 = 2.4575e9
lo = 2.445e9
pin_dbm = -30.0
error = "PeriodError"

[iip3.truncated.if]
offset = 0.05
tones = [
    { frequency = 10e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 12.5e6, amplitude = 0.1, phase = 1.0 },
    { frequency = 7.5e6, amplitude = 1e-3, phase = 2.1 },
    { frequency = 15e6, amplitude = 1e-3, phase = -0.7 },
]

# The first plan: tones at 2.45 and 2.4525 GHz with LO at 2.445 GHz put the
# IF tones at 5 and 7.5 MHz and the IM3 products at 2.5 and 10 MHz, on top of
# f2 - f1 and the second harmonic of the 5 MHz tone.
[iip3.first_plan]
start = 50e-9
span = 400e-9
step = 0.5e-9
jitter = 0.5
seed = 2
f1 = 2.45e9
f2 = 2.4525e9
lo = 2.445e9
pin_dbm = -30.0
error = "PlanError"

[iip3.first_plan.if]
offset = 0.05
tones = [
    { frequency = 5e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 7.5e6, amplitude = 0.1, phase = 1.0 },
    { frequency = 2.5e6, amplitude = 1e-3, phase = 2.1 },
    { frequency = 10e6, amplitude = 1e-3, phase = -0.7 },
]

# Tones at 2.45 and 2.455 GHz with LO at 2.445 GHz put 2f1 - f2 on DC
[iip3.im3_on_dc]
start = 50e-9
span = 400e-9
step = 0.5e-9
jitter = 0.5
seed = 2
f1 = 2.45e9
f2 = 2.455e9
lo = 2.445e9
pin_dbm = -30.0
error = "PlanError"

[iip3.im3_on_dc.if]
offset = 0.05
tones = [
    { frequency = 5e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 10e6, amplitude = 0.1, phase = 1.0 },
    { frequency = 15e6, amplitude = 1e-3, phase = -0.7 },
]

# Tones at 2.45 and 2.46 GHz with LO at 2.445 GHz put the IF tones at 5 and
# 15 MHz, so 2f1 - f2 falls on the 5 MHz fundamental
[iip3.im3_on_fundamental]
start = 50e-9
span = 400e-9
step = 0.5e-9
jitter = 0.5
seed = 2
f1 = 2.45e9
f2 = 2.46e9
lo = 2.445e9
pin_dbm = -30.0
error = "PlanError"

[iip3.im3_on_fundamental.if]
offset = 0.05
tones = [
    { frequency = 5e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 15e6, amplitude = 0.1, phase = 1.0 },
    { frequency = 25e6, amplitude = 1e-3, phase = -0.7 },
]

# Edited records

# The bad-record and name tests damage a copy of this gain case, at this row
# where the damage is to one row. A record under foreign_header names neither
# vector that the measurement reads.
[edit]
base = "known"
row = 100
foreign_header = "time v(rfin) time v(ifp)-v(ifn)"

# Command line

[cli.conv]
high = "known"
low = "unity"
large = "if_halved"
# 13.9794 dB, 0 dB and 13.9794 - 0 = 13.9794 dB, then 7.9588 dB at -10 dBm
# and 0 - 7.9588 = -7.9588 dB of compression
hg_gain_db = 13.9794
lg_gain_db = 0.0
step_db = 13.9794
lg10_gain_db = 7.9588
lg_compression_db = -7.9588
tolerance_db = 0.01

# Expected figures are those of the named case
[cli.gain]
record = "known"
name = "hg_gain_db"

[cli.iip3]
record = "worse_lower"
rf_first = "rf_first"
first_plan = "first_plan"

# Each of these must exit nonzero with one line on stderr and nothing on stdout
[cli.conv_failure.missing_lg]
high = "known"

[cli.conv_failure.truncated_lg]
high = "known"
low = "truncated"

[cli.conv_failure.nan_hg]
high = "known"
low = "known"
large = "known"
corrupt_high = "nan"

[cli.conv_failure.missing_lg10]
high = "known"
low = "known"
