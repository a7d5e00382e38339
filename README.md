# Toubal

Toubal is a 2.4 GHz direct-conversion receive front-end for a wearable Bluetooth-class radio on SKY130.
A single-ended cascode LNA with two gain ranges drives the primary of an on-chip balun, and the balun's
differential secondary drives a pseudo-differential double-balanced Gilbert mixer with resistor-capacitor
loads into the baseband filter. The balun's turns ratio is set for the largest voltage gain, with the
loaded tank resistances R1 and R2 fixed by dampers across each winding.

```
 rfin -- Lg -- M1 --+-- M2  (high gain) --+-- balun primary   balun secondary -- M5, M6 -- quad M7..M10 -- RL || CL -- ifp, ifn
             |  Ls  +-- M2d (low gain, dump) |  C1, Rd1           C2, Rd2, ct = vbmix      lop, lon
             +-- Cc3 -- M3 -- Rdeg, M4 -----+
 gr, en --> bias: constant-gm reference, start-up, enable, range gates --> vb, vb3, vbmix, vblo, vbp, hg, hgb
```

## Pins

| pin | function |
|---|---|
| rfin | RF input, single-ended, DC-blocked inside |
| lop, lon | LO input, differential, AC-coupled inside, 2.445 GHz, 0.4 V peak each side from 50 ohm |
| ifp, ifn | IF output, differential, for a baseband input of 10 kohm differential and 0.5 pF each side |
| gr | gain range: high for high gain; a weak pull-down gives low gain when the pin floats |
| en | enable: high is on; a weak pull-down keeps the IP off when the pin floats |
| vdd, vss | 1.62 to 1.98 V, through a bond wire of about 1 nH; the IP holds 21.6 pF of MIM decoupling |

Toubal has no clocked logic. gr and en drive static CMOS gates inside the bias cell, which every bench
simulates as transistors, so the specification's clauses on logic benches, Icarus reset tests, the
OpenROAD flow and logic faults have nothing to apply to.

## Results

Every figure is from the schematic (hand-written SPICE with junction areas and estimated wire loads) in
ngspice 45, run by `signoff sim signoff/toubal.toml BENCH --corner C`. No layout is drawn yet and the
Verilog-A model is not built, so no figure comes from an extracted layout or from the model.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| high-gain conversion gain (dB) | at least 20 | 33.1 | 32.6 | 32.9 | 33.8 | conv |
| gain step (dB) | 14 plus or minus 3 | 13.8 | 13.0 | 13.1 | 16.1 | conv |
| supply power, high gain (mW) | at most 20 at tt | 13.8 | 8.8 | 11.4 | 20.5 | conv |
| mixer headroom (mV) | at least 50 | 222 | 158 | 182 | 250 | conv |
| S11 high gain, worst in band (dB) | at most -8 | -10.7 | -10.4 | -10.7 | -12.2 | s11 |
| S11 low gain, worst in band (dB) | at most -8 | -10.6 | -9.6 | -9.9 | -14.5 | s11 |
| LNA gain peak (GHz) | one peak, 2.3 to 2.6 | 2.42 | 2.33 | 2.33 | 2.48 | s11 |
| LNA noise figure (dB) | at most 5 | 2.17 | 2.21 | 2.89 | 1.49 | noise |
| least mu, 0.1 to 10 GHz | at least 1 | 1.121 | 1.121 | 1.120 | 1.121 | stab |
| bias settling (us) | at most 5 | 0.94 | 0.96 | 0.96 | 0.94 | startup |
| balun ratio, peak against formula | within 15 % | 7.3 % | 5.4 % | 4.8 % | 11.0 % | ratio |

The cascade noise figure (noise bench) is an estimate with the LO switches held still, because ngspice
has no periodic noise analysis: 3.3 dB at tt and 4.6 dB at ss_hot. The untrimmed IF offset over 50
fixed-seed mismatch samples at tt (offset bench) has a 3-sigma of 7.3 mV against the stretch limit of
20 mV. Supply power is a row at tt only. The IIP3 rows need the Verilog-A model and are open.
signoff/pending lists every row, cell and planted fault that is not built or not met yet, with its
reason.

## Using the checks

You need ngspice 45, the SKY130 kit under `PDK_ROOT` (sky130A), Python 3 with venv, GNU make and the
project's sign-off tool `signoff`, which must be on `PATH`. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending.

| command | what it does |
|---|---|
| `make test` | the test command: builds the Python environment, sweeps the gm/ID tables, runs pytest, prints signoff/pending and runs `signoff run signoff/toubal.toml` |
| `make sim` | runs the conv bench at tt and prints the conversion gain in both ranges |
| `make gmid` | sweeps nfet_01v8 and pfet_01v8 into build/gmid/ (gm/ID, ID/W, gm/gds and fT against VGS) |
| `make pytest` | the measurement tests |
| `signoff sim signoff/toubal.toml BENCH --corner C` | one bench at one corner while you work |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Files

| folder | contents |
|---|---|
| cells/ | one leaf block a file, and toubal_rx.spice, the top level that the benches include |
| benches/ | ngspice testbenches: conv, s11, noise, stab, startup, offset, ratio |
| toubal/ | the FFT gain and IIP3 measurement (measure.py) and the gm/ID sweep (gmid.py) |
| tests/ | pytest, with its inputs in tests/cases/, and the planted faults in tests/faults/ that `signoff run` applies to a copy (crossed quad LO phases, inverted gain-range decode) |
| signoff/ | toubal.toml, the locked limits copy and the pending list |
| doc/ | design_review.rst (review findings and what answers them) and notes.rst (design failures) |

## Sources

The balun ratio for the largest voltage gain, n1/n2 = sqrt(R1/R2) with the gain 0.5 gm sqrt(R1 R2), is
from "Design and optimization of a 2.4 GHz RF front-end with an on-chip balun" (Xu Hua, Wang Lei, Shi Yin
and Dai Fa Foster, Journal of Semiconductors 32(9), 2011), section 2.2, as is the IIP3 gain of
differential mixer drive (section 2.1). "A Fully Integrated Transformer-Based Front-End Architecture for
Wireless Transceivers" (Bhatti, Roufoogaran and Castaneda, ISSCC paper 5.8) gives the practice of one
on-chip transformer doing balun and gain in a CMOS Bluetooth front-end.
