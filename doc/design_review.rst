Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and the first cut was
reviewed again by reading its netlists and re-running its benches. Each finding below gives the case
that failed, its severity, the fix and the bench, row or run that now answers it. Unless a line says
otherwise, figures are from one run on the final circuit, `signoff sim signoff/toubal.toml conv s11
noise stab startup ringdown replica ratio --corner tt,ss_cold,ss_hot,ff_cold`, which simulates every
block as its schematic with wire loads except the mixer core, which is its extraction. Rows named in
the last column are judged by `signoff run` at every corner unless the row says otherwise.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it shows
   * - F1
     - The balun gain taken from the ideal-transformer formula: with coil losses alone the coupled pair
       has a mode Q near 23, a MIM corner detunes it by 8 to 10 dB, and gain rises with the ratio, so
       there is no optimum.
     - serious
     - Rd1 and Rd2 (res_high_po) across the windings set R1 and R2 and hold the loaded Q near 3. The
       ratio is set at the simulated gain peak.
     - Bench ratio, rows ratio_peak_inside and ratio_against_formula: the peak lies at n1/n2 0.682
       against the formula's 0.679 at tt (0.37 %), 0.27 dB above the least-loss ratio, and within
       0.04 to 0.61 % at the other corners. Bench s11, rows lna_peak_frequency and lna_single_peak:
       one peak, at 2.40 to 2.46 GHz. Row conv_gain_hg: 26.96 to 27.63 dB.
   * - F2
     - M3 on M1's gate node with its channel present in high gain loads g, costing Gm, NF and low-gain
       S11.
     - serious
     - M3 is AC-coupled by its own MIM, biased from vb3, pulled to vss in high gain. Lg is tuned
       between the two ranges.
     - Rows s11_hg and s11_lg: worst -9.99 and -9.81 dB (ss_cold). Row nf_lna: 2.44 dB at tt. A
       scratch copy of the noise bench with the whole low-gain branch deleted gives 2.17 dB, and
       removing only the branch's own noise gives 2.38 dB (doc/notes.rst, "Noise figure without the
       low-gain branch").
   * - F3
     - M1's current, dumped in low gain, returns through the bond wire and pc into the primary and moves
       the step.
     - serious
     - C1 goes across the winding (pri to pc). M2d drains into its own node, fed through 64 ohm and
       decoupled by 7.2 pF.
     - Row gain_step: 13.08 to 15.53 dB, 13.91 dB at tt. `make crossings` repeats conv at tt with the
       vdd bond wire at 0.5 and 2 nH: 13.90 and 13.92 dB (doc/crossings.rst).
   * - F4
     - Mixer headroom at hot, low supply: RL's drop is largest at ss_hot, and the LO lifts csp and csn.
     - serious
     - RL drop near 0.4 V at tt, PMOS bleed into csp and csn, vblo from a replica.
     - Row mixer_headroom (at least 50 mV): 246.9 to 291.8 mV. At the fast, hot, low-supply crossing, and at the
       three other crossings, every row is met (`make crossings`, doc/crossings.rst).
   * - F5
     - A bench that starts from .op, or a settle time against the loop's own final value, passes a
       dead bias. A start-up device that doesn't release steals current.
     - serious
     - The startup bench ramps vdd from zero, then drops and raises en, and measures against the design
       value. Every bench prints iref and M1's current.
     - Row bias_startup: 0.91 to 0.96 us. Row startup_leftover: at most 9.1e-6 % of iref. Rows
       iref_BENCH (12 to 30 uA) and m1_current_BENCH (2 to 8 mA) on every bench.
   * - F6
     - With near-lossless ports mu sits at about 1.04 at 0.1 GHz and 1.0003 at 10 GHz.
     - serious
     - Rd2 across the secondary gives real loss up to 10 GHz.
     - Row lna_stability: mu_min 1.094 at every corner. At tt mu is 1.094, 5.67 and 1.33 at 0.1, 2.45
       and 10 GHz in high gain, and 1.094, 5.35 and 1.34 in low gain. See also R6.
   * - F7
     - 500 ns transients for offset samples and two-tone records in CI came to about 98
       whole-chain runs.
     - serious
     - A 200 ns single-tone record after 50 ns of settling, 60 ns offset samples with the LO only, and
       no whole-chain two-tone record in CI. The model bench's two-tone records are block runs (the
       LNA with the LO at rest in each range, and the mixer), three of 450 ns at each corner.
     - The wall time of `.ci/run` is given in the closing record of each landing.
   * - F8
     - mixer_io needs inp and inn, mixer_core must expose csp and csn, and bias must give vb3 and vbp.
     - minor
     - Ports added in the plan.
     - The cells carry these ports, and every bench runs the whole top level.
   * - F9
     - res_high_po's head mismatch dominates short RL units and sets the IF offset.
     - minor
     - RL is one 8 um wide unit per side.
     - Stretch row if_offset: 3-sigma from -7.1 to 6.5 mV over 50 fixed-seed samples at tt (`signoff
       sim signoff/toubal.toml offset --corner tt`).

Findings on the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it shows
   * - R1
     - The LNA gave 26 dB to the secondary against its 20 dB budget, so high-gain IIP3 was -14.7 dBm
       at tt on transistors and the chain was 2 dB compressed at -20 dBm.
     - serious
     - Rd1 cut to 130 ohm and Rd2 to about 235 ohm, L2 moved to the new gain peak (4.4 nH), C1 and C2
       retuned. The LNA gives 20.2 dB from rfin to the secondary at tt.
     - `make twotone` (doc/twotone.rst, mixer core extracted): high-gain IIP3 -8.11 dBm at tt and
       -9.72, -9.63 and -9.74 dBm at ss_cold, ss_hot and ff_cold (-40 dBm a tone), against the target
       of -12 dBm, and low-gain IIP3 0.92 dBm at tt. Conversion gain is 26.96 to 27.63 dB (row
       conv_gain_hg). The model bench (``signoff sim signoff/toubal.toml model --corner
       tt,ss_cold,ss_hot,ff_cold``, model fitted to that corner's block runs) gives a high-gain IIP3
       of -8.16 dBm at tt and -9.13 to -9.42 dBm at the other corners (rows iip3_hg and
       iip3_hg_stretch), and a low-gain IIP3 of -0.49 to 2.21 dBm (row iip3_lg).
   * - R2
     - Replicas at the wrong finger width and drain voltage: M1 +32 % at ff_cold, M5 and M6 +39 %, the
       quad 20 % off, the vblo mirror with 0.5 mV of headroom at ff, 85 C, 1.62 V.
     - serious
     - Every replica uses 5 um fingers, M1's and M5's sit under cascodes that follow d1 and csp, and
       the vblo mirror is a wide, low-density pair.
     - Bench replica, rows replica_m1, replica_m5, replica_m6 and replica_m7 to replica_m10 (at most
       10 %): M1 -4.0 to -2.2 %, M5 and M6 -0.2 to 3.9 %, the quad -0.9 to 3.8 %. Supply power in
       conv: 13.59, 8.43, 11.06 and 17.82 mW at tt, ss_cold, ss_hot and ff_cold.
   * - R3
     - Low gain at -8 dBm was 2.3 dB compressed, M1 rectified to 9.7 mA and the 125 ohm dump feed
       collapsed.
     - serious
     - Dump feed 64 ohm with 7.2 pF, M3 at 20 uA/um over a 56 ohm Rdeg. The lower LNA gain also
       relieves the mixer.
     - Conv bench, low gain at -10 dBm, rows lg_compression (at most 1 dB) and lg_large_headroom (at
       least 50 mV): 0.05 to 0.35 dB and 124.7 to 210.7 mV.
   * - R4
     - The two-tone plan put IM3 on second-order products, and the conv LO period left the IF 269 Hz
       off.
     - serious
     - Tones at 2.455 and 2.4575 GHz with the LO at exactly 408.997955 ps over 400 ns. The
       measurement refuses a plan whose IM3 bin meets DC, a fundamental or a second-order product.
     - tests/test_measure.py refuses the first plan and two other colliding ones; benches/twotone.sp
       runs the new plan (doc/twotone.rst).
   * - R5
     - The measurement took the first value column as the IF, so a record with the RF first gave
       -42.07 dBm and exit 0.
     - serious
     - Records are written with wr_vecnames, and toubal/measure.py selects rf_pin and if_diff by name
       and refuses a record without them.
     - tests/test_measure.py: records with the columns in either order give the same figure, and
       records without names or with other names are refused.
   * - R6
     - Stability was shown on a two-port only, and a conv transient with ``.options interp`` had
       diverged to volts at 5.3 GHz.
     - serious
     - Bench ringdown kicks rfin, the primary and vdd with 0.5 pC each, LO at rest. It found the
       supply tank (1 nH bond wire, bare MIM decoupling) left 0.068 of its peak after 10 ns, so half of
       the decoupling now has a 90 ohm series resistor per unit.
     - Row ringdown_decay (at most 0.01): 1.8e-4 to 3.2e-4, worst on the primary kick. At tt the rfin,
       primary and vdd kicks leave 8.7e-6, 2.2e-4 and 5.1e-5. The interp divergence was numerical
       (doc/notes.rst, "Supply ringing after a kick"). A fourth kick into the vb replica's follower
       loop, row replica_loop_damping (swing back at most 0.2 of the undershoot): 0.040 to 0.076.
   * - R7
     - The LNA's gain peaked 70 MHz under the band at the slow corners, and gain was measured at
       2.45 GHz only.
     - minor
     - The balun retune put the peak at 2.40 to 2.46 GHz.
     - Bench s11, row lna_droop (at most 2 dB): 0.03 to 0.11 dB.
   * - R8
     - The start-up leftover current was printed but not held, and F2's figure came from an earlier M3.
     - minor
     - A row on the leftover current, and F2 re-measured.
     - Row startup_leftover (at most 1 %): at most 9.1e-6 %. F2 above.

Findings on the signed-off design and the plan for the modes
------------------------------------------------------------

The signed-off two-channel design was reviewed again by reading its cells, benches, layout script,
model and fit, and by transistor runs of its own. The plan for the quadrature four-phase mixer, the
bypass range and the drawn LNA core was reviewed before the four-phase core was built. The findings
that belong to the four-phase mixer are answered below. U1, U4, V1 and V2 belong to the bypass range
and the drawn LNA core and are answered in the next section. Unless a line says otherwise, figures come from
``signoff sim signoff/toubal.toml BENCH --corner C`` on the four-phase circuit, with the mixer core
simulated as its extraction and every other block as its schematic with wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it shows
   * - T1
     - Every bench tied vss to the bench ground while vdd came through a bond wire. The input's real
       part rests on a 0.3 nH Ls, so 0.5 nH in the return would have put S11 near -7.8 dB.
     - serious
     - Every deck returns vss through its own bond (lvss 0.2 nH, rvss 0.05 ohm). With the bond in,
       the input's real part fell to about 25 ohm, so Ls was raised to 0.5 nH. A sweep of Lg from 6.8
       to 8.0 nH left it at 7.2 nH.
     - Rows s11_hg and s11_lg: -11.96 and -12.94 dB worst, at ss_cold (were -9.81 dB). Crossing at
       tt with a 0.5 nH return (toubal/crossings.py): -10.56 and -13.56 dB. Row nf_lna: 2.61 dB at tt,
       3.34 dB at ss_hot. Conversion gain fell about 2 dB with the larger Ls (row conv_gain_hg,
       27.41 dB at tt).
   * - T2
     - The model's noise was one input voltage reused in low gain, with the mixer and RL silent, and
       the cascade estimate referred the IF-side noise through the static gain, pi/2 above the
       conversion gain.
     - serious
     - nf_cascade refers the RF-side noise (LNA, balun, transconductors, bleeds) through the
       conversion gain with the switching's harmonic folding and the IF-side noise (RL, wires,
       baseband resistor) at the IF (doc/noise.rst, benches/noise.sp). The model has an input noise
       voltage for each range and an output noise current at each IF output, fitted at each corner.
     - Row model_noise (within 1 dB at tt): the model bench gives 4.84 dB against the estimate's
       4.56 dB at tt (0.28 dB), in CI's run of ``signoff run signoff/toubal.toml``.
   * - T3
     - The drawn core stacked vss, csp, ifp, ifn, csn, so csp had a neighbour on one side that csn
       lacked, and only one gate bus faced the guard ring.
     - minor
     - The four-phase core's bus stack is mirror-symmetric (vss, csp, ifip, ifqp, ifqn, ifin, csn, vss),
       with vss shields outside both gate buses, and every column and gate stub runs to the same
       level.
     - Row core_pair_capacitance (at most 1 fF), bench capdiff on the extraction: 0.164 fF on csp and
       csn, 0.075 fF or less on every other pair. A version of the drawing with one-sided dummies gave
       1.35 fF (doc/notes.rst).
   * - T4
     - M1's gate resistance was missing from the netlist, about 0.6 dB of noise figure.
     - minor
     - A 1.7 ohm series resistor (rpoly_m1) in lna.spice for 80 fingers of 5 um contacted at both
       ends.
     - Row nf_lna with it in: 2.61 dB at tt, 3.34 dB at ss_hot.
   * - T5
     - mixer_io.spice still gave Rd2 as 443 ohm and R2 near 330 ohm, and the core row drove from
       330 ohm.
     - minor
     - The comments give Rd2 231 ohm, R2 about 190 ohm and the mode at 2.70 GHz. The core bench drives
       from the loaded R2 (190 ohm differential).
     - signoff/mixer_core.toml, row core_conversion_gain: 8.95 to 9.07 dB over the four corners
       (extracted).
   * - U2
     - Both extractions, the modes and a mismatch bench would reach about 200 CPU-minutes.
     - serious
     - Single-tone records of 100 ns after 50 ns (RF 2.45 GHz, LO 2.44 GHz), both mismatch benches
       on the mixer alone, and .ci/run prints its CPU time and fails over 100 CPU-minutes.
     - The CPU time that .ci/run prints: 83 CPU-minutes (4939 s user, 65 s system) and 1528 s of wall
       time on 8 cores for the last tested commit. The first four-phase run took 129 CPU-minutes
       (doc/notes.rst, "CI over its CPU time").
   * - U3
     - An unsigned I/Q phase reads the Q-swapped core as 0 degrees of error.
     - moderate
     - Row iq_phase_error holds the signed phase of Q against I, wrapped to (-180, 180], less +90.
     - Fault q_phases_swapped (loqp and loqn crossed in schematic and layout) moves it to -179.99 to
       -180.02 degrees at the four corners (CI's faults check). tests/test_measure.py holds Q leading and lagging and the channels swapped. Row
       iq_phase_error: -0.011 degrees at tt.
   * - U5
     - A 1.2 V four-phase LO would lift csp and csn 0.21 V more and take the ON switch out of
       headroom.
     - moderate
     - Every bench drives 0 to 0.8 V EMF a phase, and conv prints and holds the headroom of every
       device.
     - Rows headroom_m5 to headroom_m14 (at least 50 mV): at tt, M5 and M6 308.7 and 309.2 mV and the
       switches 561.9 to 566.8 mV while ON.
   * - V3
     - Two-tone records after 50 ns of settling drifted into the IM3 bins.
     - minor
     - The transistor two-tone settles 250 ns and the model's mixer block two-tone 100 ns, every LO
       phase starts at its mean so that the switch bias needs no settling (doc/notes.rst), and the fit removes a drift before it reads the tones. Tests with a
       drifting record of known IM3 are in tests/test_fit.py and tests/test_measure.py.
     - ``make twotone`` (doc/twotone.rst): high-gain IIP3 -7.34 dBm at tt and -8.11 to -8.27 dBm at
       the other corners, low-gain 2.39 dBm at tt. The model bench gives -7.40, -8.39, -8.47 and
       -8.13 dBm in high gain and 2.31 dBm in low gain at tt (CI's run of ``signoff run
       signoff/toubal.toml``).

Bypass range and drawn LNA core
-------------------------------

These findings are answered on the three-range circuit with both cores drawn. Unless a line says
otherwise, figures come from ``signoff sim signoff/toubal.toml BENCH --corner C`` with both cores
simulated as their extractions and every other block as its schematic with wire loads. The
configuration's full four-corner run is CI's ``signoff run signoff/toubal.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it shows
   * - U1
     - A bypass switch biased at vdd/2 opens on the signal's peaks, and a DC block on one side only
       leaves it with no gate drive.
     - serious
     - The attenuator's series arm and a switched shunt come ahead of the switch, so its channel sees
       about a quarter of the pin voltage. DC blocks sit on both sides, the channel is held at vbs
       (about 0.25 V) through 20 kohm, and the gate is driven through 20 kohm. The path taps rfin
       through its own DC block (doc/notes.rst, "M1 came back slowly after the bypass").
     - Rows bypass_gain, bypass_compression, power_bypass and s11_bypass (bypass bench, s11 bench),
       and bypass_iip3 (model): model bypass IIP3 +18.60 dBm at tt and +16.72 dBm at ss_cold, the
       transistor two-tone +18.74 dBm at tt (doc/twotone.rst). Bypass S11 -19.6 dB at ss_cold.
   * - U4
     - M1's gate recovers through 20 kohm, so 2 % of its current takes 0.5 to 0.6 us, and low gain
       no longer sits near 15.5 dB.
     - minor
     - The 1 us row stands and the bypass is centred on the low gain as built.
     - Row mode_change_settling (modes bench): 0.08 % at tt on the schematic LNA core.
   * - V1
     - Low gain drew 21.1 mW at tt.
     - moderate
     - M3 carries 3.6 mA at the same density over 180 um. Its gate bias stays on in every range.
     - Row low_gain_power (at most 20 mW at tt): 19.65 mW at tt. conv prints the high- and low-gain
       power and the bypass bench the bypass power at every corner.
   * - V2
     - vb3's step kicked g through Cc3 and left an 11 to 20 dB gain hole for about 100 ns after low to
       high gain.
     - moderate
     - vb3 holds its value in every range, and M3 is switched at its source. A 1 um nfet lifts M3's
       drain in high gain so that M3 has no channel on g. Entering bypass, the cascode drives fall
       before bp rises. Leaving bypass, and between high and low gain, the drives are not interlocked
       and both paths can conduct briefly.
     - Rows mode_change_settling, m3_off_high_gain and m1_off_bypass (modes bench). ``make modes``
       (doc/modes.rst) records the IF gain against time with both cores extracted at tt and ss_cold.
       High to low gain settles within 0.5 dB in 70 ns. The sequence (high, low, bypass, high) holds
       no low to high gain edge, so the case of this finding itself is not recorded. Bypass to high
       gain is still about 1 dB low after 600 ns because M1's gate returns from vss through 20 kohm
       (doc/notes.rst), with no fix tried yet.
   * - W1
     - The model's noise figure was worked out in Python from the card, so row model_noise held with
       the Verilog-A noise statements deleted.
     - serious
     - The model bench runs .noise on the compiled model (benches/model/fe_noise.sp) and builds nf_db
       from the simulated densities (doc/model.rst). Fault model_noise_removed deletes the model's
       noise sources.
     - Row model_noise: 0.321 dB at tt, with the card's own figure 5.6146 dB beside the simulated
       5.6150 dB. With the fault applied to a copy and the model compiled again, nf_db is 0.14 dB and
       the row reads -5.15 dB, missed. The bench took 394 CPU-seconds at tt against 456 before,
       because the model's decks no longer load the kit (``signoff sim signoff/toubal.toml model
       --corner tt``).
   * - W2
     - The two-tone drift fit of toubal/measure.py left the IF tones' harmonics and the fifth-order
       products out, and they leaked through its cubic drift into the IM3 bins.
     - moderate
     - Every product up to fifth order is fitted with a drift of a straight line and one settling
       exponential (doc/notes.rst, "Two-tone drift fit biased by a higher-degree polynomial").
     - tests/test_measure.py on records of known IM3 with third harmonics 9.5 dB under IM3, every
       fifth-order product and 150 ns or 30 ns of settling: within 0.002 dB against a 0.01 dB
       tolerance, where the earlier fit missed by 0.07 to 2 dB.
   * - W3
     - conv's LO leakage of -128 dBm came from a perfectly symmetric core; 15 whole-chain mismatch
       samples reached -92.4 dBm, so the row could not see the leakage that sets a zero-IF
       receiver's self-mixing.
     - moderate
     - The receiver IP, with its LO made on chip, is run over 10 fixed-seed whole-chain mismatch
       samples at tt, and the leakage into rfin's source is read at the LO and at twice the LO.
     - Rows lo_leakage_mismatch and lo2_leakage_mismatch (ip_mismatch bench, at most -60 dBm at every
       sample): -106.6 to -73.8 dBm at the LO and -109.8 to -74.3 dBm at twice the LO
       (``signoff sim signoff/toubal.toml ip_mismatch --corner tt``, lo_gen and every block but the
       cores as schematics, both cores extracted). The same samples give a sigma of 0.32 dB on
       high-gain gain and 0.50 mW on power.
   * - W4
     - Over 15 whole-chain mismatch samples at tt, iref ran 17.2 to 22.7 uA and M1 3.08 to 4.33 mA,
       and one ss_cold sample of the datasheet's run fell under the 12 uA window.
     - moderate
     - Every device of the beta multiplier and every mirror of pg and nref is L 2 at twice its width,
       four times the area. The vbmix mirror is 195 um to hold M5's current on its replica
       (doc/notes.rst, "Reference spread over mismatch").
     - Row iref_mismatch (bias_mc bench, 30 fixed-seed samples at tt and ss_cold, every sample inside
       12 to 30 uA): 18.90 to 21.04 uA (sigma 0.53 uA) at tt and 13.16 to 14.93 uA at ss_cold, against
       a sigma of 0.99 uA before. Stretch rows m1_current_spread and dc_power_spread print the sigma of
       M1's current (0.24 mA) and of the operating point's power (0.53 mW) at tt, and ip_gain_spread
       and ip_power_spread that of the receiver IP's high-gain gain and power over the ip_mismatch
       bench's 10 samples (``signoff sim signoff/toubal.toml bias_mc --corner tt`` and ``--corner
       ss_cold``, schematic with both cores extracted).
   * - W5
     - .ci/run failed a run over 6000 CPU-seconds, so the machine's load decided a landing, and two
       faults reran conv at every corner.
     - moderate
     - .ci/run prints its CPU and wall time against a 100-minute budget and fails on neither. The
       decode faults are caught on the decode bench's operating points (M3's share of the LNA's
       current in high gain, M1's current in bypass), and the Q swap on the core's own signed I/Q
       phase (signoff/mixer_core.toml). The offset bench reads each sample's IF offset with no RF
       and then its I/Q imbalance, in place of the offset and iq_mismatch benches.
     - Rows decode_m3_high_gain and decode_m1_bypass: the decode bench took 3.9 CPU-seconds at tt,
       and in a patched copy each fault missed its row (47.2 % against at most 1 %, 3679 uA against
       at most 40 uA). A run of the offset bench took 44.9 CPU-seconds at tt against 18.3 and 27.2
       for the two benches it replaces (doc/notes.rst). The CPU time that .ci/run prints, in each
       closing note.
   * - W6
     - image_rejection_db raised a math domain error for equal gains and 180 degrees of phase error,
       which a Q-swapped sample gives.
     - minor
     - It holds each sideband to a least share of their sum, so such a pair reads the floor of
       -200 dB.
     - tests/test_measure.py: the floor at plus and minus 180 degrees, and a Q-swapped record through
       ``python -m toubal.measure mismatch``.

LO generator
------------

These findings were made on the plan for the LO generator, before lo_gen was drawn as transistors.
Figures come from ``signoff sim signoff/lo_gen.toml BENCH --corner C`` (lo_gen as its schematic,
the mixer core extracted, the front-end's bias cell, balun and mixer passives as their schematics)
and from ``signoff sim signoff/toubal.toml conv_ip --corner C`` for the whole receiver IP.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it shows
   * - L1
     - The LO runs in every range, and four NOR2 drivers into 100 fF a phase drew 5.84 mW at tt, so
       the plan's lo_gen came to 8 to 10 mW against a 20 mW limit already holding 13.4 mW.
     - serious
     - lo_gen has its own supply vddlo and enable lo_en. Its power is a row (lo_gen_power, at most 5
       mW at tt), and the receiver IP's high-gain power on vdd and vddlo together is a row
       (ip_power_hg, at most 20 mW at tt). conv_ip prints every range's power by domain.
     - Missed: lo_gen_power reads 10.08 mW at tt and ip_power_hg 23.58 mW (13.48 mW on vdd, 10.09 mW on
       vddlo, conv_ip bench), both pending with their attempts in doc/notes.rst. The switch width, the
       first lever of the plan, was not changed, because the mixer core is drawn and every locked row
       rests on it.
   * - L2
     - Identical gates wired in operand order put the I phases 56 ps wide and the Q phases 97 ps at
       tt, 9.8 degrees of I/Q error.
     - serious
     - Each gate takes its phase's start signal on the upper transistor of its stack and its end
       signal on the lower one, so each of ci, cib, cq and cqb drives one input of each kind.
     - Row lo_spacing (phase centres against a quarter period, within 2 ps): -1.86 to 0.32 ps at tt,
       ss_hot, sf and fs; at ss_cold the phases do not come every period and the row is not measured
       (pending).
   * - L3
     - Open-loop CMOS edges move the crossing by 6.7 mV a ps of rise-to-fall skew, -97 to +69 mV
       over the corners.
     - serious
     - A duty loop trims the gates' pull-down footers alike on all four phases, and the converters
       have their own loop on the divider's 50 % duty. lo_gen's rows are judged at sf and fs besides
       tt, ss_cold and ss_hot.
     - Missed: lo_crossing reads 231 to 276 mV under vlx, and the widths at the commutation level 29.7
       to 39.7 % at tt, sf and fs, because the drivers' edges are as long as a phase (pending,
       doc/notes.rst, "LO generator joined into one leaf").
   * - L4
     - A DC-coupled drive would need an upper rail of 1.62 to 1.75 V, at or above the lowest supply.
     - serious
     - The coupling MIMs and the gate resistors to vblo stay. The drivers' last stage runs between
       vddlo and a rail at vddlo - Vs held by an lvt PMOS follower with 9 pF on it, and Vs is 20 uA
       of the front-end's reference (pin ilo of the bias cell) through poly like vblo's shift.
     - Rows lo_off_gate_rest (gates within 10 mV of vblo with lo_en low) met at all five corners, and
       ip_gain_hg reads 25.25 dB at tt through the receiver IP (lo_en and conv_ip benches). The
       crossing itself is missed (L3).
   * - L5
     - A running divider would turn the long benches into RF transients of hundreds of CPU-minutes.
     - serious
     - startup, replica, ringdown and modes stay on toubal_rx with the bench's LO. The lo_en bench
       holds lo_en low for 20 ns with the bias settled, then raises it.
     - Rows lo_start_iref (iref after the edge within 2 %): 0.39 to 0.44 % at the five corners, with a
       kick of about 9 % at the edge (iref_kick_pct). Row lo_start_order is missed at every corner:
       the drivers' rail comes up in about 0.13 us, so 60 ns after the edge the phases are not yet
       full (pending).

Statements in the documents
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it shows
   * - D1
     - Four statements beyond the figures. Range changes called break-before-make, a low-gain rise
       called compression, pull-downs under 1 uA, and I/Q phase at ss_cold shown met.
     - minor
     - Narrowed or withdrawn.
     - None: documents and comments only.
