# Measurement test cases

# Every record starts at start and ends at start + span. Its time steps are drawn
# uniformly between (1 - jitter) and (1 + jitter) times step by a generator seeded
# with seed, so the grid is uneven like an ngspice record. Each vector is its offset
# plus the sum of amplitude * cos(2 pi frequency t + phase), in volts, hertz and radians,
# and, where drift is given, amplitude * exp(-(t - start) / time_constant).
# A case gives either its expected figures with a tolerance or the error it must raise.

# Single-tone gain (columns t, rf, t, if unless columns says otherwise)

[gain.known]
start = 50e-9
span = 100e-9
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
    { frequency = 10e6, amplitude = 0.5, phase = -1.1 },
    { frequency = 2.44e9, amplitude = 0.02, phase = 0.0 },
    { frequency = 30e6, amplitude = 0.01, phase = 0.4 },
]

[gain.if_halved]
start = 50e-9
span = 100e-9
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
    { frequency = 10e6, amplitude = 0.25, phase = -1.1 },
    { frequency = 2.44e9, amplitude = 0.02, phase = 0.0 },
    { frequency = 30e6, amplitude = 0.01, phase = 0.4 },
]

[gain.unity]
start = 50e-9
span = 100e-9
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
    { frequency = 10e6, amplitude = 0.1, phase = -1.1 },
    { frequency = 2.44e9, amplitude = 0.02, phase = 0.0 },
    { frequency = 30e6, amplitude = 0.01, phase = 0.4 },
]

# The first point is 24 fs late, so the span is 24 fs short. That is
# 2.45e9 * 24e-15 = 5.9e-5 of an RF period, inside the 1e-3 period tolerance.
[gain.late_first_point]
start = 50e-9
span = 100e-9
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
tones = [{ frequency = 10e6, amplitude = 0.5, phase = 0.0 }]

# 95 ns holds 2.45e9 * 95e-9 = 232.75 RF periods and 0.95 of an IF period
[gain.truncated]
start = 50e-9
span = 95e-9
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
    { frequency = 10e6, amplitude = 0.5, phase = -1.1 },
    { frequency = 2.44e9, amplitude = 0.02, phase = 0.0 },
    { frequency = 30e6, amplitude = 0.01, phase = 0.4 },
]

# Steps reach 1.5 * 60 ps = 90 ps, over the 1 / (10 * 2.45 GHz) = 40.8 ps limit
[gain.coarse_steps]
start = 50e-9
span = 100e-9
step = 60e-12
jitter = 0.5
seed = 4
error = "PeriodError"

[gain.coarse_steps.rf]
offset = 0.0
tones = [{ frequency = 2.45e9, amplitude = 0.1, phase = 0.0 }]

[gain.coarse_steps.if]
offset = 0.0
tones = [{ frequency = 10e6, amplitude = 0.5, phase = 0.0 }]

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

# worse_lower on a record that is still settling: an exponential drift of
# 50 mV with a 150 ns time constant reaches the IM3 bins far above 2e-3 V
# unless it is fitted out. The figures are those of worse_lower.
[iip3.drifting]
start = 50e-9
span = 400e-9
step = 0.5e-9
jitter = 0.5
seed = 14
f1 = 2.455e9
f2 = 2.4575e9
lo = 2.445e9
pin_dbm = -30.0
iip3_dbm = -13.0103
iip3_dbm_2f1_f2 = -13.0103
iip3_dbm_2f2_f1 = -8.7506
tolerance_db = 0.05

[iip3.drifting.if]
offset = 0.05
drift = { amplitude = 0.05, time_constant = 150e-9 }
tones = [
    { frequency = 10e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 12.5e6, amplitude = 0.2, phase = 1.0 },
    { frequency = 7.5e6, amplitude = 2e-3, phase = 2.1 },
    { frequency = 15e6, amplitude = 1.5e-3, phase = -0.7 },
]

# Third harmonics of the IF tones 9.5 dB under the lower IM3 product (2e-3), every fifth-order
# product at 1e-4 and an exponential settling drift of 50 mV and 150 ns: the products up to fifth
# order and the drift are fitted together, where a whole-record DFT misses by over 0.5 dB.
[iip3.harmonics_drift]
start = 50e-9
span = 400e-9
step = 0.5e-9
jitter = 0.5
seed = 21
f1 = 2.455e9
f2 = 2.4575e9
lo = 2.445e9
pin_dbm = -30.0
iip3_dbm = -13.0103
iip3_dbm_2f1_f2 = -13.0103
iip3_dbm_2f2_f1 = -8.7506
tolerance_db = 0.01
plain_error_db = 0.5

[iip3.harmonics_drift.if]
offset = 0.05
drift = { amplitude = 0.05, time_constant = 150e-9 }
tones = [
    { frequency = 10e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 12.5e6, amplitude = 0.2, phase = 1.0 },
    { frequency = 7.5e6, amplitude = 2e-3, phase = 2.1 },
    { frequency = 15e6, amplitude = 1.5e-3, phase = -0.7 },
    { frequency = 2.5e6, amplitude = 1e-2, phase = 0.5 },
    { frequency = 20e6, amplitude = 1e-2, phase = -1.3 },
    { frequency = 22.5e6, amplitude = 1e-2, phase = 0.9 },
    { frequency = 25e6, amplitude = 1e-2, phase = 2.7 },
    { frequency = 30e6, amplitude = 6.7e-4, phase = 0.4 },
    { frequency = 37.5e6, amplitude = 6.7e-4, phase = 1.4 },
    { frequency = 5e6, amplitude = 1e-4, phase = -0.5 },
    { frequency = 17.5e6, amplitude = 1e-4, phase = 1.7 },
    { frequency = 27.5e6, amplitude = 1e-4, phase = 0.6 },
    { frequency = 40e6, amplitude = 1e-4, phase = -2.2 },
    { frequency = 50e6, amplitude = 1e-4, phase = 1.1 },
    { frequency = 52.5e6, amplitude = 1e-4, phase = -0.3 },
    { frequency = 55e6, amplitude = 1e-4, phase = 2.4 },
    { frequency = 57.5e6, amplitude = 1e-4, phase = -1.6 },
    { frequency = 60e6, amplitude = 1e-4, phase = 0.8 },
    { frequency = 62.5e6, amplitude = 1e-4, phase = -2.9 },
]

# The same record settling with a 30 ns time constant
[iip3.harmonics_fast_drift]
start = 50e-9
span = 400e-9
step = 0.5e-9
jitter = 0.5
seed = 21
f1 = 2.455e9
f2 = 2.4575e9
lo = 2.445e9
pin_dbm = -30.0
iip3_dbm = -13.0103
iip3_dbm_2f1_f2 = -13.0103
iip3_dbm_2f2_f1 = -8.7506
tolerance_db = 0.01
plain_error_db = 0.5

[iip3.harmonics_fast_drift.if]
offset = 0.05
drift = { amplitude = 0.05, time_constant = 30e-9 }
tones = [
    { frequency = 10e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 12.5e6, amplitude = 0.2, phase = 1.0 },
    { frequency = 7.5e6, amplitude = 2e-3, phase = 2.1 },
    { frequency = 15e6, amplitude = 1.5e-3, phase = -0.7 },
    { frequency = 2.5e6, amplitude = 1e-2, phase = 0.5 },
    { frequency = 20e6, amplitude = 1e-2, phase = -1.3 },
    { frequency = 22.5e6, amplitude = 1e-2, phase = 0.9 },
    { frequency = 25e6, amplitude = 1e-2, phase = 2.7 },
    { frequency = 30e6, amplitude = 6.7e-4, phase = 0.4 },
    { frequency = 37.5e6, amplitude = 6.7e-4, phase = 1.4 },
    { frequency = 5e6, amplitude = 1e-4, phase = -0.5 },
    { frequency = 17.5e6, amplitude = 1e-4, phase = 1.7 },
    { frequency = 27.5e6, amplitude = 1e-4, phase = 0.6 },
    { frequency = 40e6, amplitude = 1e-4, phase = -2.2 },
    { frequency = 50e6, amplitude = 1e-4, phase = 1.1 },
    { frequency = 52.5e6, amplitude = 1e-4, phase = -0.3 },
    { frequency = 55e6, amplitude = 1e-4, phase = 2.4 },
    { frequency = 57.5e6, amplitude = 1e-4, phase = -1.6 },
    { frequency = 60e6, amplitude = 1e-4, phase = 0.8 },
    { frequency = 62.5e6, amplitude = 1e-4, phase = -2.9 },
]

# Third harmonics 16 dB under their fundamentals, with the slow drift
[iip3.large_third_harmonic]
start = 50e-9
span = 400e-9
step = 0.5e-9
jitter = 0.5
seed = 21
f1 = 2.455e9
f2 = 2.4575e9
lo = 2.445e9
pin_dbm = -30.0
iip3_dbm = -13.0103
iip3_dbm_2f1_f2 = -13.0103
iip3_dbm_2f2_f1 = -8.7506
tolerance_db = 0.01
plain_error_db = 0.5

[iip3.large_third_harmonic.if]
offset = 0.05
drift = { amplitude = 0.05, time_constant = 150e-9 }
tones = [
    { frequency = 10e6, amplitude = 0.1, phase = 0.2 },
    { frequency = 12.5e6, amplitude = 0.2, phase = 1.0 },
    { frequency = 7.5e6, amplitude = 2e-3, phase = 2.1 },
    { frequency = 15e6, amplitude = 1.5e-3, phase = -0.7 },
    { frequency = 2.5e6, amplitude = 1e-2, phase = 0.5 },
    { frequency = 20e6, amplitude = 1e-2, phase = -1.3 },
    { frequency = 22.5e6, amplitude = 1e-2, phase = 0.9 },
    { frequency = 25e6, amplitude = 1e-2, phase = 2.7 },
    { frequency = 30e6, amplitude = 1.585e-2, phase = 0.4 },
    { frequency = 37.5e6, amplitude = 3.17e-2, phase = 1.4 },
    { frequency = 5e6, amplitude = 1e-4, phase = -0.5 },
    { frequency = 17.5e6, amplitude = 1e-4, phase = 1.7 },
    { frequency = 27.5e6, amplitude = 1e-4, phase = 0.6 },
    { frequency = 40e6, amplitude = 1e-4, phase = -2.2 },
    { frequency = 50e6, amplitude = 1e-4, phase = 1.1 },
    { frequency = 52.5e6, amplitude = 1e-4, phase = -0.3 },
    { frequency = 55e6, amplitude = 1e-4, phase = 2.4 },
    { frequency = 57.5e6, amplitude = 1e-4, phase = -1.6 },
    { frequency = 60e6, amplitude = 1e-4, phase = 0.8 },
    { frequency = 62.5e6, amplitude = 1e-4, phase = -2.9 },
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

# I/Q records (columns t, rf, t, if_i, t, if_q unless columns says otherwise)

# RF 2.45 GHz against an LO of 2.44 GHz puts the IF at 10 MHz, and 100 ns
# holds 245, 244 and 1 periods of them. Q leads I by 90 degrees when RF is
# above the LO, so the phase error is the phase of Q against I less 90. The
# LO leakage is the 2.44 GHz tone on rf_pin, in dBm into the 50 ohm source:
# 20 log10(2e-4) - 10 log10(2 * 50 * 1e-3) = -73.9794 + 10 = -63.9794 dBm.

[iq.q_leading]
start = 50e-9
span = 100e-9
step = 8e-12
jitter = 0.5
seed = 7
rf_hz = 2.45e9
if_hz = 10e6
lo_hz = 2.44e9
# 20 log10(2 / 0.1) = 26.0206 dB, 20 log10(1.8 / 0.1) = 25.1055 dB, Q 92 degrees ahead
gain_i_db = 26.0206
gain_q_db = 25.1055
phase_deg = 92.0
lo_dbm = -63.9794
tolerance_db = 0.01
tolerance_deg = 0.05

[iq.q_leading.rf]
offset = 0.9
tones = [
    { frequency = 2.45e9, amplitude = 0.1, phase = 0.3 },
    { frequency = 2.44e9, amplitude = 2e-4, phase = 1.0 },
]

[iq.q_leading.i]
offset = 0.02
tones = [
    { frequency = 10e6, amplitude = 2.0, phase = -1.1 },
    { frequency = 2.44e9, amplitude = 0.02, phase = 0.0 },
    { frequency = 30e6, amplitude = 0.01, phase = 0.4 },
]

# -1.1 + pi / 2 + 2 degrees
[iq.q_leading.q]
offset = -0.03
tones = [
    { frequency = 10e6, amplitude = 1.8, phase = 0.5057029118 },
    { frequency = 2.44e9, amplitude = 0.02, phase = 1.2 },
]

# Q 92 degrees behind I, as with the Q phases crossed
[iq.q_lagging]
start = 50e-9
span = 100e-9
step = 8e-12
jitter = 0.5
seed = 8
rf_hz = 2.45e9
if_hz = 10e6
lo_hz = 2.44e9
gain_i_db = 26.0206
gain_q_db = 25.1055
phase_deg = -92.0
lo_dbm = -63.9794
tolerance_db = 0.01
tolerance_deg = 0.05

[iq.q_lagging.rf]
offset = 0.9
tones = [
    { frequency = 2.45e9, amplitude = 0.1, phase = 0.3 },
    { frequency = 2.44e9, amplitude = 2e-4, phase = 1.0 },
]

[iq.q_lagging.i]
offset = 0.0
tones = [{ frequency = 10e6, amplitude = 2.0, phase = -1.1 }]

# -1.1 - pi / 2 - 2 degrees
[iq.q_lagging.q]
offset = 0.0
tones = [{ frequency = 10e6, amplitude = 1.8, phase = -2.7057029118 }]

# q_leading written with Q before I gives the same figures, because each
# channel is found by its name
[iq.columns_swapped]
start = 50e-9
span = 100e-9
step = 8e-12
jitter = 0.5
seed = 7
columns = ["rf", "q", "i"]
rf_hz = 2.45e9
if_hz = 10e6
lo_hz = 2.44e9
gain_i_db = 26.0206
gain_q_db = 25.1055
phase_deg = 92.0
lo_dbm = -63.9794
tolerance_db = 0.01
tolerance_deg = 0.05

[iq.columns_swapped.rf]
offset = 0.9
tones = [
    { frequency = 2.45e9, amplitude = 0.1, phase = 0.3 },
    { frequency = 2.44e9, amplitude = 2e-4, phase = 1.0 },
]

[iq.columns_swapped.i]
offset = 0.02
tones = [{ frequency = 10e6, amplitude = 2.0, phase = -1.1 }]

[iq.columns_swapped.q]
offset = -0.03
tones = [{ frequency = 10e6, amplitude = 1.8, phase = 0.5057029118 }]

# q_leading with the channels' signals exchanged: the gains trade places and
# I now leads Q by 92 degrees
# Q swapped with equal gains, so Q lags I by exactly 90 degrees
[iq.q_swapped]
start = 50e-9
span = 100e-9
step = 8e-12
jitter = 0.5
seed = 12
rf_hz = 2.45e9
if_hz = 10e6
lo_hz = 2.44e9
gain_i_db = 26.0206
gain_q_db = 26.0206
phase_deg = -90.0
tolerance_db = 0.01
tolerance_deg = 0.05

[iq.q_swapped.rf]
offset = 0.9
tones = [{ frequency = 2.45e9, amplitude = 0.1, phase = 0.3 }]

[iq.q_swapped.i]
offset = 0.02
tones = [{ frequency = 10e6, amplitude = 2.0, phase = -1.1 }]

[iq.q_swapped.q]
offset = -0.01
tones = [{ frequency = 10e6, amplitude = 2.0, phase = -2.6707963268 }]

[iq.channels_swapped]
start = 50e-9
span = 100e-9
step = 8e-12
jitter = 0.5
seed = 9
rf_hz = 2.45e9
if_hz = 10e6
lo_hz = 2.44e9
gain_i_db = 25.1055
gain_q_db = 26.0206
phase_deg = -92.0
lo_dbm = -63.9794
tolerance_db = 0.01
tolerance_deg = 0.05

[iq.channels_swapped.rf]
offset = 0.9
tones = [
    { frequency = 2.45e9, amplitude = 0.1, phase = 0.3 },
    { frequency = 2.44e9, amplitude = 2e-4, phase = 1.0 },
]

[iq.channels_swapped.i]
offset = -0.03
tones = [{ frequency = 10e6, amplitude = 1.8, phase = 0.5057029118 }]

[iq.channels_swapped.q]
offset = 0.02
tones = [{ frequency = 10e6, amplitude = 2.0, phase = -1.1 }]

# Q 181 degrees behind I reads as 179 degrees ahead, inside (-180, 180]
[iq.wrapped]
start = 50e-9
span = 100e-9
step = 8e-12
jitter = 0.5
seed = 10
rf_hz = 2.45e9
if_hz = 10e6
lo_hz = 2.44e9
gain_i_db = 26.0206
gain_q_db = 26.0206
phase_deg = 179.0
lo_dbm = -63.9794
tolerance_db = 0.01
tolerance_deg = 0.05

[iq.wrapped.rf]
offset = 0.9
tones = [
    { frequency = 2.45e9, amplitude = 0.1, phase = 0.3 },
    { frequency = 2.44e9, amplitude = 2e-4, phase = 1.0 },
]

[iq.wrapped.i]
offset = 0.0
tones = [{ frequency = 10e6, amplitude = 2.0, phase = -1.1 }]

# -1.1 - 181 degrees
[iq.wrapped.q]
offset = 0.0
tones = [{ frequency = 10e6, amplitude = 2.0, phase = -4.2590459461 }]

# Low-gain records for the command line: I at 0 dB, Q at -0.5 dB
[iq.low]
start = 50e-9
span = 100e-9
step = 8e-12
jitter = 0.5
seed = 11
rf_hz = 2.45e9
if_hz = 10e6
gain_i_db = 0.0
gain_q_db = -0.5
phase_deg = 90.0
tolerance_db = 0.01
tolerance_deg = 0.05

[iq.low.rf]
offset = 0.9
tones = [{ frequency = 2.45e9, amplitude = 0.1, phase = 0.3 }]

[iq.low.i]
offset = 0.0
tones = [{ frequency = 10e6, amplitude = 0.1, phase = 0.2 }]

[iq.low.q]
offset = 0.0
tones = [{ frequency = 10e6, amplitude = 0.0944060876, phase = 1.7707963268 }]

# At -10 dBm, I at -0.2 dB and Q at -1.3 dB, so Q is the more compressed (0.8 dB
# against 0.2 dB)
[iq.large_q_worse]
start = 50e-9
span = 100e-9
step = 8e-12
jitter = 0.5
seed = 12
rf_hz = 2.45e9
if_hz = 10e6
gain_i_db = -0.2
gain_q_db = -1.3
phase_deg = 90.0
tolerance_db = 0.01
tolerance_deg = 0.05

[iq.large_q_worse.rf]
offset = 0.9
tones = [{ frequency = 2.45e9, amplitude = 0.1, phase = 0.3 }]

[iq.large_q_worse.i]
offset = 0.0
tones = [{ frequency = 10e6, amplitude = 0.0977237221, phase = 0.2 }]

[iq.large_q_worse.q]
offset = 0.0
tones = [{ frequency = 10e6, amplitude = 0.0860993752, phase = 1.7707963268 }]

# At -10 dBm, I expands to +0.9 dB (-0.9 dB of compression) and Q falls to
# -0.8 dB (0.3 dB), so I is the worse and its sign stays
[iq.large_i_worse]
start = 50e-9
span = 100e-9
step = 8e-12
jitter = 0.5
seed = 13
rf_hz = 2.45e9
if_hz = 10e6
gain_i_db = 0.9
gain_q_db = -0.8
phase_deg = 90.0
tolerance_db = 0.01
tolerance_deg = 0.05

[iq.large_i_worse.rf]
offset = 0.9
tones = [{ frequency = 2.45e9, amplitude = 0.1, phase = 0.3 }]

[iq.large_i_worse.i]
offset = 0.0
tones = [{ frequency = 10e6, amplitude = 0.1109174815, phase = 0.2 }]

[iq.large_i_worse.q]
offset = 0.0
tones = [{ frequency = 10e6, amplitude = 0.0912010839, phase = 1.7707963268 }]

# No Q channel
[iq.missing_q]
start = 50e-9
span = 100e-9
step = 8e-12
jitter = 0.5
seed = 7
columns = ["rf", "i"]
rf_hz = 2.45e9
if_hz = 10e6
lo_hz = 2.44e9
error = "RecordError"

[iq.missing_q.rf]
offset = 0.9
tones = [{ frequency = 2.45e9, amplitude = 0.1, phase = 0.3 }]

[iq.missing_q.i]
offset = 0.0
tones = [{ frequency = 10e6, amplitude = 2.0, phase = -1.1 }]

# 95 ns holds 0.95 of an IF period
[iq.truncated]
start = 50e-9
span = 95e-9
step = 8e-12
jitter = 0.5
seed = 7
rf_hz = 2.45e9
if_hz = 10e6
lo_hz = 2.44e9
error = "PeriodError"

[iq.truncated.rf]
offset = 0.9
tones = [{ frequency = 2.45e9, amplitude = 0.1, phase = 0.3 }]

[iq.truncated.i]
offset = 0.0
tones = [{ frequency = 10e6, amplitude = 2.0, phase = -1.1 }]

[iq.truncated.q]
offset = 0.0
tones = [{ frequency = 10e6, amplitude = 1.8, phase = 0.5057029118 }]

# Bypass bench records: RF 2.46 GHz against an LO of 2.44 GHz puts the IF at
# 20 MHz, and 50 ns holds 123, 122 and 1 periods of them. The RF is 10 mV peak,
# so an IF of 10 mV is 0 dB.

# Low gain: I at 12.0 dB, Q at 11.9 dB
[iq.byp_low]
start = 30e-9
span = 50e-9
step = 8e-12
jitter = 0.5
seed = 21
rf_hz = 2.46e9
if_hz = 20e6
gain_i_db = 12.0
gain_q_db = 11.9
phase_deg = 90.0
tolerance_db = 0.01
tolerance_deg = 0.05

[iq.byp_low.rf]
offset = 0.75
tones = [{ frequency = 2.46e9, amplitude = 0.01, phase = 0.3 }]

[iq.byp_low.i]
offset = 0.0
tones = [
    { frequency = 20e6, amplitude = 0.0398107171, phase = 0.2 },
    { frequency = 2.44e9, amplitude = 0.005, phase = 0.0 },
]

[iq.byp_low.q]
offset = 0.0
tones = [{ frequency = 20e6, amplitude = 0.0393550075, phase = 1.7707963268 }]

# Bypass at -40 dBm: I at -1.8 dB, Q at -2.0 dB and 91 degrees ahead of I
[iq.byp_small]
start = 30e-9
span = 50e-9
step = 8e-12
jitter = 0.5
seed = 22
rf_hz = 2.46e9
if_hz = 20e6
gain_i_db = -1.8
gain_q_db = -2.0
phase_deg = 91.0
tolerance_db = 0.01
tolerance_deg = 0.05

[iq.byp_small.rf]
offset = 0.75
tones = [{ frequency = 2.46e9, amplitude = 0.01, phase = 0.3 }]

[iq.byp_small.i]
offset = 0.01
tones = [
    { frequency = 20e6, amplitude = 0.0081283052, phase = -1.1 },
    { frequency = 40e6, amplitude = 0.0005, phase = 0.7 },
]

# -1.1 + 91 degrees
[iq.byp_small.q]
offset = -0.01
tones = [{ frequency = 20e6, amplitude = 0.0079432823, phase = 0.4882496193 }]

# Bypass at 0 dBm: I expands to -1.0 dB (+0.8 dB) and Q falls to -2.6 dB
# (-0.6 dB), so Q is the more compressed although I moved further
[iq.byp_large_q_worse]
start = 30e-9
span = 50e-9
step = 8e-12
jitter = 0.5
seed = 23
rf_hz = 2.46e9
if_hz = 20e6
gain_i_db = -1.0
gain_q_db = -2.6
phase_deg = 90.0
tolerance_db = 0.01
tolerance_deg = 0.05

[iq.byp_large_q_worse.rf]
offset = 0.75
tones = [{ frequency = 2.46e9, amplitude = 0.01, phase = 0.3 }]

[iq.byp_large_q_worse.i]
offset = 0.0
tones = [{ frequency = 20e6, amplitude = 0.0089125094, phase = 0.2 }]

[iq.byp_large_q_worse.q]
offset = 0.0
tones = [{ frequency = 20e6, amplitude = 0.0074131024, phase = 1.7707963268 }]

# Bypass at 0 dBm: I falls to -2.5 dB (-0.7 dB) and Q expands to -1.2 dB
# (+0.8 dB), so I is the more compressed
[iq.byp_large_i_worse]
start = 30e-9
span = 50e-9
step = 8e-12
jitter = 0.5
seed = 24
rf_hz = 2.46e9
if_hz = 20e6
gain_i_db = -2.5
gain_q_db = -1.2
phase_deg = 90.0
tolerance_db = 0.01
tolerance_deg = 0.05

[iq.byp_large_i_worse.rf]
offset = 0.75
tones = [{ frequency = 2.46e9, amplitude = 0.01, phase = 0.3 }]

[iq.byp_large_i_worse.i]
offset = 0.0
tones = [{ frequency = 20e6, amplitude = 0.0074989421, phase = 0.2 }]

[iq.byp_large_i_worse.q]
offset = 0.0
tones = [{ frequency = 20e6, amplitude = 0.0087096359, phase = 1.7707963268 }]

# 45 ns holds 0.9 of an IF period
[iq.byp_truncated]
start = 30e-9
span = 45e-9
step = 8e-12
jitter = 0.5
seed = 25
rf_hz = 2.46e9
if_hz = 20e6
error = "PeriodError"

[iq.byp_truncated.rf]
offset = 0.75
tones = [{ frequency = 2.46e9, amplitude = 0.01, phase = 0.3 }]

[iq.byp_truncated.i]
offset = 0.0
tones = [{ frequency = 20e6, amplitude = 0.0081283052, phase = -1.1 }]

[iq.byp_truncated.q]
offset = 0.0
tones = [{ frequency = 20e6, amplitude = 0.0079432823, phase = 0.4882496193 }]

# No Q channel
[iq.byp_missing_q]
start = 30e-9
span = 50e-9
step = 8e-12
jitter = 0.5
seed = 26
columns = ["rf", "i"]
rf_hz = 2.46e9
if_hz = 20e6
error = "RecordError"

[iq.byp_missing_q.rf]
offset = 0.75
tones = [{ frequency = 2.46e9, amplitude = 0.01, phase = 0.3 }]

[iq.byp_missing_q.i]
offset = 0.0
tones = [{ frequency = 20e6, amplitude = 0.0081283052, phase = -1.1 }]

# Image rejection of a gain imbalance (dB) and phase error (degrees)
# 10 log10((1 + 2 g cos p + g^2) / (1 - 2 g cos p + g^2)) with g = 10^(dB / 20).
# With no gain error it is cot^2(p / 2), 35.1616 dB at 2 degrees. The mismatch
# rows' limits, 0.3 dB and 3 degrees, give 30.0706 dB with either sign.
[image_rejection]
cases = [
    { gain_db = 0.0, phase_deg = 2.0, rejection_db = 35.1616 },
    { gain_db = 0.3, phase_deg = 3.0, rejection_db = 30.0706 },
    { gain_db = -0.3, phase_deg = -3.0, rejection_db = 30.0706 },
    { gain_db = 0.9151, phase_deg = 2.0, rejection_db = 25.1219 },
]
tolerance_db = 0.001

# A pair with no wanted sideband, as a Q-swapped sample gives, reads the floor
floor_cases = [
    { gain_db = 0.0, phase_deg = 180.0 },
    { gain_db = 0.0, phase_deg = -180.0 },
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
high = "q_leading"
low = "low"
large = "large_q_worse"
# Gains are the lesser channel: 25.1055 dB and -0.5 dB, a step of 25.6055 dB.
# The imbalance is 26.0206 - 25.1055 = 0.9151 dB and 92 - 90 = 2 degrees.
# Compression is 0.2 dB on I and 0.8 dB on Q, so 0.8 dB.
hg_gain_db = 25.1055
lg_gain_db = -0.5
hg_gain_i_db = 26.0206
hg_gain_q_db = 25.1055
lg_gain_i_db = 0.0
lg_gain_q_db = -0.5
step_db = 25.6055
iq_gain_db = 0.9151
iq_phase_deg = 2.0
lo_leak_dbm = -63.9794
lg10_gain_db = -1.3
lg_compression_db = 0.8
tolerance = 0.01

# Q behind I and I the more compressed: -92 - 90 = -182 degrees, and the
# compression keeps I's sign, -0.9 dB
[cli.conv_reversed]
high = "q_lagging"
low = "low"
large = "large_i_worse"
hg_gain_db = 25.1055
lg_gain_db = -0.5
hg_gain_i_db = 26.0206
hg_gain_q_db = 25.1055
lg_gain_i_db = 0.0
lg_gain_q_db = -0.5
step_db = 25.6055
iq_gain_db = 0.9151
iq_phase_deg = -182.0
lo_leak_dbm = -63.9794
lg10_gain_db = -0.8
lg_compression_db = -0.9
tolerance = 0.01

# One mismatch sample: I over Q by 0.9151 dB, 2 degrees of phase error
[cli.mismatch]
record = "q_leading"
gain_i_db = 26.0206
gain_q_db = 25.1055
gain_imbalance_db = 0.9151
phase_error_deg = 2.0
image_rejection_db = 25.1219
tolerance = 0.01

# A Q-swapped sample has no wanted sideband left, so its image rejection lies far under zero
[cli.mismatch_swapped]
record = "q_swapped"
gain_imbalance_db = 0.0
phase_error_deg = -180.0
image_rejection_below_db = -80.0
tolerance = 0.01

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
high = "q_leading"

[cli.conv_failure.truncated_lg]
high = "q_leading"
low = "truncated"

[cli.conv_failure.nan_hg]
high = "q_leading"
low = "low"
large = "large_q_worse"
corrupt_high = "nan"

[cli.conv_failure.missing_lg10]
high = "q_leading"
low = "low"

[cli.conv_failure.no_q_in_lg]
high = "q_leading"
low = "missing_q"
large = "large_q_worse"

# Bypass bench: the lesser channels are 11.9 dB in low gain and -2.0 dB in
# bypass, 13.9 dB apart. The imbalance is -1.8 - (-2.0) = 0.2 dB and 91 - 90 = 1
# degree. Compression is the lower of the two channels' change, here Q's
# -2.6 - (-2.0) = -0.6 dB, not I's +0.8 dB of expansion.
[cli.bypass]
low = "byp_low"
small = "byp_small"
large = "byp_large_q_worse"
rf_hz = 2.46e9
if_hz = 20e6
byp_gain_db = -2.0
lg_gain_db = 11.9
byp_gain_i_db = -1.8
byp_gain_q_db = -2.0
lg_gain_i_db = 12.0
lg_gain_q_db = 11.9
byp_below_lg_db = 13.9
byp_iq_gain_db = 0.2
byp_iq_phase_deg = 1.0
byp0_gain_db = -2.6
byp_compression_db = -0.6
tolerance = 0.01

# I the more compressed: -2.5 - (-1.8) = -0.7 dB, not Q's +0.8 dB
[cli.bypass_reversed]
low = "byp_low"
small = "byp_small"
large = "byp_large_i_worse"
rf_hz = 2.46e9
if_hz = 20e6
byp_gain_db = -2.0
lg_gain_db = 11.9
byp_gain_i_db = -1.8
byp_gain_q_db = -2.0
lg_gain_i_db = 12.0
lg_gain_q_db = 11.9
byp_below_lg_db = 13.9
byp_iq_gain_db = 0.2
byp_iq_phase_deg = 1.0
byp0_gain_db = -2.5
byp_compression_db = -0.7
tolerance = 0.01

# Each of these must exit nonzero with one line on stderr and nothing on stdout.
# The defaults plan a 10 MHz IF, of which a 50 ns record holds half a period.
[cli.bypass_failure.missing_byp0]
low = "byp_low"
small = "byp_small"

[cli.bypass_failure.truncated_byp]
low = "byp_low"
small = "byp_truncated"
large = "byp_large_q_worse"

[cli.bypass_failure.no_q_in_byp0]
low = "byp_low"
small = "byp_small"
large = "byp_missing_q"

[cli.bypass_failure.nan_lg]
low = "byp_low"
small = "byp_small"
large = "byp_large_q_worse"
corrupt_low = "nan"

[cli.bypass_failure.default_plan]
low = "byp_low"
small = "byp_small"
large = "byp_large_q_worse"
default_plan = true
