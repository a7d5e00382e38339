# Toubal

Toubal is a 2.4 GHz direct-conversion receive front-end for a wearable Bluetooth-class radio on SKY130.
It takes the antenna signal at rfin and delivers the baseband as two differential pairs, I and Q. A
single-ended cascode LNA with two gain ranges drives the primary of an on-chip balun, and the balun's
differential secondary drives the pseudo-differential transconductors of a quadrature four-phase mixer.
Each transconductor feeds four switches, one for each LO phase, so exactly one switch of each side conducts
at a time and no current is shared between I and Q. Resistor-capacitor loads carry the IF into the baseband
filter. The balun's turns ratio is set for the largest voltage gain, with the loaded tank resistances R1
and R2 fixed by dampers across each winding.

```
                                                 balun                four-phase mixer core (drawn)              mixer_io
 rfin -- Lg -- M1 --+-- M2  (high gain) --+-- pri )||( s1 -- M5 --csp--+-- loip: ifip   loin: ifin --+-- RL || CL x4
             |  Ls  +-- M2d (low gain, dump) |   )||(                   +-- loqp: ifqp   loqn: ifqn   |
             +-- Cc3 -- M3 -- Rdeg, M4 -----+   )||( s2 -- M6 --csn--+-- loip: ifin   loin: ifip   +-- ifip ifin
                                           C1, Rd1  C2, Rd2, ct = vbmix  +-- loqp: ifqn   loqn: ifqp       ifqp ifqn
 gr, en --> bias: constant-gm reference, start-up, enable, range gates --> vb, vb3, vbmix, vblo, vbp, hg, hgb
```

## Pins

| pin | function |
|---|---|
| rfin | RF input, single-ended, DC-blocked inside |
| loip, loqp, loin, loqn | four-phase LO at 2.44 GHz, AC-coupled inside; each phase is high for a quarter period, in the order loip, loqp, loin, loqn (0, 90, 180 and 270 degrees), 0 to 0.8 V EMF from 50 ohm with 60 ps edges |
| ifip, ifin | I output, differential, for a baseband input of 10 kohm differential and 0.5 pF each side |
| ifqp, ifqn | Q output, differential, loaded like I; Q leads I by 90 degrees for an RF above the LO |
| gr | gain range: high for high gain; a weak pull-down gives low gain when the pin floats |
| en | enable: high is on; a weak pull-down keeps the IP off when the pin floats |
| vdd | 1.62 to 1.98 V, through a bond wire of about 1 nH; the IP holds 21.6 pF of MIM decoupling, half of it damped by series poly resistors |
| vss | ground, returned to the board through its own down-bonds (every bench puts 0.2 nH and 0.05 ohm in series) |

Toubal has no clocked logic. gr and en drive static CMOS gates inside the bias cell, which every bench
simulates as transistors, so the specification's clauses on logic benches, Icarus reset tests, the
OpenROAD flow and logic faults have nothing to apply to.

## Views

| view | source | built by |
|---|---|---|
| SPICE schematic | cells/, one block a file, with cells/toubal_rx.spice as the top level | hand-written |
| four-phase mixer core layout | layout/mixer_core.py (gdstk), drawn into build/gds/mixer_core.gds and doc/mixer_core_layout.png | `make layout` |
| extracted mixer core | the Magic extraction of that GDS (capacitance only), which every bench simulates in place of the core's schematic | `signoff run` |
| Verilog-A model | model/toubal_fe.va, compiled into build/model/toubal_fe.osdi, with its parameters fitted at each corner by the model bench | `make model`, then the model bench |
| datasheet | doc/datasheet.rst, with tables and plots generated from the benches | `make datasheet`, `make plots` |

## Setting up

On a fresh machine with the tools listed under "Using the checks", two commands prepare everything
that the benches read:

```
make venv            # the Python environment in .venv, from requirements.txt
make layout model    # the mixer core's GDS and the compiled Verilog-A model
```

## Results

Every figure in this table is from one run of every bench at the four corners,
`signoff sim signoff/toubal.toml conv s11 noise stab startup offset ratio replica model ringdown
--corner tt,ss_cold,ss_hot,ff_cold -j 6 --out build/datasheet`, in ngspice 45, which `make datasheet`
also turns into doc/datasheet_rows.rst. `signoff run signoff/toubal.toml` (as `make test` runs it)
gives the same figures. Every block is simulated as its hand-written SPICE schematic with junction
areas and estimated wire loads, except the mixer core, which is drawn (doc/mixer_core_layout.png)
and simulated as its Magic extraction. The IIP3 rows and the model agreement come from the
Verilog-A model, fitted at each corner to that corner's own block runs (doc/model.rst).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| high-gain conversion gain (dB) | at least 20 | 27.10 | 26.96 | 27.63 | 27.37 | conv |
| gain step (dB) | 14 plus or minus 3 | 13.91 | 13.08 | 13.51 | 15.53 | conv |
| supply power, high gain (mW) | at most 20 at tt | 13.59 | 8.43 | 11.06 | 17.82 | conv |
| mixer headroom, high gain (mV) | at least 50 | 283.6 | 246.9 | 291.8 | 279.3 | conv |
| high-gain IIP3, model (dBm) | at least -20 (stretch -15) | -8.16 | -9.13 | -9.16 | -9.42 | model |
| low-gain IIP3, model (dBm) | at least -8 | 1.91 | -0.49 | 1.92 | 2.21 | model |
| model less transistors, high-gain conversion gain (dB) | within 1 | 0.015 | 0.026 | 0.027 | 0.015 | model |
| low-gain compression at -10 dBm (dB) | at most 1 | 0.22 | 0.32 | 0.35 | 0.05 | conv |
| mixer headroom, low gain at -10 dBm (mV) | at least 50 | 183.8 | 124.7 | 155.6 | 210.7 | conv |
| S11 high gain, worst in band (dB) | at most -8 | -10.40 | -9.99 | -10.19 | -11.65 | s11 |
| S11 low gain, worst in band (dB) | at most -8 | -10.39 | -9.81 | -9.99 | -12.03 | s11 |
| LNA gain peak (GHz) | one peak, 2.3 to 2.6 | 2.45 | 2.40 | 2.41 | 2.46 | s11 |
| LNA in-band droop (dB) | at most 2 | 0.03 | 0.11 | 0.09 | 0.03 | s11 |
| LNA noise figure (dB) | at most 5 | 2.44 | 2.45 | 3.14 | 1.73 | noise |
| least mu, 0.1 to 10 GHz | at least 1 | 1.094 | 1.094 | 1.094 | 1.094 | stab |
| ring-down, envelope after 10 ns over peak | at most 0.01 | 2.2e-4 | 1.8e-4 | 1.8e-4 | 3.2e-4 | ringdown |
| vb replica loop, swing back over undershoot | at most 0.2 | 0.044 | 0.047 | 0.076 | 0.040 | ringdown |
| bias settling (us) | at most 5 | 0.94 | 0.91 | 0.96 | 0.94 | startup |
| start-up leftover current (% of iref) | at most 1 | 6e-7 | 9e-9 | 9e-6 | 3e-8 | startup |
| M1 against its replica (%) | within 10 | -4.0 | -2.2 | -2.6 | -3.2 | replica |
| M5 and M6 against their replica (%) | within 10 | 0.7 | 0.1 | -0.2 | 3.9 | replica |
| each quad device against its replica (%) | within 10 | -0.9 | 1.2 | -0.8 | 3.8 | replica |
| balun ratio, peak against formula (%) | within 15 | 0.37 | 0.61 | 0.24 | 0.04 | ratio |

The cascade noise figure (noise bench) is an estimate with the LO switches held still, because ngspice
has no periodic noise analysis: 5.8 dB at tt and 7.4 dB at ss_hot. It rose from the first cut's 3.3 dB
because the LNA now gives 20 dB ahead of the mixer, where it gave 26. The untrimmed IF offset over 50
fixed-seed mismatch samples has a 3-sigma range of -7.1 to 6.5 mV at tt, and -8.2 to 7.7 mV over the
four corners, against the stretch limit of 20 mV. Supply power is a row at tt only.

The transistor two-tone (`make twotone`, doc/twotone.rst, mixer core extracted) gives a high-gain IIP3
of -8.11 dBm at tt and -9.6 to -9.7 dBm at the other three corners, and a low-gain IIP3 of 0.92 dBm at
tt. The model lies 0.05 dB below it in high gain and 0.99 dB above it in low gain at tt, and 0.3 to
0.6 dB above it in high gain at the other corners. `make crossings` runs the benches once at crossings
of supply, temperature and passives that the four corners leave out, and at two bond wires
(doc/crossings.rst). signoff/pending lists every row, cell and planted fault that is not built or
not met yet, with its reason.

The four-phase mixer core alone (signoff/mixer_core.toml) passes DRC in KLayout's and Magic's decks and
LVS in netgen (58 devices in the extraction, 14 of them dummies). Its extraction gives a conversion gain
of 8.95 to 9.07 dB from the secondary's EMF, through the loaded R2 of 190 ohm, to each IF pair over the
four corners, the lesser of I and Q (`signoff run signoff/mixer_core.toml`). The largest difference of
extracted capacitance between the two nets of a differential pair is 0.164 fF, on csp and csn
(capdiff bench).

## Using the checks

You need ngspice 45, Magic, netgen and KLayout (with its Python module in `$PYTHON_EXE` or `python3`),
the SKY130 kit under `PDK_ROOT` (sky130A), Python 3 with venv, GNU make, patch and the project's
sign-off tool `signoff`, which must be on `PATH`. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make test` | the test command: builds the Python environment, sweeps the gm/ID tables, draws the mixer core, compiles the model, runs pytest, prints signoff/pending and runs `signoff run` on every configuration in signoff/ |
| `make layout` | draws the mixer core into build/gds/mixer_core.gds and doc/mixer_core_layout.png |
| `make sim` | runs the conv bench at tt and prints the conversion gain in both ranges |
| `make model` | compiles the Verilog-A model (model/toubal_fe.va) with OpenVAF into build/model/toubal_fe.osdi |
| `make modelcheck` | runs the model's decks with known cards against the model's formulas (doc/model.rst, not part of CI) |
| `make gmid` | sweeps nfet_01v8 and pfet_01v8 into build/gmid/ (gm/ID, ID/W, gm/gds and fT against VGS) |
| `make pytest` | the measurement tests |
| `make twotone` | the transistor two-tone at tt in both ranges and at the other corners in high gain, recorded in doc/twotone.rst (not part of CI) |
| `make crossings` | the benches at the crossings, recorded in doc/crossings.rst (not part of CI) |
| `make plots` | runs the benches at tt and draws the datasheet's plots into doc/plots/ (not part of CI) |
| `make datasheet` | runs every bench at the four corners and writes the datasheet's generated tables (not part of CI) |
| `signoff sim signoff/toubal.toml BENCH --corner C` | one bench at one corner while you work |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Files

| folder | contents |
|---|---|
| cells/ | one leaf block a file, and toubal_rx.spice, the top level that the benches include |
| benches/ | ngspice testbenches: conv, s11, noise, stab, startup, ringdown, replica, ratio, offset and iq_mismatch (the mixer alone over mismatch), twotone, gainsweep (for the plots) and mixer_core (the core alone), and in benches/model/ the model bench's block and model decks |
| model/ | toubal_fe.va, the Verilog-A model of the whole front-end |
| layout/ | mixer_core.py, the gdstk script that draws the mixer core |
| toubal/ | the FFT gain, I/Q and IIP3 measurement (measure.py), the extracted core's pair capacitances (capdiff.py), the model fit (fit.py) and model bench (modelbench.py), the gm/ID sweep (gmid.py), the two-tone, crossing and model check runs, and the datasheet's plots and tables |
| tests/ | pytest, with its inputs in tests/cases/, and the planted faults in tests/faults/ that `signoff run` applies to a copy (one pair of switches on crossed LO phases in the schematic and layout alike, caught on the core's own gain row; loqp and loqn crossed in the core, caught on the signed I/Q phase; inverted gain-range decode, caught on the gain step and on the model's low-gain IIP3; one switch unit's gate on the wrong LO phase in the layout only, caught by LVS) |
| signoff/ | toubal.toml, mixer_core.toml, the locked limits copy and the pending list |
| doc/ | datasheet.rst (the user's datasheet, with generated tables and plots in plots/), design_review.rst (review findings and what answers them), notes.rst (design failures), model.rst (the Verilog-A model and its fit), noise.rst (the cascade noise estimate), twotone.rst and crossings.rst (generated records) and the layout picture |

## Sources

The balun ratio for the largest voltage gain, n1/n2 = sqrt(R1/R2) with the gain 0.5 gm sqrt(R1 R2), is
from "Design and optimization of a 2.4 GHz RF front-end with an on-chip balun" (Xu Hua, Wang Lei, Shi Yin
and Dai Fa Foster, Journal of Semiconductors 32(9), 2011), section 2.2, as is the IIP3 gain of
differential mixer drive (section 2.1). "A Fully Integrated Transformer-Based Front-End Architecture for
Wireless Transceivers" (Bhatti, Roufoogaran and Castaneda, ISSCC paper 5.8) gives the practice of one
on-chip transformer doing balun and gain in a CMOS Bluetooth front-end.
