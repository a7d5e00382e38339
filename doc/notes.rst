Design notes
============

Each entry is a failure seen while the first cut was built, with its cause and fix. Figures come from
`signoff sim signoff/toubal.toml BENCH --corner C` on the schematic unless the entry says otherwise.

Bias pull-downs stalled the slow transient
------------------------------------------

With 20 um long pull-downs on gr and en, the startup transient at the slow corner stopped with a time
step too small. The pull-downs were shortened to L 8, and the startup bench then ran at every
corner.

Reference current low
---------------------

The first reference resistor (res_high_po, w 1, l 15) gave 15.4 uA against the 20 uA design value,
because the end resistance of the kit's poly adds about 420 ohm um. The length was cut to 12.5 um,
which gives 19.85 uA at tt (startup bench).

Primary tuned low
-----------------

C1 at 20 x 20 um put the LNA's gain peak at 2.31 GHz. It was cut to 16 x 16 um, and C2 is now set
together with the balun's L2 (see below).

Gain step too large
-------------------

With M3 at 1.2 mA (W 120) and Rdeg 83 ohm, the conv bench gave a step of 18.6 dB at tt, because the
low-gain branch's Gm was only 7 mS. M3 was widened to W 220 at the same density (2.2 mA) with Rdeg
48 ohm, and M4 to W 110, which gave 14.5 dB at tt but 16.8 dB at ff_cold, close to the 17 dB limit.
Rdeg was then lowered to 39 ohm (two w 10, l 1.1 units), with the vb3 replica's resistor scaled to
match. The step is now 13.8 dB at tt, 13.0 dB at ss_cold, 13.1 dB at ss_hot and 16.1 dB at ff_cold.

Input match moved by M3
-----------------------

The wider M3 loads g through its coupling MIM in both ranges and moved the S11 minimum from 2.445 to
2.37 GHz. Lg was cut from 8 nH to 7.2 nH, which puts the minimum at 2.445 GHz in high gain and
2.43 GHz in low gain (s11 bench, tt).

Conversion record not whole periods
-----------------------------------

The first conv records started 4.2 ps after the 50 ns tstart, because ngspice stores its own time
points, so the record held 489.99 RF periods and the measurement refused it. ``.options interp`` put
the points on the grid, but with it the high-gain transient grew a 5.3 GHz oscillation of volts at the
pin and a negative M1 current, while the same deck without it stayed at the source level. The cause
inside ngspice was not found. The bench now runs from zero without interp and writes the record with
``linearize``, sliced to exactly 50 to 250 ns.

M1 current high at ff_cold
--------------------------

The vb replica was a single 2 um finger, while M1 is 80 fingers of 5 um. The kit's models are binned
by width, so at ff_cold M1 drew 10.6 mA against 4.7 mA at tt. The vb and vb3 replicas are now one
5 um finger each at 50 uA, and M1 draws 4.06 mA at tt, 5.66 mA at ff_cold and 3.47 mA at ss_hot (ratio
bench and scratch operating points).

Balun ratio off its peak
------------------------

The first balun had L1 2 nH and L2 3 nH (n1/n2 0.82) with its mode at 2.477 GHz. The ratio bench showed
the gain peak at 0.60 with C2 retuned, 0.3 dB higher. L2 is now 5.6 nH (n1/n2 0.60). At tt the peak is
at 0.615 against the formula's 0.664 (7.3 %).

LNA peak low at the slow corners
--------------------------------

With the balun mode at 2.44 GHz, the gain from the source to the secondary peaked at 2.37 GHz at tt,
because the input match tilts it, and the ratio bench put the mode at 2.31 GHz at ss_cold, where the MIM
is high. The peak would have left the 2.3 to 2.6 GHz window there. C1 and C2 were cut to 15.5 and
15.8 um squares, which put the mode at 2.50 GHz and the LNA's peak at 2.42 GHz at tt, 2.33 GHz at
ss_cold and ss_hot and 2.48 GHz at ff_cold (s11 bench).

Mixer headroom at ss_hot
------------------------

With RL at 600 ohm the least VDS less VDSAT of M5, M6 and the ON quad device was -8.7 mV at ss_hot,
where RL and the mixer current are both at their highest and vdd is 1.62 V. RL was cut to 430 ohm
(w 8, l 9.3) and CL raised to 9 pF per side to hold the IF pole near 42 MHz. The headroom is now
184 mV at ss_hot and 222 mV at tt, and the conversion gain fell by 2.4 dB to 33.0 dB at tt.

Cascade noise with the quad at rest
-----------------------------------

A DC level on lop and lon stops at the LO coupling MIMs, so in a .noise run both devices of each
quad pair sit at vblo and the IF gets no differential signal. The noise bench holds the quad gates
itself, through noiseless 1 kohm resistors on the inner nets lop_g and lon_g, for the cascade estimate
only.

Noise bench tied to instance names
----------------------------------

The noise bench sums the low-gain branch's own noise from ngspice's per-device contributions, which are
named after the instances. When Rdeg was split into two units, the bench read a vector that no longer
existed and the run failed. It now names both units, so a rename fails the run instead of dropping a
contribution.

LNA peak read through the stability port
----------------------------------------

The first check of the LNA's single peak took |S21| from the stab bench, whose 100 ohm port loads the
secondary. It put the peak at 2.24 GHz, which is not the response the mixer sees. The check moved to the
s11 bench, on the gain from the source to the secondary with the mixer as the only load. There a ripple
about 20 dB down near 1 GHz, from the supply's bond wire and decoupling, counted as a second peak, so
only maxima within 12 dB of the highest count.

Scratch runs without the kit's start-up settings
------------------------------------------------

Plain ngspice runs outside signoff, without ``set ngbehavior=hsa`` in .spiceinit, read the kit's models
differently and gave M1 5.58 mA against 4.72 mA under signoff. Scratch decks now carry the same
.spiceinit as signoff's runs.


Supply ringing after a kick
---------------------------

The ringdown bench kicks rfin, the primary and vdd in turn with 0.5 pC and takes the envelope 10 ns
after each kick over its peak. On the first cut the vdd kick left 0.068 of its peak at tt, and the
primary, which sits on vdd through pc, 0.010, because the 1 nH bond wire and the 21.6 pF of bare MIM
decoupling form a 1.1 GHz tank with a 3.7 ns time constant. Six of the twelve decoupling units now
each have their own 90 ohm poly resistor in series, which damps the tank without losing MIM area. The
worst ratio is now 2.1e-4 at tt, 1.6e-4 at ss_cold and ss_hot and 3.5e-4 at ff_cold (`signoff sim
signoff/toubal.toml ringdown --corner C`, schematic), all on the primary kick. High-gain conversion
gain at tt moved from 33.13 to 32.98 dB (conv bench).

This is also the check behind the conv bench's earlier divergence with ``.options interp`` (see
"Conversion record not whole periods"). The circuit decays from every kick at every corner, so the
5.3 GHz oscillation seen with interp was numerical, not a loop in the circuit.


High-gain IIP3 spent on LNA gain
--------------------------------

With Rd1 at 315 ohm and Rd2 at 443 ohm the LNA gave 26.0 dB from rfin to the secondary (ratio bench,
tt), so the conversion gain was 33.1 dB and the mixer's M5 and M6 set a high-gain IIP3 of -14.6 dBm at
tt (twotone bench, -40 dBm a tone). Rd1 was cut to 130 ohm (w 10, l 2.7) and Rd2 to about 235 ohm
(w 8, l 4.5). The loaded R1 and R2 are now 87 and 190 ohm, and the LNA gives 20.7 dB from rfin to the
secondary at 2.44 GHz (`signoff sim signoff/toubal.toml ratio --corner tt`). The high-gain IIP3 is
now -9.4 dBm at tt, -8.2 dBm at ss_cold, -9.2 dBm at ss_hot and -9.4 dBm at ff_cold (``make
twotone``, recorded in doc/twotone.rst), and the conversion gain is 27.9, 27.9, 28.3 and 28.4 dB
(conv bench). The cascade
noise estimate rose from 3.3 to 5.4 dB at tt and from 4.6 to 7.0 dB at ss_hot (noise bench), because
the mixer's noise is now divided by 5 dB less gain.

Balun ratio after the damper change
-----------------------------------

With the new dampers the ratio bench put the gain peak at n1/n2 0.673 against the cell's 0.598, because
sqrt(R1/R2) moved from 0.66 to 0.67 and the coil's share of R2 changed. L2 was cut from 5.6 to 4.4 nH
(n1/n2 0.674), with C2 widened to hold the secondary's resonance. At tt the peak is now at 0.679
against the formula's 0.678 (0.13 %), and 0.4 to 1.5 % at the other corners.

LNA peak low after the damper change
------------------------------------

With the dampers lowered and C1 and C2 left for the same mode, the LNA's gain peak fell to 2.37 GHz at
tt and 2.30 GHz at ss_hot (s11 bench, scratch copy), because the lower balun Q lets the input match's
tilt pull the response down. C1 was cut to 14.35 um and C2 to 16.6 um, which raise the gate-referred
mode to 2.70 GHz at tt. The LNA now peaks at 2.45 GHz at tt and ff_cold, 2.40 GHz at ss_cold and
2.41 GHz at ss_hot, and the in-band droop is at most 0.11 dB at every corner (s11 bench).

Bond-wire ripple counted as a balun peak
----------------------------------------

At ff_cold the s11 bench counted two LNA peaks. The second was the ripple at 1.05 GHz from the supply's
1 nH bond wire with the 21.6 pF decoupling, which now sits 11 dB under the main peak because the main
peak is 5 dB lower. Peaks are now counted from 1.5 GHz, where a split balun would still show, and
ff_cold gives one peak.

Low-gain compression at -10 dBm
-------------------------------

The conv bench now runs low gain at -10 dBm available. The compression against -40 dBm is 0.98 dB at
tt, 1.01 dB at ss_cold, 0.72 dB at ss_hot and 0.95 dB at ff_cold, so ss_cold misses the 1 dB row.
M1's average current at -10 dBm is 8.2 mA at tt and 10.0 mA at ff_cold against 4.1 and 5.7 mA at
-40 dBm, because its gate still rectifies the match's voltage gain. The least headroom over that record
is 151 mV at tt, 79 mV at ss_cold, 57 mV at ss_hot and 201 mV at ff_cold (conv bench). The fix is a
dump feed and M1 drive sized for the rectified current. Both are in the LNA's low-gain branch, which
was not changed with the dampers, so the row stays missed at ss_cold for now.

The low-gain branch was then reworked (see "Low gain compressed at -10 dBm" below), and with the
lowered dampers the compression is now 0.22 dB at tt, 0.32 dB at ss_cold, 0.35 dB at ss_hot and
0.05 dB at ff_cold (conv bench, extracted mixer core).

Mixer core diffusion drawn in pieces
------------------------------------

The first GDS from layout/mixer_core.py drew each source and drain column as its own diffusion
rectangle, so the poly fingers lay between the pieces and made no channel. `signoff run
signoff/mixer_core.toml` found no nfet in the layout and 2752 poly.4 errors in Magic. Every unit is now
one diffusion island under its fingers. The same run found met1.2 errors where the dummies' via pads,
0.32 um wide at the 0.44 um column pitch, came within 0.12 um of each other. The pads are now 0.26 um
wide and 0.32 um tall, which keeps 0.085 um of met1 beyond the via along the column.

Core bench bias at ff_cold
--------------------------

With the top level's tt bias (vbmix 0.948 V, vblo 1.272 V, 0.62 mA of bleed) at every corner, the
core bench at ff_cold drew 1.66 mA a side through RL and refused to print, because its bias check
allows at most 1.6 mA. The bias in the bench was not the top level's at that corner. Each corner of
signoff/mixer_core.toml now carries the top level's own operating point, taken from a scratch
transient of the whole front-end with the LO running:

.. list-table::
   :header-rows: 1

   * - corner
     - vbmix (V)
     - vblo (V)
     - bleed a side (mA)
   * - tt
     - 0.948
     - 1.272
     - 0.620
   * - ss_cold
     - 0.964
     - 1.203
     - 0.415
   * - ss_hot
     - 0.975
     - 1.304
     - 0.572
   * - ff_cold
     - 0.919
     - 1.232
     - 0.689

The bias check now allows 0.5 to 2 mA a side. The core's conversion gain from the secondary's EMF to
the IF is then 7.13 dB at tt, 7.48 dB at ss_cold, 7.32 dB at ss_hot and 6.87 dB at ff_cold on the
extracted core, against 7.25, 7.65, 7.48 and 6.94 dB on the schematic (`signoff sim
signoff/mixer_core.toml core --corner C`, with and without ``--schematic``).

Once the bias replicas were reworked, the corner parameters were renewed from the replica bench of
signoff/toubal.toml (LO at rest): vbmix 0.937, 0.942, 0.947 and 0.901 V, vblo 1.277, 1.202, 1.325 and
1.200 V and 0.677, 0.466, 0.622 and 0.759 mA of bleed a side at tt, ss_cold, ss_hot and ff_cold. The
extracted core then gives 7.02, 7.05, 7.12 and 6.87 dB (`signoff sim signoff/mixer_core.toml core
--corner tt,ss_cold,ss_hot,ff_cold`).

IF buses of unequal length
--------------------------

In the first common-centroid layout each bus ran only between its own outermost vias. The ifp bus
spans M7a to M7b and the ifn bus only M8a to M8b, so `signoff extract signoff/mixer_core.toml` gave
ifp_c 13.56 fF of wiring against 12.72 fF on ifn_c, and lop_g 5.32 fF against 5.15 fF on lon_g. Both
buses of every pair now span the same length and every column runs to the highest bus, which gives
13.85 and 13.86 fF on the IF nets and 5.54 and 5.70 fF on lop_g and lon_g.

Conv bench on the extracted core
--------------------------------

With the mixer core's layout key in signoff/toubal.toml, `signoff sim signoff/toubal.toml conv
--corner tt` printed no figure. The bench read vds, vdsat and id of xm5a, xm6a and xm7a to xm10a
inside xcore, and the extracted core holds one device a finger with other names, so ngspice rejected
every headroom expression. The conv and replica benches now read the core through monitor fingers of
their own: one 5 um finger for each of M5, M6 and M7 to M10, whose terminals are buffered copies of
the core's nodes, so each sits at exactly the bias of that device's fingers and loads nothing. The
replica bench also checks the monitors' M5 and M6 currents against what the IF loads and bleeds
deliver, and prints nothing if they differ by 1 % or more.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - schematic core (`signoff sim signoff/toubal.toml conv --corner tt --schematic`)
     - extracted core (`signoff sim signoff/toubal.toml conv --corner tt`)
   * - high-gain conversion gain (dB)
     - 27.23
     - 27.10
   * - gain step (dB)
     - 13.91
     - 13.91
   * - mixer headroom, high gain (mV)
     - 270.7
     - 283.6
   * - mixer headroom, low gain at -10 dBm (mV)
     - 177.3
     - 183.8
   * - supply power, high gain (mW)
     - 13.60
     - 13.59


Bias replicas did not track
---------------------------

The first replicas were diodes. The vb replica sat at a VDS of 0.76 V against M1's 0.89 V at tt, and
the vbmix replica was one 1 um finger against M5's 5 um fingers. The replica bench (LO at rest) gave
M1 at +5.7 % of its replica times the design ratio at tt and +31.8 % at ff_cold, M5 at +19.5 % and the
quad at +47.5 % at ss_cold. Each replica now uses its device's 5 um finger. The vb replica sits under a
cascode with its gate at vdd, so its drain follows d1, and its diode connection goes through an lvt
follower. The vbmix replica sits under a cascode with its gate at vblo, so its drain follows csp. The
vbp replica is one bleed finger. The errors are now as below (`signoff sim signoff/toubal.toml replica
--corner C`, and `--corner ff_cold --at temp=85 --at vdd=1.62` for the last column, schematic).
M6 equals M5, and every quad device equals M7, because the LO is at rest.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff, 85 C, 1.62 V
   * - M1 against the vb replica (%)
     - -4.0
     - -2.2
     - -2.6
     - -3.2
     - -6.1
   * - M5 against the vbmix replica (%)
     - 0.7
     - 1.6
     - 1.0
     - 2.8
     - -0.2
   * - M7 against the vblo replica (%)
     - -0.9
     - 4.0
     - 1.4
     - 1.7
     - 3.3
   * - supply power, LO at rest (mW)
     - 13.0
     - 8.1
     - 10.8
     - 16.3
     - 15.7

Two things in the kit's models cost time here:

- The corner shift of nfet_01v8 scales with one over the finger count. At equal bias a one-finger device
  missed an 80-finger one by +5.3 % at ss_cold and -3.3 % at ff_cold, two fingers by half that. The vb
  replica has two fingers for this reason.
- A 2.5 um finger falls in another width bin and carried 52 % less than half of a 5 um finger at
  ff_cold, so no replica or cascode uses a finger narrower than 5 um.

The vblo mirror, a copy of the reference PMOS, had 0.56 mV of VSD over VDSAT at ff, 85 C and 1.62 V.
It is now fed from a wide, low-density PMOS pair and keeps 147 mV there (a scratch copy of the
replica bench that also prints the mirror's VSD and VDSAT, run at that point, schematic).

Low gain compressed at -10 dBm
------------------------------

With one tone at -10 dBm available in low gain, a scratch copy of the conv bench gave 1.69 dB of
compression at tt. A Fourier split of the chain showed three parts. M1 rectified to 7.9 mA and the
125 ohm dump feed fell to 0.61 V, so M1 left saturation and the pin voltage rose by 0.57 dB. M3, at
2.2 mA with gm3 Rdeg of 1.2, lost 0.5 dB from its gate to the secondary. The mixer lost 0.85 dB.

The dump feed is now 64 ohm with 7.2 pF, which keeps the dump node above 1.16 V at tt. M3 runs at
20 uA/um (4.4 mA by design) over a 73 ohm Rdeg, so its branch is linear to within 0.1 dB, and the
lower low-gain gain relieves the mixer. The mixer's own compression cannot be changed from the LNA
side except through the gain step.

On the way, a 69 ohm Rdeg left the quad 45.9 mV of headroom at ss_hot. An lvt diode in place of the
vblo replica's source resistor, meant to give csp a negative temperature coefficient, put csp at
0.66 V and the quad at -108 mV. The resistor stayed, and Rdeg went to 73 ohm.

The figures below are from the scratch conv copy at each corner, run through `signoff sim`, on the
schematic. Compression is the low-gain conversion gain at -40 dBm less that at -10 dBm, and headroom
is the least VDS less VDSAT of M5, M6 and the ON quad device over the -10 dBm record.

.. list-table::
   :header-rows: 1

   * - corner
     - gain at -40 dBm (dB)
     - gain at -10 dBm (dB)
     - compression (dB)
     - headroom (mV)
   * - tt
     - 17.79
     - 17.18
     - 0.60
     - 124
   * - ss_cold
     - 17.94
     - 17.10
     - 0.85
     - 66
   * - ss_hot
     - 18.02
     - 17.21
     - 0.81
     - 61
   * - ff_cold
     - 16.18
     - 15.92
     - 0.27
     - 170

Gain step high at ff_cold
-------------------------

Because M3 is heavily degenerated, low gain follows Rdeg while high gain follows M1's gm, and the
step spreads over the corners. With the first balun it was 14.9 dB at tt, 14.0 dB at ss_cold, 14.5 dB
at ss_hot and 16.9 dB at ff_cold (`signoff sim signoff/toubal.toml conv --corner C`, schematic).
Once the balun dampers brought the LNA to 20.7 dB, the same 73 ohm gave 17.16 dB at ff_cold, past
the specification's 17 dB. Three values of Rdeg were recorded (the vb3 replica's resistor is 44 times
Rdeg in each):

.. list-table::
   :header-rows: 1

   * - Rdeg (ohm), balun
     - step over the four corners (dB)
     - least headroom, low gain at -10 dBm (mV)
   * - 69, first balun
     - 16.5 at ff_cold
     - 45.9 at ss_hot
   * - 73, first balun
     - 14.0 to 16.9
     - 61.3 at ss_hot
   * - 73, dampers lowered
     - 14.5 to 17.16
     - 142.7 at ss_cold
   * - 63, dampers lowered
     - 13.7 to 16.3
     - 133.2 at ss_cold
   * - 56, dampers lowered
     - 13.1 to 15.5
     - 124.7 at ss_cold

56 ohm is kept. The step is 13.9 dB at tt, and the low-gain compression at -10 dBm is at most
0.35 dB (ss_hot). The lower LNA gain relieved the mixer enough that the headroom no longer sets
Rdeg. Figures after the first balun are from `signoff sim signoff/toubal.toml conv --corner
tt,ss_cold,ss_hot,ff_cold`, with the extracted mixer core.

Noise figure without the low-gain branch
----------------------------------------

With every device of the low-gain branch deleted (Cc3, the vb3 feed, M3, Rdeg, M4 and the M4 gate
filter), a scratch copy of the noise bench gives an LNA noise figure of 2.17 dB at tt. The committed
circuit gives 2.44 dB (`signoff sim signoff/toubal.toml noise --corner tt --schematic`, nf_db), so the
branch costs 0.27 dB, of which its own noise is 0.06 dB (nf_db_no_lg 2.38 dB) and the rest is its load
on g. Both figures are from the schematic, on the final circuit with the 56 ohm Rdeg and the lowered
balun dampers.

Replica loop judged at a fixed time
-----------------------------------

The vb replica's diode connection runs through a follower, so it is a local feedback loop with yb as
its dominant node. The ringdown bench kicks yb with 0.5 pC. The first figure was vb's envelope 30 to
32 ns after the kick over its peak, which gave 0.003 at tt but 0.031 at ss_cold_hv and 0.036 at
ff_cold_high_rc (`signoff sim build/crossings/toubal.toml ringdown --corner C`, a generated copy with
the crossings as corners). The waveforms showed the same shape at every case, only 35 % slower with
high capacitance, so the fixed window caught the loop's second extremum rather than any loss of
damping. The bench now prints vb's swing back after its main undershoot over that undershoot, which a
second-order loop with a phase margin near 45 degrees puts at about 0.2. It is 0.044 at tt, 0.047 at
ss_cold, 0.076 at ss_hot and 0.040 at ff_cold, and 0.041 to 0.056 at the four crossings (schematic,
mixer core extracted).

Model record not whole periods
------------------------------

The model bench's single-tone records were first written as 100 ns after 50 ns of settling, and
``toubal.measure.gain_db`` refused them ("100 ns holds 245.500000 periods of 2455 MHz, not a whole
number", on fe_tone.sp and on chain.txt of benches/model/chain_tone.sp at tt). The records are now
200 ns, which hold 491 periods of 2.455 GHz and two of 10 MHz. Every record that is measured at both
2.455 GHz and 10 MHz must be a multiple of 200 ns long, so fe_tone.sp and chain_tone.sp write
200 ns. The two-tone records of 400 ns are not affected.

Model gain low at 5 ps steps
----------------------------

With the transient's largest step at 5 ps, fe_tone.sp gave a conversion gain of 33.776 dB against the
33.798 dB of the model's own formula (A 10, a3 -2, g_mix 20 mS, b3 -0.8, v_sw 0.1 V, rl 430 ohm, cl
9 pF). At 2 ps it gave 33.794 dB and at 0.5 ps 33.797 dB. The error comes from the mixer's product
of the RF with the LO edges, which the coarser steps sample too sparsely. Both model decks now hold
their steps to 2 ps, which costs about 0.6 s a run. The figures are from the model, in scratch runs
of fe_tone.sp with the tt header.

Model IIP3 from single-tone compression
---------------------------------------

The model's IIP3 must follow the transistor two-tone (``make twotone``: -8.11 dBm in high gain and
0.92 dBm in low gain at tt). Three fits were run, each by ``signoff sim signoff/toubal.toml model``
(model against the schematic with the mixer core extracted):

1. a3 and b3 fitted as A (1 + 0.75 a3 X^2 + c X^4) to single-tone gains at four LNA drives and three
   mixer drives. The model gave -7.73 dBm in high gain and 8.13 dBm in low gain at tt, and -8.55,
   -8.68 and -7.82 dBm in high gain at ss_cold, ss_hot and ff_cold against -9.72, -9.63 and -9.74 on
   transistors. The high-gain LNA's a3 came out between -32.9 and +30.8 over the corners, because it
   compresses by under 0.03 dB where a cubic still holds. In low gain the LNA compresses by only
   0.05 dB at 98 mV on rfin, which implies a cubic term under 1 where its two-tone IM3 gives 18.4.
   That points to intermodulation through the 2.5 MHz beat, whose product a single tone puts at DC.
   The mechanism was not traced further.
2. a3 and b3 taken from two-tone block runs (LNA at -30 dBm a tone in high gain and -20 dBm in low
   gain, mixer at 40 mV a tone on the secondary), each as the magnitude of IM3 against its fundamental
   with the sign of its real part. At tt the model gave -8.31 dBm in high gain and 3.18 dBm in low
   gain. The LNA's IM3 lies at -85 degrees (high gain) and 76 degrees (low gain) to its fundamental,
   so the sign of the real part is a poor guide, and in low gain it set the LNA's term against the
   mixer's.
3. The same runs, with a3 set so that the model's real cascade a3 + b3 A^2 has the magnitude of the
   blocks' complex sum. At tt the model gives -8.16 dBm in high gain and 1.91 dBm in low gain, 0.05
   and 1.0 dB above transistors. This is the fit in use.

One-sided capacitance on csp in the four-phase core
---------------------------------------------------

The first drawing of the four-phase core gave csp 1.35 fF more than csn in the extraction. csp faced
M6's vss columns while csn faced its own, and the dummy columns stopped at the lowest vss bus. A dummy
was placed between M6a and M6b, M6's column order was flipped and every column now runs to the same top
bus. The difference fell to 0.16 fF (capdiff bench on the extracted core).

Switches read against their replica at rest
-------------------------------------------

With the four LO phases at rest, every switch read 14.5 % below the vblo replica at tt. At rest the
gates sit 0.19 V below the phase crossing, so csp drops, M5 loses 6.7 % of its current through its short
channel, and the switch current (M5's less the bleed) magnifies that loss. The replica bench now holds
two crossings with 0.2 V steps on the LO sources and reads each switch there, where the replica applies.

vblo shift a little large
-------------------------

The 9.9 kohm shift resistor put the switch gates' crossing 12 mV below the replica's gate at tt. It was
cut to 9.3 kohm, which brings the crossing within 0.1 mV of the replica (replica bench, cross_gap_mv, core
extracted). The shift current follows iref, which is 30 % low at ss_cold, so there the crossing sits
43 mV above the replica and the ON switch loses that much headroom. Every row still holds there.

Replica monitors on the schematic core
--------------------------------------

The replica bench's check of its monitor fingers against the IF loads failed by about 1.2 % at ss_hot and
ff_cold with `--schematic`, because the schematic's 15 um M5 unit falls in another model bin than the
5 um monitor finger. The extraction has one device a finger, so the bench is run on the extracted core.

LO start-up drifts the switch bias
----------------------------------

When the LO starts from rest, the four coupling MIMs charge to the pulses' 0.2 V mean through vblo's
9.3 kohm, and vblo settles with a time constant of about 70 ns. A record from 50 to 150 ns then saw the
switch bias drift by tens of millivolts. Each LO source in the decks starts at its mean with a series
step from 0.2 V to 0 at 1 ps, so the couplings begin charged as after a long run of the LO.

Input match lost to the ground bond
-----------------------------------

With vss returned through 0.2 nH and 0.05 ohm, the input's real part fell to about 25 ohm and high-gain
S11 rose to -8.5 dB at tt. A sweep of Ls from 0.05 to 0.7 nH and Lg from 6.8 to 8.0 nH put the best
match at Ls 0.5 nH with Lg unchanged at 7.2 nH. S11 is now -12.40 dB in high gain at tt and -11.96 dB
worst (ss_cold). The larger Ls costs about 2 dB of conversion gain, 27.41 dB at tt (conv, core
extracted).

Ratio sweep without a drive at the primary
------------------------------------------

The ratio bench's design-point check failed on the four-phase core, because the core is symmetric
between its csp and csn halves and no LO drive reaches the primary, which the sweep had relied on. The
bench now drives a small AC current across the secondary.

Two-tone IIP3 read 9 dB low
---------------------------

The first four-phase two-tone read a high-gain IIP3 of -17.0 dBm at tt with 50 ns of settling. The
gain was still settling (the I/Q envelope fell about 1.5 % over the record), which puts sidebands on
each tone that land in the IM3 bins, and a fitted drift could not remove them. With 250 ns of
settling it read -8.48 dBm, and with the LO phases also started at their mean (see "LO start-up drifts
the switch bias") -7.34 dBm. The mixer's block two-tone in the model bench showed the same, with IM3 9
to 14 dB high after 50 ns.

Drift fit ill-conditioned
-------------------------

A polynomial drift fitted together with the tones gave errors of several dB on the IM3 products. The
model bench's fit now estimates the ramp's leakage on the bins free of tones and subtracts it.

Model decks with the ground bond
--------------------------------

Putting the vss bond into the model's own decks moved the model's gain 0.12 dB (high gain) and 0.30 dB
(low gain) off its formula, because the fitted input network and gains already hold the bond. The
model's vss now goes to the bench ground, and ``make modelcheck`` passes its 15 checks.

One-point .noise runs
---------------------

A .noise run at a single frequency leaves fewer plots than a sweep, so the noise deck's fixed plot names
pointed at the wrong runs. The deck now takes each plot's name right after its run.

Mismatch sample outside the bias window at ss_cold
--------------------------------------------------

A datasheet run that drew the mismatch samples at every corner (``signoff sim ... --corner
tt,ss_cold,ss_hot,ff_cold``) left sample 14 at ss_cold without figures in both the offset and the
iq_mismatch benches. Its reference current was 11.64 uA, under the benches' 12 to 30 uA window, which
refuses a wrong bias state. The nominal ss_cold current is 14.0 uA and mismatch moves it by about
1.3 uA (one sigma). The mismatch rows are taken at tt, where the 80 samples lie between 17.0 and
22.5 uA, so ``make datasheet`` now runs the two mismatch benches at their own corner. The window was
left as it is.

Switches off their replica at a crossing
----------------------------------------

``make crossings`` on the four-phase circuit found every switch 10.2 to 11.3 % above the vblo replica
with fast transistors, high passives, 1.98 V and -20 C (ff_cold_high_rc), against the replica rows'
10 %. The vblo shift is a current that follows iref through a poly resistor, and the constant-gm iref
falls with high resistors and fast transistors, so the shift shrinks and the switch gates cross 35 mV
above the replica there (43 mV at ss_cold, where the rows still hold). The LO's amplitude does not
follow either, so a shift that tracks it needs a reference that neither process nor resistors move.
The case is listed in signoff/pending and not mended yet. Every other row holds at every crossing,
and the 0.5 nH ground return gives S11 of -10.56 dB in high gain and -13.55 dB in low gain at tt.

CI over its CPU time
--------------------

The first whole CI run of the four-phase circuit (``.ci/run`` in a fresh clone) passed both sign-offs
but took 129 CPU-minutes against its 100. The model bench cost about 460 s a corner, most of it the
mixer's 650 ns two-tone, and the fault on the inverted gain-range decode reran it at all four corners
only to catch the low-gain IIP3 at two of them by 0.2 to 0.4 dB. Three changes followed. The mixer's
block two-tone settles 100 ns, which the LO's start at its mean allows (cubic within 1 % of the 250 ns
record at tt). The model's fault is aimed at a new row on the fitted model's own gain step at tt
(model_gain_step), which the fault turns from +13.9 to -13.9 dB. The I/Q mismatch bench takes a 20 MHz
IF and a 50 ns record. signoff also runs at most four simulations at once, because with eight the
same model bench took about a quarter more CPU time.

A second transient inherited the first one's state
--------------------------------------------------

Once M3's source was switched, conv's low-gain case, which ran after the high-gain transient in the same
ngspice session, drew 22.76 mW, with M1 near 5.6 mA, against 20.0 mW and 3.78 mA when the same
low-gain transient ran alone. Both transients started from the right operating point, so the first run
left state behind that the second one integrated from (the circuit's slow nodes drifted back over
hundreds of ns). conv and gainsweep now reload the circuit with ``reset`` before each later transient,
and the low-gain case then matches its own operating point.

M3 kept its channel with its source switch open
-----------------------------------------------

With vb3 held in every range and M3's source switch open in high gain, M3's source drifted to 57 mV,
so its gate at 1.01 V still had a full channel loading g through Cc3. A 1 um nfet with its gate on the
high-gain cascode's filtered drive lifts M3's drain in high gain, and M3's source then follows to about
0.86 V with no channel. The high-gain LNA gain rose 0.15 dB (scratch .ac at tt, rfin to the secondary).

M1 came back slowly after the bypass
------------------------------------

The first modes bench read M1 24 % under its operating point 1 us after the change from bypass to high
gain. In bypass g is held at vss, and the bypass path's 5 pF DC block hung from lga, which follows g's
bias, so every change back recharged it through M1's 20 kohm bias resistor (a time constant near
250 ns, with a longer tail). Moving the shunt behind a DC block of its own was not enough (23 %). The
bypass path now taps rfin, which sits at 0 V in every range, through its own DC block, and the error is
0.08 % (row mode_change_settling). High-gain S11 at tt went from -13.3 to -11.7 dB (scratch .ac).

xschem stopped on the testbench
-------------------------------

Two faults of the first xschem testbench. xschem exits 10 in batch mode when a symbol pin marked as an
input has no driver in the schematic, and the stimulus lives in a code block, so every pin of the
toubal_rx symbol is inout. A code block's value ends at the first double quote, so its ngspice
``echo`` lines carry no quotes. In the same test, a scratch ngspice run needs ``set ngbehavior=hsa`` in
a .spiceinit beside the netlist: set inside ``.control`` it comes after the kit is read, and the kit's
parameters are then undefined.

The stab bench read M1's current after its sweep
------------------------------------------------

Once M1's current was read as the degeneration coil's current, the stab bench printed -0.083 mA and
no mu at tt, because an inductor's current queried after an S-parameter sweep is not its operating
point. The bench now solves an operating point of its own in each range and reads the currents there
before it sweeps.

The LNA core's tap strip crossed M1
-----------------------------------

When M1 was redrawn as 40 fingers of 10 um, the tap strip between the LNA core's rows stayed where the
5 um row had put it, inside M1. DRC flagged licon and implant overlaps and LVS shorted g1 and s to vss
through the strip. The upper row and the strip are now placed from M1's finger width, and g1 runs on
met1 from the gate hold to M1's side bar, since the narrower M1 no longer reaches under the hold.

The bypass input lies outside the model's input network
-------------------------------------------------------

In bypass the input is the attenuator (46 + 14j ohm at tt against 32.5 + 2.2j ohm in high gain), so
the pin takes a share of the source voltage 2 dB off the model's single input network. The bypass gain
and cubic term are referred to that network by the ratio of the two transfers and its square, which
keeps the gain from the source and the IIP3 in available power (doc/model.rst).

The range-change record ran out of time
---------------------------------------

``make modes`` simulates 2.4 us of the whole chain. With both cores extracted it ran past signoff's
default 30 minutes a run at tt and at ss_cold, and doc/modes.rst records every edge as failed. The
generated bench now allows 120 minutes. The run before the LNA core was extracted (LNA as schematic,
same commit otherwise) gave, at tt, a settled gain within 0.5 dB 70 ns after high to low gain (a
1.0 dB hole) and 60 ns after low gain to bypass, and from bypass to high gain a hole of 66 dB that was
still closing 600 ns later, because M1's gate returns from vss through its 20 kohm bias resistor.

With 120 minutes a run, ``make modes`` finished at tt and ss_cold with both cores extracted
(doc/modes.rst). High to low gain settles within 0.5 dB in 70 ns and low gain to bypass in 60 ns at
both corners. From bypass to high gain the gain falls 38 dB at tt and 36 dB at ss_cold and is still
about 1 dB under conv's high-gain figure 600 ns after the edge, so it never settles within the record.
The cause is the same slow return of M1's gate, and no fix has been tried yet. The bias currents
themselves settle within 2 % in 1 us (row mode_change_settling).

The ratio bench refused a negative cascode output conductance
-------------------------------------------------------------

CI's run of the bypass range failed ratio_peak_inside and ratio_against_formula at ss_hot, with no
figure printed. The bench's design-point check required a positive real part of the cascode's output
admittance, and with the LNA core extracted it is -57 uS at ss_hot (a -17.5 kohm shunt on an R1 of
100 ohm). The check now fails the point only when that conductance cancels more than a tenth of R1's.
``signoff sim signoff/toubal.toml ratio --corner ss_hot`` then gave a gain peak at n1/n2 = 0.641 against
0.684 from the formula (6.2 %, schematic with both cores extracted).

CI's CPU time rose to 219 minutes with the LNA core extracted
------------------------------------------------------------

The same CI run took 219 CPU-minutes (69 minutes on 8 cores), against 88 measured on the quadrature
mixer before the bypass range. A whole-chain transient now holds 92 transistors in the LNA core's
extraction, 58 in the mixer core's and 82 in the bias, and 20 ns of the conv bench at tt took 18.8 s,
two thirds of it in device evaluation. In an earlier fresh-clone run the model bench took about 24
minutes a corner with four corners at once, the most of any bench, because its transistor block runs
read two-tones over 400 ns.

Its block runs now space the tones 5 MHz apart (2.455 and 2.46 GHz) and read 200 ns. The first cut
kept the mixer's LO at 2.445 GHz, which put the lower IM3 product at 5 MHz on the tones' beat, and the
fit took it without a word. The mixer's LO is now 2.44 GHz (IM3 at 10 and 25 MHz), and the fit refuses
a plan whose IM3 meets DC, a fundamental or a second-order product. Every deck also uses the KLU solver
(``options = "reltol=1e-4 klu"`` in signoff/toubal.toml), which ran the same 20 ns in 16.3 s with the
same IF voltage to six digits. With the mixer's gain now read at 15 MHz, the first model run still
turned it into g_mix through the IF load at 10 MHz, so the model stood 0.31 dB under the transistors
(model_agreement) at tt. ``mixer_transconductance`` now takes the IF at which its gain was read. ``signoff sim signoff/toubal.toml model --corner tt`` then
took 11.5 CPU-minutes beside five other simulations, with the model 0.028 dB under the transistors
(model_agreement) and a high-gain IIP3 of -6.02 dBm (the same as from the 400 ns records, model).

CI's run of that commit (db02aa1, ``.ci/run`` in a fresh clone) took 169 CPU-minutes and 52 minutes on
8 cores, still over the budget of 100. From the run folders' file times, the model bench took about 49
CPU-minutes over its four corners, conv 26, the 51 offset runs 19, the 31 iq_mismatch runs 16, the
bypass bench 12 and every other bench under 5, with the planted faults about 11 minutes of wall time on
top. A make twotone run shared the machine for the first 10 minutes. A second fresh-clone run of a
later commit, with no bench changed and nothing else running, took 200 CPU-minutes (62 minutes), every
bench about 15 % slower, and a third took 215 CPU-minutes (65 minutes). The levers left are one mismatch
run for the offset and the I/Q imbalance, a cheaper bias cell in whole-chain runs, and fewer
transient cases a corner.

The IM3 plot stopped at the bypass range
-----------------------------------------

Once ``make twotone`` recorded the bypass range, ``make plots`` stopped with a KeyError, because its
IM3 plot held places for the high and low gain ranges only. The plot now draws all three ranges, each
with the model's lines and the transistor points.

Reference spread over mismatch
------------------------------

Over 30 fixed-seed mismatch samples at tt (bias_mc bench, operating point of the whole front-end),
the beta multiplier's 4 um by 1 um devices gave iref from 18.12 to 22.10 uA (sigma 0.99 uA) and M1
3.14 to 4.29 mA. Scaling the NMOS pair alone to 16 by 4 left the sigma at 0.95 uA, and scaling the
PMOS pair alone cut it to 0.66 uA, so most of the spread was in the PMOS mirror. A wider reference
resistor (w 4) changed nothing. Every device of the multiplier and every mirror of pg and nref is now
L 2 at twice its old width, with the reference resistor cut from 12.5 to 11.86 um to hold iref at
19.85 uA. The run then gave 18.90 to 21.04 uA (sigma 0.53 uA) at tt and 13.16 to 14.93 uA at ss_cold,
inside the 12 to 30 uA window at every sample (row iref_mismatch). With the resistor at 11.8 um,
iref was 20.0 uA and the conv bench's low-gain power read 20.005 mW at tt against the 20 mW row
(low_gain_power), so the resistor was lengthened to bring iref back to its earlier 19.85 uA.

The first cut of that change moved the switch replica rows from 0.9 to 4.0 % at tt and from 7.9 to
12.0 % at ss_cold (replica bench). At L 2 the vbmix mirror (xmfmx) sat 2.6 % nearer its width ratio
than at L 1, so M5 and the switches carried more current than their replicas. Its width is cut from
200 to 195 um, and the switch rows then read -0.3 % at tt, 7.4 % at ss_cold, 0.1 % at ss_hot and 5.7 %
at ff_cold.

Switch crossing above the replica at fast, cold, high RC
--------------------------------------------------------

At the crossing of fast transistors, 1.98 V, -20 C and high passives (ff_cold_high_rc in toubal/crossings.py),
the replica bench read the switch rows at 10.4 to 11.4 % against the 10 % limit, with the gates
crossing 38 mV above vlx. vblo's shift is iref times poly, which shrinks with high passives and cold
(148 mV there against 185 mV at tt), while the bench's LO swing does not.

The first attempt lengthened the shift resistor from 26.8 to 28.2 um, 5 % more shift. With iref at
20.0 uA the replica bench then read the switch rows at 8.9 to 9.9 % at that crossing, but once iref was
brought back to 19.85 uA (see "Reference spread over mismatch") the same resistor read 10.06 and
10.11 % on two switches there, missed again. The second attempt is 28.7 um (0.196 V of shift at tt).
The replica bench reads the switch rows at 8.6 to 9.6 % at that crossing (gates 29 mV over vlx) and
at -2.0 to 6.5 % over the four corners (gates 12 mV under vlx at tt), with every other replica row
met (``signoff sim build/crossings/toubal.toml replica --corner ff_cold_high_rc`` on the configuration
that toubal/crossings.py writes, and ``signoff sim signoff/toubal.toml replica --corner
tt,ss_cold,ss_hot,ff_cold``, schematic with both cores extracted). doc/crossings.rst was not regenerated after it.

M1's bypass current read as a missing unit prefix
-------------------------------------------------

The first decode bench printed M1's current in bypass as 1.4e-4 uA at ss_hot, and signoff left row
decode_m1_bypass unmeasured, because a figure that far under its 40 uA limit looked as if it lacked
its prefix. The current really is that small with M1 off, so the bench now gives
``as_printed = ["m3_share_hg_pct", "m1_bypass_ua"]``, and the row was met at all four corners
(``signoff sim signoff/toubal.toml decode --corner C``).

The model's noise deck refused the KLU solver
---------------------------------------------

The first run of benches/model/fe_noise.sp stopped each .noise with "Noise simulation is not (yet)
supported with 'option KLU'", which the header sets for every deck, and ngspice still exited with 0.
The deck now sets ``.options sparse`` as benches/noise.sp does, and the model bench refuses a log
that lacks any of the deck's densities. At tt it then read s_lna 7.926e-19 V^2/Hz against
7.923e-19 from the card's en_hg, and the IF pair's own density to seven digits of the card's
in_if and the baseband resistor (``signoff sim signoff/toubal.toml model --corner tt``).

I/Q phase off after the RF tone was switched on
-----------------------------------------------

The first cut of the merged offset bench switched its 2.46 GHz tone on at 60 ns, after the offset
window, and read the I/Q record from 80 to 130 ns. At tt its phase error was -0.061 degrees against
-0.035 from the old iq_mismatch bench, whose tone ran from the start, and every sample read about
0.025 degrees low. Records of one run from 80, 90 and 100 ns gave -0.068, -0.042 and -0.044 degrees,
so 20 ns after the tone starts the record is not yet settled. It now starts at 90 ns, and the
nominal run and two samples came within 0.0003 dB and 0.002 degrees of the old bench's
(``signoff sim signoff/toubal.toml offset --corner tt --samples 2 -j 1``).

A run of the merged bench took 44.9 CPU-seconds at tt, against 18.3 for an offset run and 27.2 for an
iq_mismatch run. Every sample now carries the I/Q record, so 51 runs take about 38 CPU-minutes where
the old 51 offset and 31 iq_mismatch runs took about 30.

Two-tone drift fit biased by a higher-degree polynomial
-------------------------------------------------------

The two-tone drift fit of toubal/measure.py was first extended to every product up to fifth order
beside a Legendre polynomial of degree 5. On the settled record of known IM3 in tests/cases/ (IIP3
-10 dBm) it read -10.051 dBm, because the polynomial and the lowest bins grow so alike that the
cubic spline's small error is amplified, while at degree 3 an exponential drift of 30 ns still moved
IIP3 by 2 dB. The drift is now a straight line and one exponential whose time constant is searched.
On records with third harmonics 9.5 dB under IM3, every fifth-order product and a 150 ns or 30 ns
settling drift it reads within 0.002 dB, where the fit before this change missed by 0.07 to 2 dB
(``make pytest``).

The model bench's top level came out empty
------------------------------------------

The model bench stopped in its first LNA deck with ".nodeset syntax error" on xdut.xbias.nref
(``signoff sim signoff/toubal.toml model --corner tt``). toubal/modelbench.py dropped every
``.include`` of cells/toubal_rx.spice, since the netlist already holds the cells, and once the blocks
moved into cells/toubal_rx_blocks.spice that also dropped the body of toubal_rx. An include inside
the subcircuit is now written in place, and the bench refuses a top level without its bias block.
The bench then ran at tt in 431 CPU-seconds with every row met.

IF common mode read with the LO at rest
---------------------------------------

The first cut of the ifport bench took the IF pins' DC level from the operating point with the LO
at rest, 1.508 V at tt. A scratch transient of the same front-end with the LO running and no RF read
1.402 V, the mean of the four pins over 49 LO periods ending at 70 ns. At rest every switch gate
sits at vblo, under the crossing, so csp sits at 0.31 V against 0.61 V with one phase held ON. M5
and M6 then carry less current, and the supply draws 7.29 mA against 7.80 mA, while the bleeds'
current moves by under 2 %. With loip's switches held ON the mean of the four pins is 1.391 V, so
the bench now gives that as the common mode and prints the level at rest as its own row.

Low-gain model never compresses
-------------------------------

The model bench's compression search found no 1 dB point in low gain at tt. The model's gain there
rises with input power, by 0.60 dB at -5.1 dBm, 21.7 dB at +4.9 dBm and 57.3 dB at the search's
+10 dBm stop, because the fit gives a3_lg a positive sign (+10.7 at tt). The LNA's IM3 in low gain
lies near quadrature to its fundamental, and the fit takes the sign of the product's real part with
the magnitude of the whole, so the model's fundamental expands where the transistors compress. A
scratch run of the fitted model at -10 dBm read +0.30 dB, against -0.19 dB for the transistors in
the README's results (conv bench). The bench prints no lg_p1db_dbm, so row lg_p1db fails, and
signoff/pending lists it. No fix was attempted.

In high gain and bypass the model compresses as a cubic does. Scratch runs of the bypass model read
-0.11 dB at 0 dBm and -0.44 dB at +6 dBm, against the transistors' -0.08 dB (README results) and
-0.45 dB (doc/plots/bypass_compression.png).
LO divider converters off 50 % duty
-----------------------------------

The first CML-to-CMOS converters were AC-coupled inverter chains biased from a self-biased replica
inverter, with no loop. In benches/lo_div.sp (plain ngspice, 0.3 V a side at 4.88 GHz) the four outputs
came out at 47.5 to 48.5 % duty at tt and at 29 to 45 % at sf, because the latch outputs swing only
about 0.3 V peak to peak and the chain's edges are far from linear ramps. A duty loop now holds the
average of ci, cib, cq and cqb at half of vddlo by moving the converters' input bias (vtrip), which
gives 50.5 % at tt.

LO divider converter bias drifting
----------------------------------

With an ``.ic`` on the master latch to pick the start state, the converters' bias crept by 40 mV over
25 ns at sf, because the forced operating point left the coupling MIMs charged to the wrong latch
level. The bench now starts from the balanced operating point and picks the state with a 50 ps
current pulse into the master's I side.

LO duty loop unstable
---------------------

The first duty loop had 0.1 pF on vtrip and 34 fF on the averaging node, whose 2.9 ns pole sat under
the loop's crossover, and the outputs' duty swung from 41 to 62 % at tt. The OTA's input common mode
was also set at 0.75 vddlo, which left its output pair in triode below 0.85 V. The average is now
taken at 0.6 vddlo through five 98 kohm resistors with no MIM, and vtrip carries 0.73 pF.

LO duty loop held the mean, not mid-swing
-----------------------------------------

With the loop settled at a mean duty of 50.3 %, the duty at mid-swing read 52.2 % at tt, because
the outputs' rising and falling edges have different shapes. The reference was lowered by 0.8 % of
vddlo, which gives 50.5 % at tt and 49.4 % at fs. The offset between mean and mid-swing changes with
the corner, so this trim holds only near tt.

LO generator drew current when disabled
---------------------------------------

With lo_en low the first cut drew 376 uA from vddlo, because each first inverter's feedback
resistor held its input at mid-supply. Each first inverter now has a footer switched by en_lo, and
vtrip is pulled to vddlo when off, so the gates and the first outputs rest at vddlo with no current
path. The disabled draw is now 3 nA at tt, with the bias sink modelled as 20 uA that falls to zero
below 0.1 V.

LO latches too slow
-------------------

The first latches had 5 kohm loads on 120 uA tails. Their outputs swung about 0.3 V peak to peak, close
to a sine, and with no input the divider ran free at only 1.72 GHz at tt. At ss_hot the latch periods
wandered from 282 to 579 ps, so the divider did not lock. The loads are now 2.6 kohm (w 2, l 15.2) on
200 uA tails, with the track, hold and clock pairs widened to keep 25 uA/um. Each output swings about
0.43 V peak to peak, and the divider runs free at 3.14 GHz at tt, 3.02 GHz at ss_hot and 3.18 GHz at
ss_cold (scratch run of benches/lo_div.sp with no input).

LO converters too slow at the slow corners
------------------------------------------

At ss_cold, ss_hot and sf the first converter inverter, AC-coupled from a latch output and biased at its
trip point at 1.62 V, had a gain near 1 at 2.44 GHz, so ci had fewer than 21 rising edges in the judged
window. A larger latch swing alone did not fix it. The same inverters fed by 0.43 V still stopped at sf
and ss_cold. Each converter now starts with an NMOS pair on both latch outputs, with a mirror load and a
60 uA tail from nbias, so its output (node a) swings about 1 V at a current that does not change with
the corner. Node a is AC-coupled into a self-biased inverter, which centres it on the mean of a, and two
more inverters follow. Every stage is n:p 1:3, because at ss and -20 C a 1:2 inverter into 15 fF rose in
91 ps and fell in 54 ps. With only two inverters after the pair the outputs at ss_cold swung 0.5 to
1.4 V, and a third was added.

A pair DC-coupled into the inverter, or with the inverter's feedback resistor from b to a, failed
because the pair's output cannot go below its tail node (about 0.45 V at sf and 1.62 V), while an
inverter at sf trips near 0.65 V.

LO duty loop after the new converters
-------------------------------------

Open loop, the new converters gave 51.2 % at tt and 43.9 % at ss_cold, so the duty loop stays. Two first
attempts failed at ss_cold:

* Moving the first inverter's bias through a resistor from vtrip, as before, loaded node g with the
  resistor's own capacitance, and the loop swung the outputs between stuck low and mostly high.
* The five 98 kohm averaging resistors (w 0.5, l 150) hung several fF of poly capacitance on each of
  ci..cqb, which halved the outputs' slew rate at ss_cold.

vtrip now drives the gate of a w 3 footer under each first inverter's 0.5 um pull-down, which moves the
inverter's trip point and with it the DC level of b against the next stage. The averaging resistors are
w 0.35, l 100. vtrip carries 128 fF, which settles the loop within 10 ns of the start at every corner.

LO generator drew current when disabled, second cut
---------------------------------------------------

With vtrip parked at vss, the disabled draw was 173 uA at tt, because vref rested at vddlo and the OTA's
reference device passed current from the floating mirror into vtrip. The reference divider is now
switched at its top, so vref falls to zero when off, and the OTA's mirror is pulled to vddlo. The
disabled draw is 2.4 nA at tt and 0.21 uA at fs, with ci..cqb at vddlo at every corner.

LO divider figures
------------------

These figures come from ``ngspice -b benches/lo_div.sp`` (plain ngspice, one thread) with the kit's
section, vddlo and temperature of each corner substituted. Duty and spacing are at 0.3 V peak a side and
4.88 GHz, and power is averaged over the judged window. Every corner divided and kept the order ci, cq,
cib, cqb in every judged period at 0.3 V and 4.88 GHz and at 0.15 V and 4.80 and 4.96 GHz.

.. list-table::
   :header-rows: 1

   * - corner
     - power (mW)
     - duty, ci to cqb (%)
     - ci to cq spacing error (ps)
     - disabled draw (uA)
   * - tt
     - 2.53
     - 51.20 to 51.20
     - 0.01
     - 0.002
   * - ss_cold
     - 1.99
     - 49.15 to 49.15
     - 0.16
     - 0.00004
   * - ss_hot
     - 2.09
     - 51.42 to 51.42
     - 0.01
     - 0.006
   * - sf
     - 2.01
     - 49.85 to 49.92
     - 0.21
     - 0.00004
   * - fs
     - 3.01
     - 54.76 to 54.76
     - 0.01
     - 0.21

Two figures still miss. At fs the duty is 54.8 %, because the loop's footers are fully on and the
converters cannot be pulled further. At tt the power is 2.53 mW against 2.5 mW. The ci to cq spacing at
0.15 V and 4.96 GHz reads 2.3 ps at ss_cold, where it is not judged.


LO drivers' NMOS too weak on the lower rail
-------------------------------------------

The first LO driver pulled its outputs down with an NMOS whose source sits on the lower rail, so its
gate drive is only Vs (0.76 V at tt). A standard nfet gave 15 uA/um there with its body tied to the
rail and 2 uA/um with its body at vss, and an lvt with its body tied 38 uA/um. The rail rose with the
crowbar current, which cut the drive further, and the outputs stopped switching within 10 ns. The pull-
down is now a 32 um PMOS with its gate taken to vss, with a small lvt NMOS in an isolated p-well beside
it. The PMOS alone never reached the rail, because at the end of the edge its VSG falls to the rail's
level and the duty-sense resistors held the low outputs about 0.2 V up. The lvt NMOS finishes the edge.

Starved phase gates swallowed the phases
----------------------------------------

The duty loop first trimmed each phase gate through a single footer whose gate balanced at 0.67 V,
because the error amplifier's standard PMOS load at L 1 needs 1.1 V of VSG. The gates' 100 ps phases
never reached the drivers. The load is now lvt at L 0.5, which balances vtrim near 1.3 V, and a fixed
0.5 um footer beside the trimmed one keeps the gate switching at any vtrim.

Rail follower's gate rode the rail
----------------------------------

With the lower rail's PMOS follower biased from a replica and nothing on its gate, the follower's
gate-to-body capacitance lifted vgf with the rail, and the rail rose to 1.3 V within 10 ns. An error
amplifier driving the gate instead could not slew the 3 pF gate in time from the operating point,
where the drivers draw nothing. The replica is back with 3.6 pF of MIM from vgf to vss, and its
fingers are 10 um like the follower's: at 6 um the lvt model's width bin left the pair about 50 mV apart.

Area-sensing duty loop misses the crossing on unequal edges
-----------------------------------------------------------

The duty loop holds the mean of the four outputs at a quarter of the swing, which puts adjacent
phases' 50 % points together. That gives a crossing at mid-swing only while the rising and falling
edges have the same shape. With 64 ps rising and 129 ps falling edges the loop held the mean within
1.1 % of duty and the gates still crossed 142 mV under vlx at tt. The committed sizes keep the edges
near 108 ps both ways at tt, where the crossing is 7.8 mV under vlx, but the edges part again at the
slow corners (see the table in the lo_drive entry below).

Phases lost at the slow corners
-------------------------------

With a 2 um enable gate and a 6 um lvt NMOS, lo_drive's outputs stopped switching at ss_cold and ss_hot
(swing 26 mV at ss_hot) and reached only 354 mV at sf, while tt and fs held every row. The enable gate's
PMOS could not lift its 12 fF in the 100 ps phase at the slow corners. It is now 4 um (3 um NMOS) and
the lvt NMOS 16 um, and every corner switches. The stronger NMOS makes the falling edge faster than
the rising one at tt, so tt now misses its crossing (previous entry).

lo_drive bench, first cut
-------------------------

Each figure comes from benches/lo_drive.sp run as a plain ngspice 45 deck (one thread, 1 ps step, 3 ps
at most, 80 ns from the operating point) with the kit's section for the corner and, at ss_cold and
ss_hot, the kit's high resistor and capacitor parameters. The window is the last 40 LO periods.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss_cold
     - ss_hot
     - sf
     - fs
   * - worst phase width from 25 % (%)
     - within 2
     - 9.65
     - 0.64
     - 0.42
     - 0.12
     - 0.06
   * - worst centre spacing from T/4 (ps)
     - within 2
     - 0.07
     - 4.36
     - 0.47
     - 0.19
     - 0.02
   * - crossing less vlx (mV)
     - within 25
     - -122.3
     - -7.9
     - -14.1
     - -20.7
     - 27.2
   * - power from vddlo (mW)
     - at most 3.0 at tt
     - 7.77
     - 5.05
     - 5.64
     - 5.11
     - 10.20
   * - gate swing (mV)
     -  
     - 633
     - 416
     - 558
     - 461
     - 715
   * - duty loop settled within 0.5 % (ns)
     - about 60
     - 15.3
     - 55.6
     - 24.5
     - 50.1
     - 15.9
   * - least ON-switch headroom (mV)
     -  
     - 649
     - 798
     - 454
     - 784
     - 584

With lo_en low at tt the gates stay within 1 nV of vblo and lo_drive draws 0.99 uA from vddlo. The
earlier sizing (32 um PMOS pull-down, 6 um lvt NMOS, 2 um enable gate) gave at tt a worst width of
0.05 %, a spacing of 0.02 ps, a crossing 7.8 mV under vlx, 6.73 mW and 635 mV of headroom, and fs held
too (crossing -2.7 mV, 8.87 mW). Power is over the budget at every sizing. It goes mostly into the
full-swing gates of the last stage and its predrivers (about 2.5 mA at tt), because neither pull-down
has enough drive per unit of gate.

Pull-down gate in the rail domain
---------------------------------

To cut the gates' share of lo_drive's power, an attempt moved the last stage's pull-down gate into the
domain between vddlo and vlr, so that its charge is C Vs from vddlo rather than C vddlo^2. The PMOS
pull-down with its gate at vss was removed. In each phase the enable gate fed two inverters (6/3 um and
16/8 um) into py, and py fed a full-swing inverter (4/2 um) into a 12 um PMOS pull-up and a level shift
(8 um PMOS from vddlo, 16 um lvt NMOS onto vlr) into a 40 um lvt NMOS pull-down. The cell was not kept.

The first sizings were run at tt only, from the operating point, with the window shortened to fit the
run. They are listed in the order they were tried.

.. list-table::
   :header-rows: 1

   * - change
     - run (ns)
     - power (mW)
     - gate swing (mV)
     - crossing less vlx (mV)
     - rise / fall (ps)
   * - drivers from px, 20 um pull-down, 6 um level-shift NMOS
     - 30
     - 4.08
     - 545
     - 36.3
     - 105 / 131
   * - 28 um pull-down, 12 um level-shift NMOS
     - 30
     - 4.64
     - 469
     - -2.4
     - 113 / 129
   * - inverters from px to py added, 12 um pull-up
     - 50
     - 5.06
     - 808
     - 63.8
     - 96 / 155
   * - 40 um pull-down, 16 um level-shift NMOS, larger inverters
     - 40
     - 6.58
     - 733
     - 18.1
     - 99 / 124

With the drivers fed from px directly, gn was lifted above vddlo by the gate-drain charge of the edge and
never reached the rail, so the pull-up and the pull-down fought through the whole phase. With the
inverters added, the gate phases were swallowed within 12 ns because the loop pulled vtrim to 0.75 V. The
last sizing was then run for 80 ns at the five corners (same bench and window as the first cut).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - sf
     - fs
   * - worst phase width from 25 % (%)
     - 11.57
     - 0.27
     - 0.32
     - 23.63
     - 12.22
   * - worst centre spacing from T/4 (ps)
     - 0.05
     - 4.94
     - 5.17
     - 63.66
     - 0.04
   * - crossing less vlx (mV)
     - -108.7
     - 57.1
     - 43.3
     - -90.4
     - -166.5
   * - power from vddlo (mW)
     - 6.75
     - 4.83
     - 5.42
     - 4.71
     - 8.98
   * - gate swing (mV)
     - 703
     - 521
     - 640
     - 629
     - 786
   * - rise / fall (ps)
     - 78 / 98
     - 76 / 135
     - 73 / 87
     - lost / 131
     - 77 / 87
   * - duty loop settled within 0.5 % (ns)
     - not in 80
     - 76.1
     - 41.9
     - not in 80
     - 53.4

At tt vtrim was still moving after 60 ns (1.14 V at 5 ns, 0.88 V at 10 ns, 0.98 V at 30 ns, 0.91 V at
60 ns) and the duty error was 1.55 % at the end, and sf lost phases. With lo_en low at tt the gates stayed
within 1 nV of vblo and lo_drive drew 0.99 uA.

The power stayed near the first cut's because the level shift's lvt NMOS has only Vs (about 0.78 V) of
gate drive. To pull a 40 um gate onto the rail in time it must be 16 um, and its own gate swings the
full supply, so the gate charge moved from the last stage into the level shift and its inverters. The
loads alone take about 4 x 100 fF x 0.78 V x 1.8 V x 2.44 GHz, or 1.4 mW, which leaves 1.6 mW of the
3.0 mW budget for every gate in the four phases.

lo_drive with the larger swing resistor
---------------------------------------

The bias cell gained the ilo pin and a 5 % larger vblo shift resistor (l 28.2). The bench leaves ilo
open, and lo_drive's swing resistors are scaled by the same 28.2/26.8 (units of l 28.2 and one of
l 8.94). The drivers are the first cut's. The figures come from the same bench and window as the first
cut.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss_cold
     - ss_hot
     - sf
     - fs
   * - worst phase width from 25 % (%)
     - within 2
     - 11.37
     - 0.54
     - 0.42
     - 0.12
     - 0.06
   * - worst centre spacing from T/4 (ps)
     - within 2
     - 0.12
     - 4.53
     - 0.50
     - 0.19
     - 0.01
   * - crossing less vlx (mV)
     - within 25
     - -147.7
     - 5.8
     - -13.7
     - -11.3
     - 29.2
   * - power from vddlo (mW)
     - at most 3.0 at tt
     - 7.79
     - 5.12
     - 5.69
     - 5.14
     - 10.25
   * - gate swing (mV)
     -  
     - 662
     - 466
     - 584
     - 494
     - 749
   * - duty loop settled within 0.5 % (ns)
     - about 60
     - 25.3
     - 54.4
     - 24.5
     - 49.5
     - 18.2

At tt the edges are 67 ps rising and 105 ps falling, so the area-sensing loop puts the crossing 148 mV
low. Power is 4.8 mW over the budget at tt, and the gate swing is 80 mV short of 0.74 V.

LO generator joined into one leaf
---------------------------------

The divider half (cells/lo_gen.spice, developed on benches/lo_div.sp) and the drivers' half (a
subcircuit lo_drive, developed on its own bench with ideal CMOS inputs) were joined into one leaf,
cells/lo_gen.spice, with the drivers' inner nets prefixed d\_. The drivers' development bench and
subcircuit are not kept. Every figure below is from ``signoff sim signoff/lo_gen.toml lo_gen --corner
C`` (lo_gen as its schematic, the mixer core extracted), with the phases read by toubal/lophase.py
at the switch gates.

.. list-table::
   :header-rows: 1

   * - cut
     - tt
     - other corners
   * - first divider with the first drivers
     - order and division met, widths 29.3 to 29.5 %, spacing 0.13 ps, crossing +14.8 mV, 9.52 mW
     - not run, because the first divider's converters stop at ss_cold, ss_hot and sf on their own
   * - faster divider (2.6 kohm loads, 200 uA tails, differential first converter stage) with the
       first drivers
     - widths 28.4 to 28.6 %, crossing -216 mV, 10.07 mW
     - ss_cold gives a pulse about every 6.4 ns instead of every period, so no phase figure; division
       at 0.15 V fails at ss_hot; crossing -153 mV at fs and -256 mV at sf; 13.5 mW at fs
   * - the same with the drivers' swing resistor scaled with vblo's shift (the cut in the cell)
     - widths 30.2 to 30.4 %, spacing 0.20 ps, crossing -243 mV, 10.09 mW, order and division met
     - as above at ss_cold (order and division fail), division fails at ss_hot, crossing -226 mV
       (ss_hot) to -271 mV (fs) at 0.3 V, widths 38.5 to 39.6 % at sf, 13.5 mW at fs, 70.5 uA from
       vddlo with lo_en low at fs

The drivers' own bench had read the crossing at -148 mV at tt with ideal inputs. The joined cut puts
it lower because the phases are as wide as the drivers' edges (67 ps rising and 105 ps falling at tt
against a 102 ps phase), so adjacent phases meet near the bottom of their swing. The attempt to move
the pull-down's gate into the rail domain (entry "Pull-down gate in the rail domain" above) cut the
drivers to 6.75 mW and was not kept. The receiver IP through this cut (``signoff sim
signoff/toubal.toml conv_ip --corner tt,ss_cold,ss_hot,ff_cold``) converts at 25.25 dB at tt,
24.82 dB at ss_hot and 26.01 dB at ff_cold with its I/Q error within 0.05 dB and 0.31 degrees, but
at ss_cold its LO does not run and the gain reads -13.4 dB. Its high-gain power is 23.7 mW at tt
(13.59 mW on vdd, 10.11 mW on vddlo).

With lo_en raised after 20 ns, the drivers' swing is still 0.17 V 60 ns later (lo_en bench at tt),
so the phases are not in order over the record. The follower's gate holds 3.6 pF and is charged
from 20 uA, about 0.13 us for its 0.7 V.

Where CI's time goes with the LO generator
------------------------------------------

CI's run of commit 421cbed (``.ci/run`` in a fresh clone, ``signoff run -j 8`` on every
configuration) took 193 CPU-minutes and 35 minutes on 8 cores, against the 100-minute benchmark
figure. An earlier start of the same CI at four simulations at once was stopped after 22 minutes to
list the slave-clock fault as open, and its lo_gen configuration alone had taken 15 minutes of wall
time. From the run folders' file times (the time from each run's deck to its last file, which at
eight at once includes the machine's sharing), the larger parts were:

=========================================== ===== ===========
bench                                       runs  minutes
=========================================== ===== ===========
lo_iq_mismatch (lo_gen with the mixer)      30    38.2
offset (offset and I/Q imbalance)           51    28.6
model bench                                 4     23.7
ip_mismatch (the receiver IP)               10    20.6
conv_ip (the receiver IP)                   4     17.7
conv                                        4     12.8
lo_gen                                      5     6.8
bypass                                      4     6.3
lo_en                                       5     3.7
every other bench                                 under 2 each
=========================================== ===== ===========

The four faults of signoff/toubal.toml took 420 s of wall time, two of them the model bench at tt
(gr_decode_inverted_model and model_noise_removed), and the decode faults seconds. The receiver IP's
benches cost about 0.7 s of CPU a ns at tt, and lo_gen with the mixer about 0.6 s a ns, so lo_gen,
not the front-end, sets their cost. The merged offset run (140 ns a sample) costs more than the two
benches it replaced, because every one of its 50 samples now carries the I/Q record.

A planted fault on a row that already misses
--------------------------------------------

The first CI run of the LO generator (commit d02e2cd) ended SIGNOFF FAIL on signoff/lo_gen.toml,
although every missed row was listed as pending. The faults check runs a fault's row on the
unpatched design first, and lo_order, which the slave-clock fault is aimed at, misses at ss_cold,
so the check reported that the fault could catch nothing. In a patched copy the fault does miss
lo_order at tt (0 against at least 1, with both division rows missed too). The fault is now listed
in signoff/pending as lo_gen:faults:lo_slave_master_clock until lo_order holds at every corner.

A datasheet test wrote the real row table
-----------------------------------------

When write_rows in toubal/datasheet.py gained an output path, its default was bound to ROWS_DOC at
definition, so tests/test_datasheet.py's monkeypatched path was ignored and the test wrote
doc/datasheet_rows.rst itself, then failed to find its own file. The default is now taken at call
time, and the table was restored before the commit.

The lo_en bench's gate rest row can't see a driver that keeps switching
-----------------------------------------------------------------------

Row lo_off_gate_rest averages each switch gate less vblo over 10 to 20 ns with lo_en low. The gates
are AC-coupled and returned to vblo through 10 kohm, so their average sits at vblo whatever the
drivers do, and the row read exactly 0 mV at every corner. A driver left switching with lo_en low
would still meet it. The row should read the largest excursion of each gate from vblo over the
window instead; this was found when the change was read again after CI's last run and is not
mended yet.
