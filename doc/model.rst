Front-end model
===============

The Verilog-A model (model/toubal_fe.va, module ``toubal_fe``) stands in for the whole front-end in
records too long for transistors. It is memoryless apart from its input network and IF loads, and it
is continuous-time only. You build it with ``make model``, which writes build/model/toubal_fe.osdi
and stops with an error when openvaf is not on the path.

Equations
---------

The input x is V(rfin) plus a white noise voltage en. The input network loads rfin without noise, so
the model's noise figure can be below 3 dB, as inductive degeneration allows. The LNA gives the
secondary voltage v = A (x + a3 x^3), and the mixer gives i = g_mix (v + b3 v^3) tanh(V(lop, lon) /
v_sw). Half of i is sunk from ifp and half is driven into ifn, on top of a DC sink i_dc at each
output, and each output has rl in parallel with cl to vdd. The IF difference is therefore g_mix c1 / 2
times the secondary amplitude times one side's load impedance, where c1 is the fundamental of the
switching function.

The gr pin selects the range against half of V(vdd, vss). A and a3 are blended between the two
ranges by a tanh of 20 mV, so a slow gr ramp stays smooth.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - rfin
     - RF input
   * - lop, lon
     - LO input, high impedance
   * - gr
     - gain range, high for high gain
   * - ifp, ifn
     - IF outputs
   * - vdd, vss
     - supply, which the IF loads return to

Parameters
----------

Every parameter has a range in the model, and an instance with a value outside it does not load.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - meaning
     - taken from
   * - rin, lin, cin
     - ohm, H, F
     - lin in series ahead of rin parallel with cin
     - zin_re and zin_im of lna_small.sp at 2.455 GHz
   * - en
     - V/sqrt(Hz)
     - input noise voltage on x
     - nf_db of lna_small.sp
   * - a_hg, a3_hg
     - 1, 1/V^2
     - LNA gain and cubic term on x, high gain
     - lna_gain of lna_small.sp and the two-tone record of lna_twotone.sp, gain_range 1
   * - a_lg, a3_lg
     - 1, 1/V^2
     - the same, low gain
     - the same runs, gain_range 0
   * - g_mix, b3
     - S, 1/V^2
     - mixer transconductance and cubic term on v
     - the two-tone record of mixer_twotone.sp, with c1, rl and cl
   * - v_sw
     - V
     - LO voltage that switches the quad
     - vsw_v of mixer_small.sp
   * - i_dc
     - A
     - DC sink at each output
     - if_dc_v of mixer_small.sp
   * - rl, cl
     - ohm, F
     - IF load a side, to vdd
     - rl_ohm and cl_pf of mixer_small.sp

Fit
---

toubal/fit.py turns the block runs into a card. The functions are:

.. list-table::
   :header-rows: 1

   * - function
     - result
   * - ``read_scalars(log, names)``
     - the named ``name = value`` figures of a deck's log
   * - ``fit_two_tone(path, ...)``
     - gain and complex cubic term of a block from its two-tone record (rf_pin against sec_diff
       for the LNA, sec_diff against if_diff for the mixer)
   * - ``cascade_cubic(lna_ratio, mixer_ratio, gain, mixer_cubic)``
     - the real a3 that gives the model the blocks' cascade IM3
   * - ``lo_fundamental(v_sw)``
     - c1 for the bench's LO
   * - ``mixer_transconductance(cg0, c1, rl, cl)``
     - g_mix
   * - ``input_network(zin_re, zin_im)``
     - rin, lin and cin
   * - ``input_noise(nf_db, network)``
     - en
   * - ``dc_sink(if_dc_v, vdd, rl)``
     - i_dc
   * - ``model_card(parameters)``
     - the ``.model toubal_fe_fit toubal_fe`` line of model_card.spice

Each block is driven with two tones at 2.455 and 2.4575 GHz for 400 ns after 50 ns of settling:
the LNA from rfin at -30 dBm a tone in high gain and -20 dBm in low gain, with the LO at rest, and
the mixer by two currents into the balun primary that put about 40 mV a tone on the secondary, with
the LO running. The fit sets each IM3 product against its own fundamental's complex gain, which gives
the cubic term as a complex number, and takes the larger of the two products. The mixer's products
are first taken back through the IF load's slope between their IF and their fundamental's. The
mixer's b3 is the magnitude with the sign of the real part, and its small-signal gain cg0 is the
fundamental's gain with the two-tone compression taken out. A is the LNA's .ac gain, and the
two-tone gain must agree with it within 5 %.

The LNA's IM3 lies near quadrature to its fundamental (-85 degrees in high gain and 76 degrees in
low gain at tt), which a real cubic can't hold. Its cascade with the mixer is the complex sum
a3 + b3 A^2, so a3 is set to the real value that gives the model's cascade the magnitude of that
sum, taking the root nearest the LNA's own real part. Single-tone compression was tried first and
missed the low-gain IM3 (doc/notes.rst, Model IIP3 from single-tone compression).

c1 is the fundamental of tanh(v_LO / v_sw) for a trapezoid of 0.8 V differential peak, 60 ps edges
and a 408.997955 ps period, computed over one period of 65536 points. It tends to 4/pi when v_sw is
small.

g_mix uses one side's load at 10 MHz, which is rl, cl, 5 kohm (half of the differential baseband
resistor) and 0.5 pF in parallel. en is set so that the model's own input network, with the bench's
150 fF pad and the 50 ohm source at 290 K, gives nf_db. If zin_im is zero or positive, lin carries
the reactance and cin is zero. If it is negative, lin is zero and rin and cin form the parallel
equivalent.

Model bench
-----------

The ``model`` bench of signoff/toubal.toml runs ``python -m toubal.modelbench`` once at each corner.
It runs every deck of benches/model/ in its own folder, with the corner's kit header and netlist
(mixer core extracted) and the top level of cells/toubal_rx.spice, and stops with an error when a
run, a record or a fit fails. The transistor decks are:

.. list-table::
   :header-rows: 1

   * - deck
     - run
     - gives
   * - lna_small.sp
     - .ac and .noise at 2.455 GHz, LO at rest, each range
     - A, the input impedance and the LNA's noise figure to the secondary
   * - lna_twotone.sp
     - two tones at rfin, LO at rest, each range
     - the LNA's cubic term
   * - mixer_small.sp
     - .op and .ac at 10 MHz, LO at rest
     - rl, cl, v_sw and the IF DC level
   * - mixer_twotone.sp
     - two currents into the balun primary, LO running
     - the mixer's conversion gain and cubic term
   * - chain_tone.sp
     - the whole front-end at -40 dBm, high gain
     - the transistor conversion gain that the model is held to

It then writes the card, runs the model's single tone in both ranges and its two-tone at -40 dBm a
tone in high gain and -30 dBm in low gain, and prints hg_iip3_dbm, lg_iip3_dbm, gain_err_db (model
less transistors, high-gain conversion gain) and every fitted parameter. The IIP3, the gains
hg_gain_db and lg_gain_db and the step come from the model, while chain_hg_gain_db, iref_ua and
id_m1_ma come from transistors and the other figures are the fit's inputs and results.

Model decks
-----------

Both model decks are in benches/model/ and use the same source, pad, LO, baseband load and bond wire
as the transistor benches. Each holds its time step to 2 ps and writes its record with ``linearize``.

.. list-table::
   :header-rows: 1

   * - deck
     - parameters
     - record
   * - fe_tone.sp
     - gain_range
     - fe_tone.txt, rf_pin and if_diff, 50 to 250 ns, one tone at -40 dBm
   * - fe_twotone.sp
     - gain_range, pin_dbm
     - fe_twotone.txt, rf_pin and if_diff, 50 to 450 ns, two tones of pin_dbm each

Checking the decks
------------------

``make modelcheck`` runs both decks with cards of known parameters and compares them with the
model's own formulas. The cards have A 10 and a3 -2 in high gain, A 2 and a3 -1 in low gain, g_mix
20 mS, b3 -0.8, v_sw 0.1 V, rl 430 ohm and cl 9 pF, with 48 + 12j ohm at the input in high gain and
45 - 20j ohm in low gain. The IIP3 is compared with the cascade, where c3 = a3 + b3 A^2 on x and the
intercept amplitude sqrt(4 / (3 |c3|)) is referred to the source through the input network. The floor
is the same run with a3 and b3 set to zero. A noise run with the LO held in one state checks en
against a 2.4 dB noise figure. It is not part of CI, and it runs in about 20 s. These figures are from
the model (``make modelcheck``):

.. list-table::
   :header-rows: 1

   * - check
     - deck
     - model
     - formula
     - allowed
   * - conversion gain, high gain (dB)
     - fe_tone.sp
     - 33.794
     - 33.798
     - 0.05
   * - conversion gain, low gain (dB)
     - fe_tone.sp
     - 19.820
     - 19.823
     - 0.05
   * - IIP3, high gain at -40 dBm (dBm)
     - fe_twotone.sp
     - -8.010
     - -7.956
     - 0.3
   * - IIP3, low gain at -30 dBm (dBm)
     - fe_twotone.sp
     - 4.966
     - 5.012
     - 0.3
   * - IM3 over floor, high gain (dB)
     - fe_twotone.sp
     - 78.1
     - at least 40
     -
   * - IM3 over floor, low gain (dB)
     - fe_twotone.sp
     - 72.1
     - at least 40
     -
   * - noise figure, both ranges (dB)
     - noise run
     - 2.400
     - 2.400
     - 0.01

The IIP3 reads about 0.05 dB under the cascade because each IM3 product is paired with a fundamental
2.5 MHz away on the IF pole's slope.
