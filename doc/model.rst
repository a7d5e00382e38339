Front-end model
===============

The Verilog-A model (model/toubal_fe.va, module ``toubal_fe``) stands in for the whole front-end in
records too long for transistors. It gives the I and Q channels of the four-phase mixer, it is
memoryless apart from its input network and IF loads, and it is continuous-time only. You build it
with ``make model``, which writes build/model/toubal_fe.osdi and stops with an error when openvaf is
not on the path.

Equations
---------

The input x is V(rfin) plus a white noise voltage en. The input network loads rfin without noise, so
the model's noise figure can be below 3 dB, as inductive degeneration allows. The LNA gives the
secondary voltage v = A (x + a3 x^3), and the mixer current is i = g_mix (v + b3 v^3).

Each LO phase k switches as s_k = 0.5 (1 + tanh((V(lo_k) - v_th) / v_sw)), with v_th at the level
where two adjacent phases of the bench's LO cross. The I channel is driven by i (s_ip - s_in) and the
Q channel by i (s_qp - s_qn). Half of each channel's current is sunk from its positive output and half
is driven into its negative output, on top of a DC sink i_dc at every output, and each output has rl
in parallel with cl to vdd. The IF difference of a channel is therefore g_mix c1 / 2 times the
secondary amplitude times one output's load impedance, where c1 is the fundamental of that channel's
switching. For ideal switching c1 is 2 sqrt(2) / pi (0.900).

The gr pin selects high or low gain against half of V(vdd, vss), and the byp pin selects the bypass
range against the same level whatever gr is. Each of A, a3 and en is blended by a tanh of 20 mV on
each pin, so a slow ramp of either stays smooth:

.. code-block:: none

   s_gr  = 0.5 (1 + tanh((V(gr) - V(vdd)/2) / 20 mV))
   s_byp = 0.5 (1 + tanh((V(byp) - V(vdd)/2) / 20 mV))
   A     = s_byp A_byp + (1 - s_byp) (s_gr A_hg + (1 - s_gr) A_lg)

and the same for a3 and en. Each IF output also carries a white noise current in_if to vdd,
uncorrelated between the outputs, which stands for the mixer's and the loads' noise (doc/noise.rst).

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - rfin
     - RF input
   * - loip, loqp, loin, loqn
     - the four LO phases, high impedance, each high for a quarter period in that order
   * - gr
     - gain range, high for high gain
   * - byp
     - bypass range when high, whatever gr is
   * - ifip, ifin, ifqp, ifqn
     - I and Q IF outputs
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
     - zin_re and zin_im of lna_small.sp at 2.455 GHz, high gain
   * - en_hg, en_lg, en_byp
     - V/sqrt(Hz)
     - input noise voltage on x, one a range
     - the LNA part of the noise bench's cascade estimate (high gain) and nf_db of lna_small.sp
       (low gain and bypass)
   * - a_hg, a3_hg
     - 1, 1/V^2
     - LNA gain and cubic term on x, high gain
     - lna_gain of lna_small.sp and the two-tone record of lna_twotone.sp, gain_range 1
   * - a_lg, a3_lg
     - 1, 1/V^2
     - the same, low gain
     - the same runs, gain_range 0
   * - a_byp, a3_byp
     - 1, 1/V^2
     - the same, bypass, referred to the high-gain input network
     - the same runs with bypass 1 and gain_range 1, with zin_re and zin_im of both ranges
   * - g_mix, b3
     - S, 1/V^2
     - mixer transconductance and cubic term on v
     - the two-tone record of mixer_twotone.sp, lesser channel, with c1, rl and cl
   * - v_th
     - V
     - LO level at which a phase switches
     - half of the bench's 0.8 V phase, where two phases cross
   * - v_sw
     - V
     - switching voltage of each phase
     - vsw_v of mixer_small.sp, 1/(gm/ID) of the phase-crossing replica
   * - i_dc
     - A
     - DC sink at each output
     - if_dc_v of mixer_small.sp
   * - rl, cl
     - ohm, F
     - IF load at each output, to vdd
     - rl_ohm and cl_pf of mixer_small.sp
   * - in_if
     - A/sqrt(Hz)
     - noise current at each IF output
     - mix_out_nv and load_out_nv of the noise bench

Fit
---

toubal/fit.py turns the block runs into a card. The functions are:

.. list-table::
   :header-rows: 1

   * - function
     - result
   * - ``read_scalars(log, names)``
     - the named ``name = value`` figures of a deck's log
   * - ``drift_free_phasors(time, values, frequencies)``
     - each tone's complex amplitude, with a drift's leakage taken out
   * - ``fit_two_tone(path, ...)``
     - gain and complex cubic term of a block from its two-tone record (rf_pin against sec_diff
       for the LNA, sec_diff against if_i or if_q for the mixer)
   * - ``two_tone_levels(path, f1, f2, lo, vector)``
     - IF fundamentals and IM3 products of one channel in dBV, drift taken out
   * - ``channel_gain_db(path, vector, rf, if)``
     - one channel's conversion gain from the RF pin, drift taken out
   * - ``cascade_cubic(lna_ratio, mixer_ratio, gain, mixer_cubic)``
     - the real a3 that gives the model the blocks' cascade IM3
   * - ``refer_to_network(gain, lna_ratio, mixer_ratio, mixer_cubic, zin_re, zin_im, network)``
     - a_byp and a3_byp, referred to the model's one input network
   * - ``lo_fundamental(v_sw, v_th)``
     - c1 for the bench's four-phase LO
   * - ``mixer_transconductance(cg0, c1, rl, cl)``
     - g_mix
   * - ``input_network(zin_re, zin_im)``
     - rin, lin and cin
   * - ``input_noise(nf_db, network)``
     - en_hg, en_lg or en_byp
   * - ``output_noise_current(mixer_nv, load_nv, rl, cl)``
     - in_if
   * - ``noise_figure_db(en, network, in_if, rl, cl, gain, kelvin)``
     - the model's DSB noise figure of one channel
   * - ``dc_sink(if_dc_v, vdd, rl)``
     - i_dc
   * - ``model_card(parameters)``
     - the ``.model toubal_fe_fit toubal_fe`` line of model_card.spice

Each block is driven with two tones at 2.455 and 2.46 GHz and records 200 ns. The mixer's LO runs at
exactly 2.44 GHz, so its IF tones fall at 15 and 20 MHz and its IM3 products at 10 and 25 MHz, clear of
the tones' 5 MHz beat, and ``fit_two_tone`` refuses a plan whose IM3 meets DC, a fundamental or a
second-order product. The model's own two-tone keeps 2.455 and 2.4575 GHz with the LO at 2.445 GHz. The LNA is driven from rfin at -30 dBm a tone in high gain, -20 dBm in low gain and
-5 dBm in bypass, with the LO at rest, after 50 ns of settling. The mixer is driven by two currents into the balun
primary that put about 40 mV a tone on the secondary, with the four LO phases running from their
mean, after 100 ns of settling. The mixer's IF was still settling after 50 ns when the LO started
from rest, and its IM3 read 9 to 14 dB above the settled level at tt, with its phase 60 degrees off.
With the LO started at its mean, 100 ns of settling gives a mixer cubic within 1 % of the one after
250 ns at tt.

A record that has not settled ends at another level than it starts, and that step leaks into every
bin as a ramp does, falling as 1/k. ``drift_free_phasors`` fits the ramp's share on the quiet bins
17 to 64 of the record, where it holds no tone, and takes it out of each tone's bin. A linear drift
is removed exactly, and an exponential one of 150 ns leaves about 1 dB on a product 46 dB under the
tones, where the plain FFT reads it 13 dB high (tests/test_fit.py). On the settled mixer record the
removal moves IM3 by at most 0.3 dB.

The fit sets each IM3 product against its own fundamental's complex gain, which gives the cubic term
as a complex number, and takes the larger of the two products. The mixer's products are first taken
back through the IF load's slope between their IF and their fundamental's. The mixer's b3 is the
magnitude with the sign of the real part, and its small-signal gain cg0 is the fundamental's gain
with the two-tone compression taken out. The mixer is fitted on both channels, and the channel with
the lesser gain gives g_mix and b3. A is the LNA's .ac gain, and the two-tone gain must agree with
it within 5 %.

The LNA's IM3 lies near quadrature to its fundamental, which a real cubic can't hold. Its cascade
with the mixer is the complex sum a3 + b3 A^2, so a3 is set to the real value that gives the model's
cascade the magnitude of that sum, taking the root nearest the LNA's own real part. Single-tone
compression was tried first and missed the low-gain IM3 (doc/notes.rst, Model IIP3 from single-tone
compression).

The model has one input network, fitted to the high-gain input, and the bypass input is another
circuit (the attenuator and its DC block at rfin, with M1's gate held), so its impedance differs. A
fourth network would take three more parameters that no row reads, so the bypass terms are referred
to the one network instead. With T the voltage at rfin over the source's EMF (pad included), rho is
|T_bypass| / |T_model|, a_byp is A rho and a3_byp is the cascade's real term times rho^2. The model
then gives the bypass range's secondary voltage and its IM3 against the source's EMF, so its gain
from the source and its IIP3 in available power are the transistors', while its gain over V(rfin) is
off by rho. en_byp is fitted through the same network as the others, so the noise figure holds too.
The bench prints rho as byp_transfer_db.

In bypass the mixer sets the cascade, and the switch path's own cubic term is about a fifth of
b3 A^2 at tt. The path's own IM3 rises by only 2.25 dB/dB from -10 to -5 dBm a tone at tt and
2.51 dB/dB from -5 to 0 dBm, so its term falls with drive (-0.048, -0.032 and -0.024 1/V^2). Before
the path's tap moved from lga to rfin the slopes were the same, and there the IM3 read within 0.1 dB
with 5 ps steps and with 250 ns of settling, so this is the path's own behaviour and not the
transient's floor. The block run is therefore taken at -5 dBm, the model's own bypass drive, so that the fitted
term belongs to the drive at which the model is read. Taken at -10 dBm it would lower the bypass
IIP3 by about 0.3 dB. The whole chain's IM3 in bypass rises 2.9 dB/dB from -10 to -5 dBm
(doc/twotone.rst), and its IIP3 at -5 dBm on transistors, 18.74 dBm at tt, lies 0.14 dB above the
model's 18.60 dBm.

c1 is the fundamental of 0.5 (tanh((V_ip - v_th) / v_sw) - tanh((V_in - v_th) / v_sw)), where
each phase is a pulse from 0 to 0.8 V, a quarter period wide at its 50 % level, with 60 ps edges and
a 408.997955 ps period, computed over one period of 65536 points. It tends to 2 sqrt(2) / pi when
v_sw is small.

g_mix uses one output's load at 10 MHz, which is rl, cl, 5 kohm (half of the differential baseband
resistor) and 0.5 pF in parallel. en_hg and en_lg are set so that the model's own input network, with
the bench's 150 fF pad and the 50 ohm source at 290 K, gives the fitted noise figure. in_if is set so
that two uncorrelated currents, one at each output of a pair, give the noise bench's mixer and load
densities across the pair. If zin_im is zero or positive, lin carries the reactance and cin is zero.
If it is negative, lin is zero and rin and cin form the parallel equivalent.

Model bench
-----------

The ``model`` bench of signoff/toubal.toml runs ``python -m toubal.modelbench`` once at each corner.
It runs every deck of benches/model/ and benches/noise.sp in its own folder, with the corner's kit
header and netlist and the top level of cells/toubal_rx.spice, and stops with an error when a run, a
record or a fit fails. Every transistor deck drives the four LO phases from one 50 ohm source each,
loads each IF pair with the baseband filter input, and returns vss to the bench ground through its
own bond (lvss 0.2 nH and rvss 0.05 ohm, deck parameters). The transistor decks are:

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
     - the mixer's conversion gain and cubic term in I and Q
   * - chain_tone.sp
     - the whole front-end at -40 dBm, RF 2.45 GHz, LO 2.44 GHz, high gain, 100 ns after 50 ns
     - the transistor conversion gain in I and Q that the model is held to
   * - benches/noise.sp
     - the noise bench, with the switches held
     - the cascade estimate and the densities that give en_hg and in_if

Bypass is run with byp and gr both high, since byp must override gr. M1 must carry under 10 uA there,
and its usual window holds in the other ranges, or the deck prints no figures.

It then writes the card, runs the model's single tone in high and low gain, its two-tone at
-40 dBm a tone in high gain, -30 dBm in low gain and -5 dBm in bypass, and the model's noise in high
gain (fe_noise.sp), and prints the figures below. Gains and IIP3 are each the lesser of the I and Q
channels. The model's bypass IM3 stands about 50 dB under its tones at -5 dBm and far over the
model's floor. The model's own decks include the header's options, temperature and supply but not the
kit or the cells, which they never use.

fe_noise.sp runs .noise on the compiled model from the noiseless 50 ohm source to the I pair. With
loip held at 0.8 V and the other phases at 0 V, it reads the input-referred density at 2.45 GHz.
With every phase at 0 V no RF reaches the IF, and it reads the pair's own density at 2.45 GHz and at
10 MHz against a test current across the pair. The 2.45 GHz part of the pair's own density, referred
through the held gain, is taken out of the input-referred density, which leaves s_lna. nf_db is then

.. math::

   F = 1 + \frac{S_{lna}}{S_{src}} + \frac{S_{if}}{2 G_c^2 S_{src}}

with S_src = 4 k 290 K 50 ohm, S_if the pair's own density at 10 MHz and G_c the model's high-gain
conversion gain from the source's EMF, as in the cascade estimate (doc/noise.rst). nf_card_db is the
same figure worked out from the card's en_hg and in_if, and the two agree only while the model's noise
statements do what the card says.

.. list-table::
   :header-rows: 1

   * - figure
     - source
     - meaning
   * - hg_iip3_dbm, lg_iip3_dbm, byp_iip3_dbm
     - model
     - IIP3 at the RF pin in each range, lesser channel
   * - gain_err_db
     - model and transistors
     - model less transistors, high-gain conversion gain, lesser channel against lesser channel
   * - nf_db
     - model
     - DSB noise figure of one channel in high gain, from the densities of fe_noise.sp through the
       model's own conversion gain from the source's EMF (doc/noise.rst)
   * - nf_card_db
     - fit
     - the same figure from the card's en_hg and in_if, printed beside it
   * - noise_lna_nv, noise_if_nv
     - model
     - square roots of s_lna and of the pair's own density at 10 MHz, in nV/sqrt(Hz)
   * - nf_cascade_db
     - schematic or extraction
     - the noise bench's cascade estimate in the same run, for comparison
   * - nf_err_db
     - both
     - nf_db less nf_cascade_db
   * - hg_gain_db, lg_gain_db, step_db
     - model
     - conversion gains and step from the model's single tones
   * - chain_hg_gain_db, iref_ua, id_m1_ma
     - transistors
     - the whole chain's conversion gain and bias
   * - byp_transfer_db
     - fit
     - 20 log10(rho), the bypass input's transfer from the source against the model network's
   * - fit_*
     - fit
     - every parameter of the card

Results
-------

These figures are from ``signoff sim signoff/toubal.toml model --corner tt --out build/work/m1`` and
the same command at ss_cold (``--out build/work/m1_ss_cold``), with the mixer core extracted and every
other block as its schematic. The run at tt took 765 CPU-seconds, of which the mixer's settled
two-tone is about 360, the LNA's three two-tones about 285 (99 of them in bypass) and the whole
chain's single tone about 81. The bypass two-tones of the LNA and of the model and the bypass .ac add
about 104 CPU-seconds a corner.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
   * - hg_iip3_dbm (model, lesser channel, dBm)
     - -7.33
     - -8.29
   * - lg_iip3_dbm (model, lesser channel, dBm)
     - 2.26
     - -0.18
   * - byp_iip3_dbm (model, lesser channel, dBm)
     - 18.60
     - 16.72
   * - hg_gain_db, model (dB)
     - 27.27
     - 26.99
   * - chain_hg_gain_db, transistors (dB)
     - 27.28
     - 27.00
   * - gain_err_db
     - -0.010
     - -0.009
   * - nf_db, model (dB)
     - 4.95
     - 5.09
   * - nf_cascade_db, schematic with the core extracted (dB)
     - 4.67
     - 4.68
   * - step_db, model (dB)
     - 14.15
     - 13.45
   * - byp_transfer_db (dB)
     - 1.99
     - 2.27

.. list-table::
   :header-rows: 1

   * - parameter
     - fitted at tt
   * - rin, lin, cin
     - 32.5 ohm, 0.220 nH, 0
   * - en_hg, en_lg, en_byp
     - 0.328, 1.079 and 2.366 nV/sqrt(Hz)
   * - a_hg, a3_hg
     - 8.402, -10.57 1/V^2
   * - a_lg, a3_lg
     - 1.646, 16.47 1/V^2
   * - a_byp, a3_byp
     - 0.4136, -0.0395 1/V^2 (the block's own 0.329 and -0.0315 at -34 degrees, referred by 1.99 dB)
   * - g_mix, b3
     - 8.536 mS, -1.453 1/V^2
   * - v_th, v_sw
     - 0.4 V, 83.9 mV
   * - i_dc
     - 0.341 mA
   * - rl, cl
     - 867.3 ohm, 4.60 pF
   * - in_if
     - 12.7 pA/sqrt(Hz)

The mixer's IM3 lies within 7 degrees of its fundamental in both channels at tt (cubic terms -1.47
and -1.45 1/V^2 in I and Q), while the LNA's lies at -37 degrees in high gain, 60 degrees in low gain
and -34 degrees in bypass. In bypass the mixer sets the IIP3: b3 A^2 is -0.157 1/V^2 on V(rfin) at
tt, against the switch path's own 0.032. At ss_cold b3 grows to -2.16 1/V^2, which takes the bypass
IIP3 down by about 1.9 dB.

Model decks
-----------

Both model decks are in benches/model/ and use the same source, pad, four-phase LO, baseband loads
and bond wires as the transistor benches. Each holds its time step to 2 ps and writes its record
with ``linearize``.

.. list-table::
   :header-rows: 1

   * - deck
     - parameters
     - record
   * - fe_tone.sp
     - gain_range, bypass
     - fe_tone.txt, rf_pin, if_i and if_q, 50 to 150 ns, one tone at 2.45 GHz and -40 dBm, LO
       2.44 GHz
   * - fe_twotone.sp
     - gain_range, bypass, pin_dbm
     - fe_twotone.txt, rf_pin, if_i and if_q, 50 to 450 ns, two tones of pin_dbm each, LO
       2.445 GHz

Checking the decks
------------------

``make modelcheck`` runs both decks with cards of known parameters and compares them with the
model's own formulas, in each channel. The cards have A 10 and a3 -2 in high gain, A 2 and a3 -1 in
low gain, A 0.4 and a3 -0.5 in bypass, g_mix 20 mS, b3 -0.8, v_th 0.4 V, v_sw 0.1 V, rl 860 ohm and
cl 4.5 pF, with 48 + 12j ohm at the input in high gain and 45 - 20j ohm in low gain and bypass. The
bypass runs hold gr high, so they also check that byp overrides it. The IIP3 is compared with the
cascade, where c3 = a3 + b3 A^2 on x and the intercept amplitude sqrt(4 / (3 |c3|)) is referred to
the source through the input network. The floor is the same run with a3 and b3 set to zero. Three
noise runs with loip's phase held ON check en_hg, en_lg and en_byp against a 2.4 dB noise figure,
and a fourth checks that in_if alone gives sqrt(2) in_if times one output's load across the I pair
at 10 MHz. It is not part of CI. These figures are from the model (``make modelcheck``):

.. list-table::
   :header-rows: 1

   * - check
     - deck
     - model
     - formula
     - allowed
   * - conversion gain, high gain, I and Q (dB)
     - fe_tone.sp
     - 36.113
     - 36.117
     - 0.05
   * - conversion gain, low gain, I and Q (dB)
     - fe_tone.sp
     - 22.139
     - 22.143
     - 0.05
   * - conversion gain, bypass, I and Q (dB)
     - fe_tone.sp
     - 8.160
     - 8.163
     - 0.05
   * - IIP3, high gain at -40 dBm, I and Q (dBm)
     - fe_twotone.sp
     - -8.009, -8.008
     - -7.956
     - 0.3
   * - IIP3, low gain at -30 dBm, I and Q (dBm)
     - fe_twotone.sp
     - 4.966, 4.968
     - 5.012
     - 0.3
   * - IIP3, bypass at -5 dBm, I and Q (dBm)
     - fe_twotone.sp
     - 13.252, 13.250
     - 13.265
     - 0.3
   * - IM3 over floor, high gain, I and Q (dB)
     - fe_twotone.sp
     - 71.7, 79.5
     - at least 40
     -
   * - IM3 over floor, low gain, I and Q (dB)
     - fe_twotone.sp
     - 65.7, 73.5
     - at least 40
     -
   * - IM3 over floor, bypass, I and Q (dB)
     - fe_twotone.sp
     - 98.8, 106.6
     - at least 40
     -
   * - noise figure, high gain, low gain and bypass (dB)
     - noise run
     - 2.400, 2.399, 2.399
     - 2.400
     - 0.01
   * - I pair density of in_if = 10 pA/sqrt(Hz) at 10 MHz (nV/sqrt(Hz))
     - noise run
     - 10.112
     - 10.112
     - 1 %

The IIP3 reads about 0.05 dB under the cascade because each IM3 product is paired with a fundamental
2.5 MHz away on the IF pole's slope. The model decks tie the model's vss to the bench ground, because
its fitted input network and gains are taken from the pin against that ground with the transistor
decks' ground bond inside them. With the bond in the model decks as well, the single-tone gains moved
0.12 dB in high gain and 0.30 dB in low gain off the formula.
