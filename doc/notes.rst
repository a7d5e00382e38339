Design notes
============

Each entry is a failure seen while the first cut was built, with its cause and fix. Figures come from
`signoff sim signoff/toubal.toml BENCH --corner C` on the schematic unless the entry says otherwise.

Bias pull-downs stalled the slow transient
------------------------------------------

With 20 um long pull-downs on gr and en, the startup transient at the slow corner stopped with a time
step too small. The pull-downs were shortened to L 8, which still draws under 1 uA when the pin is
driven high, and the startup bench then ran at every corner.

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

Because M3 is now heavily degenerated, low gain follows Rdeg while high gain follows M1's gm, and the
step spreads over the corners. It is 14.9 dB at tt, 14.0 dB at ss_cold, 14.5 dB at ss_hot and
16.9 dB at ff_cold (`signoff sim signoff/toubal.toml conv --corner C`, schematic), inside the
specification's 17 dB but outside the 14 plus or minus 1 dB target at ff_cold. Two values of Rdeg
were tried:

.. list-table::
   :header-rows: 1

   * - Rdeg (ohm)
     - step at ff_cold (dB)
     - least headroom at ss_hot, -10 dBm low gain (mV)
   * - 69
     - 16.5
     - 45.9
   * - 73
     - 16.9
     - 61.3

The second is kept, because the headroom is a limit and the step meets its own.

Noise figure without the low-gain branch
----------------------------------------

With every device of the low-gain branch deleted (Cc3, the vb3 feed, M3, Rdeg, M4 and the M4 gate
filter), a scratch copy of the noise bench gives an LNA noise figure of 2.01 dB at tt. The committed
circuit gives 2.25 dB (`signoff sim signoff/toubal.toml noise --corner tt`, nf_db), so the branch costs
0.25 dB, of which its own noise is 0.07 dB (nf_db_no_lg 2.19 dB) and the rest is its load on g. Both
figures are from the schematic.
