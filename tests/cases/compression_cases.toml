# Compression search cases
# Each curve's gain falls as loss = k 10^(P/10) + k5 10^(P/5) below its small-signal value, with P
# in dBm available. A pure cubic (k5 = 0) reaches 1 dB at 10 log10((1 - 10^(-1/20)) / k).

[cubic.high_gain]
k = 2.8
start = -24.0
stop = 0.0
p1db = -14.107

[cubic.low_gain]
k = 2.8e-1
start = -14.0
stop = 10.0
p1db = -4.107

[cubic.bypass]
k = 1.5e-2
start = 0.0
stop = 20.0
p1db = 8.603

[cubic.started_above]
k = 2.8
start = -8.0
stop = 0.0
p1db = -14.107

[fifth.high_gain]
k = 1.0
k5 = 200.0
start = -24.0
stop = 0.0

[fifth.steep]
k = 1.0e-2
k5 = 5000.0
start = -24.0
stop = 0.0
