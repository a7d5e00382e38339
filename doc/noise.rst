Noise figure
============

The noise bench (benches/noise.sp) gives two figures. nf_db is the LNA's noise figure, from the
source to the balun secondary in high gain, taken from ``.noise`` at 17 points over 2.40 to 2.48 GHz
with the LO at rest. nf_cascade_db is an estimate of the whole front-end's noise figure in high gain
at 2.45 GHz. ngspice has no periodic noise analysis, so the cascade figure comes from ``.noise`` and
``.ac`` runs with the switches held still, and every part is referred through the gain that it sees
while the LO runs. Both figures take the source at 290 K.

Cascade estimate
----------------

The estimate is the noise figure of one channel (I) with the source's noise counted in both
sidebands (DSB), because the 2.43 GHz image and the 2.45 GHz signal both reach a 10 MHz IF. It is
also the figure of the quadrature pair after ideal image rejection. With S_src = 4 k 290 K 50 ohm,

.. math::

   F = 1 + \frac{S_{lna}}{S_{src}}
         + \frac{N_{mix} + N_{load} + N_{bb}}{2 G_c^2 S_{src}}

.. math::

   G_c = \frac{c_1}{2} \, T \, Z_t(f_{IF}), \qquad
   N_{mix} = \overline{p^2} \, S_{mix} \, T^2 Z_t(f_{IF})^2

.. list-table::
   :header-rows: 1

   * - term
     - meaning
     - from
   * - S_lna
     - noise ahead of the transconductors (source match, LNA, balun, Rd2), referred to the
       source's EMF
     - ``.noise`` to the secondary at 2.45 GHz, switches held
   * - S_mix
     - what the IF output adds at 2.45 GHz over the secondary (M5, M6, the bleeds and the
       switches as cascodes), referred to the EMF
     - ``.noise`` to the I pair at 2.45 GHz, less S_lna and the IF loads' share there
   * - T
     - RF current into csp and out of csn per volt of EMF
     - ``.ac`` from the source to the I pair, over the transimpedance Z_t at 2.45 GHz
   * - Z_t(f_IF)
     - transimpedance from that current to the I pair at 10 MHz
     - ``.ac`` with a test current into csp and out of csn
   * - N_load
     - RL of ifip and ifin and their wires, as a density at the I pair
     - ``.noise`` to the I pair at 10 MHz, per device
   * - N_bb
     - the baseband resistor across the I pair
     - the same run
   * - c1, mean of p^2
     - fundamental (2 sqrt(2) / pi) and mean square (1/2) of one channel's switching, +1, 0,
       -1, 0 over the four quarters
     - ideal switching

The transconductors' noise is white up to the LO's odd harmonics, so the switching folds all of it
to the IF, which the mean square of the switching counts. Their signal and the source's noise reach
the IF at the fundamental only, because the balun filters the LO's harmonics. The bleeds feed csp and
csn ahead of the switches, so their noise is chopped with the transconductors' and is counted in
S_mix. The noise that the switches add while they commutate, and every device's flicker noise, are
left out. M5's and M6's flicker noise is moved to the LO's harmonics by the switching, so it does
not reach the IF.

Holding the switches
--------------------

A DC level on the LO pins stops at the coupling MIMs, so the bench holds the switch gates itself.
Each gate is driven through a noiseless 1 kohm resistor from a source that follows vblo, loip_g at
vblo + 0.6 V and the other three at vblo - 0.2 V, where a 0.8 V phase puts them while loip is ON.
Because each hold follows vblo, it draws no AC current through the 10 kohm gate-bias resistors. The
bench checks that the ON gate sits at least 0.5 V and the OFF gates at least 0.15 V from vblo.

Results
-------

These figures are from ``signoff sim`` of the noise bench at tt on the schematic (mixer core as its
schematic, vss through its 0.2 nH bond).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
   * - nf_db, LNA, worst over 2.40 to 2.48 GHz (dB)
     - 2.61
   * - S_lna / S_src (cascade_lna_part)
     - 0.813
   * - N_mix / (2 Gc^2 S_src) (cascade_mix_part)
     - 0.887
   * - N_load / (2 Gc^2 S_src) (cascade_load_part)
     - 0.112
   * - N_bb / (2 Gc^2 S_src) (cascade_bb_part)
     - 0.020
   * - nf_cascade_db (dB)
     - 4.52
   * - G_c from the EMF (dB)
     - 20.10

The mixer's transconductors and bleeds are the largest part, and the LNA the next. G_c from the held
state is 0.36 dB over the transistors' transient conversion gain from the EMF (19.74 dB, I channel,
the model bench's chain_tone.sp at tt), because ideal switching is assumed in c1, so the IF-side
parts of the estimate can read about 0.3 dB low.

Model noise
-----------

The model carries an input noise voltage for each range (en_hg, en_lg) and a white noise current
in_if at each IF output for the mixer and the loads. The model bench runs this deck at its corner,
fits en_hg to the held-state LNA part and in_if to N_mix and N_load, and prints the model's own
noise figure nf_db beside nf_cascade_db. The model's figure uses the same formula, with the model's
transient conversion gain from the EMF in place of G_c (doc/model.rst).
