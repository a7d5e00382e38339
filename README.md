# Toubal

Toubal is a 2.4 GHz direct-conversion receive front-end for a wearable Bluetooth-class radio on SKY130.
It takes the antenna signal at rfin and delivers the baseband as two differential pairs, I and Q. A
single-ended cascode LNA with two gain ranges and a switched bypass path drives the primary of an on-chip
balun, and the balun's differential secondary drives the pseudo-differential transconductors of a
quadrature four-phase mixer.
Each transconductor feeds four switches, one for each LO phase, so exactly one switch of each side conducts
at a time and no current is shared between I and Q. Resistor-capacitor loads carry the IF into the baseband
filter. The balun's turns ratio is set for the largest voltage gain, with the loaded tank resistances R1
and R2 fixed by dampers across each winding.

The IP comes at two top levels. toubal_rx (cells/toubal_rx.spice) is the front-end alone, for a
system that makes its own four 25 % LO phases. toubal (cells/toubal.spice) is the whole receiver IP:
the same front-end with an LO generator, lo_gen, that takes one differential tone at twice the LO,
divides it by two in a master-slave CML divider, and drives the four switch gates through CMOS
drivers on their own supply, vddlo. A duty loop holds each phase at a quarter period, and the
drivers' swing comes from the front-end's reference current, so the switches cross where the
front-end's replica expects them at every corner.

```
                                                 balun                four-phase mixer core (drawn)              mixer_io
 rfin -- Lg -- M1 --+-- M2  (high gain) --+-- pri )||( s1 -- M5 --csp--+-- loip: ifip   loin: ifin --+-- RL || CL x4
             |  Ls  +-- M2d (low gain, dump) |   )||(                   +-- loqp: ifqp   loqn: ifqn   |
             +-- Cc3 -- M3 -- Rdeg, M4 -----+   )||( s2 -- M6 --csn--+-- loip: ifin   loin: ifip   +-- ifip ifin
                                           C1, Rd1  C2, Rd2, ct = vbmix  +-- loqp: ifqn   loqn: ifqp       ifqp ifqn
 gr, byp, en --> bias: constant-gm reference, start-up, enable, range decode --> vb, vb3, vbs, vbmix, vblo, vbp, hg, hgb, bp, ilo

 toubal only:
 lo2p, lo2n --Cin-- 100 ohm -- CML buffer -- latch A (I, Ib) -- CML to CMOS -- 25 % gates -- drivers --> loip loqp loin loqn
 4.80-4.96 GHz                         +-- latch B (Q, Qb) --+     duty loop (all four)    vddlo .. vddlo - Vs
 lo_en, ilo (from the bias cell) --> tails, Vs = iref x poly, enable and park
```

## Pins

| pin | function |
|---|---|
| rfin | RF input, single-ended, DC-blocked inside |
| loip, loqp, loin, loqn | four-phase LO at 2.44 GHz, AC-coupled inside; each phase is high for a quarter period, in the order loip, loqp, loin, loqn (0, 90, 180 and 270 degrees), 0 to 0.8 V EMF from 50 ohm with 60 ps edges |
| ifip, ifin | I output, differential, for a baseband input of 10 kohm differential and 0.5 pF each side |
| ifqp, ifqn | Q output, differential, loaded like I; Q leads I by 90 degrees for an RF above the LO |
| gr | gain range: high for high gain; a weak pull-down gives low gain when the pin floats |
| byp | bypass range, CMOS: high selects the bypass path whatever gr says; a weak pull-down keeps it off when the pin floats |
| en | enable: high is on; a weak pull-down keeps the IP off when the pin floats |
| vdd | 1.62 to 1.98 V, through a bond wire of about 1 nH; the IP holds 21.6 pF of MIM decoupling, half of it damped by series poly resistors |
| vss | ground, returned to the board through its own down-bonds (every bench puts 0.2 nH and 0.05 ohm in series) |

The receiver IP, `toubal rfin lo2p lo2n ifip ifin ifqp ifqn gr byp en lo_en vdd vddlo vss`, has the
front-end's pins except the four LO phases, which lo_gen drives inside, and these:

| pin | function |
|---|---|
| lo2p, lo2n | LO at twice the carrier (4.80 to 4.96 GHz, 4.88 GHz for a 2.44 GHz LO), differential, AC-coupled and terminated inside in 100 ohm differential; 0.3 V peak a side nominal, 0.15 V at the sensitivity limit |
| lo_en | LO generator enable, CMOS: high runs the divider and drivers; low turns the tails off and parks the drivers, so the switch gates rest at vblo; a weak pull-down keeps it low when the pin floats |
| vddlo | LO generator supply, 1.62 to 1.98 V, through its own bond wire of about 1 nH; the IP holds 21.6 pF of MIM on it, half of it damped |

Toubal has no clocked logic. gr, byp and en drive static CMOS gates inside the bias cell, which every bench
simulates as transistors, so the specification's clauses on logic benches, Icarus reset tests, the
OpenROAD flow and logic faults have nothing to apply to.

## Views

| view | source | built by |
|---|---|---|
| SPICE schematic | cells/, one block a file, with cells/toubal_rx.spice (the front-end) and cells/toubal.spice (the receiver IP with lo_gen) as the top levels, which share cells/toubal_rx_blocks.spice | hand-written |
| four-phase mixer core layout | layout/mixer_core.py (gdstk), drawn into build/gds/mixer_core.gds and doc/mixer_core_layout.png | `make layout` |
| LNA core layout | layout/lna_core.py (gdstk), drawn into build/gds/lna_core.gds and doc/lna_core_layout.png, signed off alone by signoff/lna_core.toml | `make layout` |
| extracted cores | the Magic extractions of both GDS files (capacitance only), which every bench simulates in place of the cores' schematics | `signoff run` |
| xschem symbol | xschem/toubal_rx.sym, with the testbench xschem/toubal_rx_tb.sch that pytest netlists in batch mode and simulates at tt (tests/test_symbol.py) | hand-written |
| Verilog-A model | model/toubal_fe.va, compiled into build/model/toubal_fe.osdi, with its parameters fitted at each corner by the model bench | `make model`, then the model bench |
| datasheet | doc/datasheet.rst, with tables and plots generated from the benches | `make datasheet`, `make plots` |

## Setting up

On a fresh machine with the tools listed under "Using the checks", two commands prepare everything
that the benches read:

```
make venv            # the Python environment in .venv, from requirements.txt
make layout model    # both cores' GDS and the compiled Verilog-A model
```

## Results

Every figure in this section comes from CI's own run of commit 421cbed: `.ci/run` in a fresh clone,
whose `make test` ran `signoff run -j 8` on signoff/lna_core.toml, signoff/lo_gen.toml,
signoff/mixer_core.toml and signoff/toubal.toml in ngspice 45. lna_core and mixer_core ended SIGNOFF
PASS. toubal ended SIGNOFF OPEN: every locked row and 99 of its 103 rows were met at every corner, and
the four it missed are the receiver IP's rows that signoff/pending lists. lo_gen ended SIGNOFF OPEN
with 5 of its 18 rows met and its planted fault open, all listed in signoff/pending. The first table is
the front-end, toubal_rx, with the bench's four-phase LO.

Every block is simulated as its hand-written SPICE schematic with junction areas and estimated wire
loads, except the LNA core and the four-phase mixer core, which are drawn (doc/lna_core_layout.png and
doc/mixer_core_layout.png) and simulated as their Magic extractions in every bench. The source column
follows signoff's words: schematic and transistors both mean that whole circuit, and extracted core
marks a row read on the mixer core's own devices. Rows marked model come from the Verilog-A model,
fitted at each corner to that corner's own block runs (doc/model.rst). A gain of I and Q is given as
I / Q, and the locked rows read the lesser of the two.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|
| high-gain conversion gain, I / Q (dB) | at least 20 | 25.86 / 25.84 | 25.43 / 25.41 | 26.28 / 26.26 | 26.34 / 26.32 | transistors |
| low-gain conversion gain, I / Q (dB) |  | 12.98 / 12.96 | 13.35 / 13.34 | 13.12 / 13.11 | 12.84 / 12.82 | transistors |
| gain step (dB) | 14 plus or minus 3 | 12.89 | 12.08 | 13.15 | 13.50 | transistors |
| bypass below low gain, lesser channel (dB) | 14 plus or minus 3 | 13.71 | 14.12 | 13.95 | 13.77 | transistors |
| I/Q gain imbalance, high gain (dB) | at most 0.2 | 0.020 | 0.020 | 0.019 | 0.022 | transistors |
| I/Q phase error, high gain (degrees) | within 2 | -0.012 | -0.003 | -0.015 | -0.023 | transistors |
| LO leakage into the source at rfin (dBm) | at most -60 | -126.8 | -125.0 | -124.7 | -126.1 | transistors |
| supply power, high gain (mW) | at most 20 at tt | 13.86 | 8.57 | 11.46 | 17.95 | transistors |
| supply power, low gain (mW) | at most 20 at tt | 19.87 | 12.23 | 16.14 | 25.85 | transistors |
| supply power, bypass (mW) | at most 8 at tt | 7.18 | 4.60 | 5.91 | 9.61 | transistors |
| headroom of M5 and M6, high gain (mV) | at least 50 | 306.5 / 306.8 | 304.7 / 304.5 | 303.9 / 304.1 | 304.3 / 305.5 | transistors |
| headroom of the ON switches, high gain (mV) | at least 50 | 578.5 to 583.0 | 547.7 to 551.7 | 342.8 to 347.2 | 754.0 to 758.1 | transistors |
| low-gain gain change at -10 dBm, small-signal less large-signal (dB; negative is a rise) | within 1 | -0.19 | -0.17 | -0.12 | -0.34 | transistors |
| bypass gain change at 0 dBm, large-signal less small-signal (dB; negative is a fall) | within 1 | -0.08 | -0.14 | -0.10 | -0.05 | transistors |
| mixer headroom, low gain at -10 dBm (mV) | at least 50 | 198.5 | 183.4 | 194.9 | 209.9 | transistors |
| high-gain IIP3, lesser channel (dBm) | at least -20 (stretch -15) | -6.09 | -6.85 | -7.67 | -6.09 | model |
| low-gain IIP3, lesser channel (dBm) | at least -8 | 4.47 | 1.88 | 6.21 | 3.74 | model |
| bypass IIP3, lesser channel (dBm) | at least 10 | 18.70 | 16.76 | 17.37 | 20.50 | model |
| model less transistors, high-gain conversion gain (dB) | within 1 | -0.028 | -0.023 | -0.021 | -0.022 | model |
| model noise figure less the cascade estimate (dB) | within 1 at tt | 0.33 |  |  |  | model |
| model's own gain step (dB) | 14 plus or minus 3 at tt | 12.87 |  |  |  | model |
| S11 high gain, worst in band (dB) | at most -8 | -12.91 | -12.91 | -13.23 | -13.61 | schematic |
| S11 low gain, worst in band (dB) | at most -8 | -14.14 | -13.47 | -13.98 | -15.15 | schematic |
| S11 bypass, worst in band (dB) | at most -8 | -21.29 | -19.61 | -20.38 | -23.17 | schematic |
| LNA gain peak (GHz) | one peak, 2.3 to 2.6 | 2.43 | 2.39 | 2.39 | 2.43 | schematic |
| LNA in-band droop (dB) | at most 2 | 0.02 | 0.12 | 0.11 | 0.02 | schematic |
| LNA noise figure (dB) | at most 5 | 3.00 | 3.02 | 3.72 | 2.20 | schematic |
| cascade noise estimate, one channel, DSB (dB) | stretch, printed | 5.29 | 5.33 | 6.07 | 3.98 | schematic |
| least mu, 0.1 to 10 GHz | at least 1 | 1.094 | 1.094 | 1.094 | 1.094 | schematic |
| ring-down, envelope after 10 ns over peak | at most 0.01 | 2.1e-04 | 1.7e-04 | 1.8e-04 | 3.1e-04 | schematic |
| vb replica loop, swing back over undershoot | at most 0.2 | 0.042 | 0.045 | 0.075 | 0.036 | schematic |
| bias settling (us) | at most 5 | 0.91 | 1.18 | 0.99 | 0.87 | transistors |
| bias currents 1 us after a range change, from final (%) | at most 2 | 0.07 | 0.58 | 0.59 | 0.01 | transistors |
| M1 against its replica (%) | within 10 | -4.8 | -5.0 | -5.0 | -3.5 | schematic |
| M5 and M6 against their replica, held crossing (%) | within 10 | 0.6 / 0.5 | 2.2 / 2.1 | -0.9 / -1.0 | 4.4 / 4.3 | extracted core |
| each switch against its replica, held crossing (%) | within 10 | -2.0 to -1.4 | 5.9 to 6.5 | -1.5 to -1.0 | 2.8 to 3.8 | extracted core |
| balun ratio, peak against formula (%) | within 15 | 5.86 | 5.02 | 6.28 | 6.84 | schematic |
| largest pair capacitance difference in the core (fF) | at most 1 | 0.164 |  |  |  | extracted core |
| reference current over 30 mismatch samples, every sample (uA) | 12 to 30 | 18.90 to 21.04 | 13.16 to 14.93 | | | transistors |
| I/Q gain imbalance over 50 mismatch samples, 3 sigma (dB) | within 0.3 | -0.024 to 0.058 | | | | transistors |
| I/Q phase error over 50 mismatch samples, 3 sigma (degrees) | within 3 | -0.130 to 0.049 | | | | transistors |
| IF offset over 50 mismatch samples, 3 sigma, worse channel (mV) | stretch, within 20 | -8.66 to 9.06 | | | | transistors |

The receiver IP, toubal, through its LO generator (lo2 at 4.88 GHz, 0.3 V peak a side). Rows marked
pending are missed and listed in signoff/pending. lo_gen is simulated as its schematic.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|
| high-gain conversion gain, lesser of I and Q (dB) | at least 20 | 25.18 | -21.58 (pending) | 24.72 | 25.95 | transistors |
| I/Q gain imbalance (dB) | at most 0.2 | 0.024 | 2.31 (pending) | 0.006 | 0.049 | transistors |
| I/Q phase error (degrees) | within 2 | -0.32 | -0.51 (no converted tone; fails with the pending gain) | -0.17 | 0.14 | transistors |
| supply power in high gain, vdd and vddlo (mW) | at most 20 at tt | 23.58 (pending) | | | | transistors |
| supply power from vddlo (mW) | at most 5 at tt | 10.09 (pending) | | | | transistors |
| LO leakage at the LO, 10 mismatch samples (dBm) | at most -60 | -106.6 to -73.8 | | | | transistors |
| leakage at twice the LO, 10 mismatch samples (dBm) | at most -60 | -109.8 to -74.3 | | | | transistors |
| sigma of high-gain gain and power over those samples | printed | 0.32 dB, 0.50 mW | | | | transistors |

At ss_cold the LO generator's drivers pulse only about every 6.4 ns, so the receiver IP does not
convert there. lo_gen's own rows, at its five corners (signoff/lo_gen.toml), are in
doc/datasheet.rst. In short: the phases come in order at tt, ss_hot, sf and fs, with their centres
within 1.9 ps of a quarter period, but they are 30 to 40 % wide and cross 231 to 276 mV under vlx, and
lo_gen draws 10.08 mW at tt against 5 mW. Over 30 mismatch samples with the mixer at tt the I/Q phase
error stays within -1.15 to 0.92 degrees (3 sigma, met), the gain imbalance reaches -1.15 to 1.72 dB
(pending) and the image rejection runs 22.3 to 70.1 dB.

Supply power is a row at tt only: at most 20 mW in high gain and in low gain, and at most 8 mW in
bypass. The mismatch figures come from the offset bench, which simulates the mixer alone (bias,
mixer_io, the extracted core and the balun driven from the LNA's side) over 50 fixed-seed samples;
each sample reads its IF offset with the LO running and no RF, then its I/Q imbalance once a 2.46 GHz
tone has run 30 ns. The bypass path's compression against input power at tt is drawn in
doc/plots/bypass_compression.png (-0.12 dB at 0 dBm, -0.45 dB at +6 dBm, `make plots`).

The transistor two-tone (`make twotone`, doc/twotone.rst, both cores extracted) settles 250 ns and starts
every LO phase at its mean. It gives a high-gain IIP3 of -5.88 dBm at tt and -6.57, -7.40 and -6.22 dBm
at ss_cold, ss_hot and ff_cold, a low-gain IIP3 of 4.53 dBm and a bypass IIP3 of 18.73 dBm at tt. That record was
made before the reference was resized for matching (doc/notes.rst, "Reference spread over mismatch").
The model of the CI run lies 0.21 dB below it in high gain, 0.06 dB below it in low gain and 0.03 dB
below it in bypass at tt. In high gain it lies 0.28 and 0.27 dB below it at ss_cold and ss_hot and
0.13 dB above it at ff_cold.
`make modes` (doc/modes.rst) records the IF gain through the range changes: the gain settles within
0.5 dB 70 ns after high to low gain and 60 ns after low gain to bypass, but from bypass to high gain it
is still about 1 dB low 600 ns after the edge at tt and ss_cold (doc/notes.rst). `make crossings` runs
the benches once at crossings of supply, temperature and passives that the four corners leave out, at
two bond wires and at a 0.5 nH ground return (doc/crossings.rst, run before the bypass range and the
drawn LNA core). There every row held except the switch replica rows with fast transistors and high
passives (10.2 to 11.3 % against 10 %). vblo's shift was lengthened for that case, and the replica
bench alone now reads those rows at 8.6 to 9.6 % there (doc/notes.rst); the other benches were not
run again at the crossings. signoff/pending lists every row,
cell and planted fault that is not built or not met yet, with its reason.

The LNA core alone (signoff/lna_core.toml) passes DRC in KLayout's and Magic's decks and LVS in netgen,
and its extraction's transconductance reads 31.98 to 54.43 mS over the four corners (row 27.7 to
55.3 mS). The four-phase mixer core alone (signoff/mixer_core.toml) passes the same checks (58 devices
in the extraction, 14 of them dummies). Its conversion gain from the secondary's EMF to each IF pair is
8.95 to 9.07 dB, the lesser of I and Q, and Q sits 89.97 to 89.99 degrees ahead of I. The
largest difference of extracted capacitance between the two nets of a differential pair is 0.164 fF,
on csp and csn (capdiff bench).

CI's CPU time is a benchmark figure that fails no run. The run of commit 421cbed took 193
CPU-minutes and 35 minutes of wall time on 8 cores, one simulation a core, against a budget of 100.
The runs of the bypass range took 169 to 219 CPU-minutes at four simulations at once, and the same
benches moved by up to a quarter between runs. This run added the LO generator's configuration and
the receiver IP's benches, and took the two decode faults off long transients (doc/notes.rst,
"Where CI's time goes with the LO generator").

## Using the checks

You need ngspice 45, xschem, Magic, netgen and KLayout (with its Python module in `$PYTHON_EXE` or `python3`),
the SKY130 kit under `PDK_ROOT` (sky130A), Python 3 with venv, GNU make, patch and the project's
sign-off tool `signoff`, which must be on `PATH`. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make test` | the test command: builds the Python environment, sweeps the gm/ID tables, draws the mixer core and the LNA core, compiles the model, runs pytest, prints signoff/pending and runs `signoff run` on every configuration in signoff/, one simulation a core; `.ci/run` prints its CPU and wall time against a budget of 100 CPU-minutes, a benchmark figure that fails no run |
| `make layout` | draws the mixer core and the LNA core into build/gds/ and their pictures into doc/ |
| `make sim` | runs the conv bench at tt and prints the conversion gain in both ranges |
| `make model` | compiles the Verilog-A model (model/toubal_fe.va) with OpenVAF into build/model/toubal_fe.osdi |
| `make modelcheck` | runs the model's decks with known cards against the model's formulas (doc/model.rst, not part of CI) |
| `make gmid` | sweeps nfet_01v8 and pfet_01v8 into build/gmid/ (gm/ID, ID/W, gm/gds and fT against VGS) |
| `make pytest` | the measurement tests |
| `make twotone` | the transistor two-tone at tt in both ranges and at the other corners in high gain, recorded in doc/twotone.rst (not part of CI) |
| `make modes` | the IF gain against time after each range change under a -40 dBm tone at tt and ss_cold, recorded in doc/modes.rst (not part of CI) |
| `make iip2` | the second-order intercept at rfin in high gain over 10 fixed-seed mismatch samples at tt, recorded in doc/iip2.rst (not part of CI) |
| `make crossings` | the benches at the crossings, recorded in doc/crossings.rst (not part of CI) |
| `make plots` | runs the benches at tt and draws the datasheet's plots into doc/plots/ (not part of CI) |
| `make datasheet` | runs every bench at the four corners, and the mismatch benches with their samples at tt, and writes the datasheet's generated tables (not part of CI); `python -m toubal.datasheet --run FOLDER` writes them from an earlier run |
| `signoff sim signoff/toubal.toml BENCH --corner C` | one bench at one corner while you work |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Files

| folder | contents |
|---|---|
| cells/ | one leaf block a file (lo_gen.spice is the LO generator), toubal_rx.spice and toubal.spice, the two top levels, and toubal_rx_blocks.spice, the front-end's block list that both include |
| benches/ | ngspice testbenches: conv_ip (the receiver IP through lo_gen, power by domain), ip_mismatch (the receiver IP over mismatch, LO leakage), bias_mc (the reference over mismatch), lo_gen, lo_en and lo_iq_mismatch (signoff/lo_gen.toml), lo_div (the divider half of lo_gen alone, plain ngspice, not in CI), conv, bypass, modes, decode (each range's operating point), ifport (the IF outputs' common mode, impedance and bandwidth for the baseband), s11, noise, stab, startup, ringdown, replica, ratio, offset (the mixer alone over mismatch, its IF offset and I/Q imbalance), twotone, modes_tone and iip2 (records outside CI), gainsweep and bypass_sweep (for the plots), mixer_core (the core alone) and lna_core (the LNA core alone), and in benches/model/ the model bench's block and model decks |
| model/ | toubal_fe.va, the Verilog-A model of the whole front-end |
| layout/ | the gdstk scripts that draw the mixer core (mixer_core.py) and the LNA core (lna_core.py), and the layers, sizes, guard ring and picture that both use (devices.py) |
| toubal/ | the FFT gain, I/Q and IIP3 measurement (measure.py), the extracted core's pair capacitances (capdiff.py), the model fit (fit.py) and model bench (modelbench.py), the gm/ID sweep (gmid.py), the two-tone, crossing and model check runs, and the datasheet's plots and tables |
| tests/ | pytest, with its inputs in tests/cases/, and the planted faults in tests/faults/ that `signoff run` applies to a copy (one pair of switches on crossed LO phases in the schematic and layout alike, caught on the core's own gain row; loqp and loqn crossed in the core, caught on the core's own signed I/Q phase; inverted gain-range decode, caught on M3's share of the LNA's current in high gain in the decode bench and on the fitted model's own gain step; bypass decode that ignores byp, caught on M1's current in bypass in the decode bench; the model's noise sources removed, caught on the model's noise figure; the LO divider's slave latch clocked on the master's phase, caught on lo_gen's phase order (signoff/lo_gen.toml); one switch unit's gate on the wrong LO phase in the layout only, caught by LVS; M1's gate tied to its source in the LNA core's layout only, caught by LVS) |
| signoff/ | toubal.toml, lo_gen.toml (the LO generator at five corners, kind models until it is drawn), mixer_core.toml, lna_core.toml, the locked limits copy and the pending list |
| doc/ | datasheet.rst (the user's datasheet, with generated tables and plots in plots/), design_review.rst (review findings and what answers them), notes.rst (design failures), model.rst (the Verilog-A model and its fit), noise.rst (the cascade noise estimate), twotone.rst and crossings.rst (generated records) and the layout pictures |

## Sources

The balun ratio for the largest voltage gain, n1/n2 = sqrt(R1/R2) with the gain 0.5 gm sqrt(R1 R2), is
from "Design and optimization of a 2.4 GHz RF front-end with an on-chip balun" (Xu Hua, Wang Lei, Shi Yin
and Dai Fa Foster, Journal of Semiconductors 32(9), 2011), section 2.2, as is the IIP3 gain of
differential mixer drive (section 2.1). "A Fully Integrated Transformer-Based Front-End Architecture for
Wireless Transceivers" (Bhatti, Roufoogaran and Castaneda, ISSCC paper 5.8) gives the practice of one
on-chip transformer doing balun and gain in a CMOS Bluetooth front-end.
