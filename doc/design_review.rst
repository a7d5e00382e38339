Design review
=============

The plan was reviewed against the specification before any circuit was drawn. Each finding below gives
the case that failed, its severity, the fix that went into the plan and the bench, row or run that now
answers it. Figures are from `signoff sim signoff/toubal.toml BENCH --corner C` on the schematic, with
the wire loads, as of this landing. Rows named in the last column are judged by `signoff run` at every
corner unless the row says otherwise.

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
     - Rd1 and Rd2 (res_high_po) across the windings set R1 and R2 and hold the mode Q near 4 to 6. The
       ratio is set at the simulated gain peak.
     - Bench ratio, rows ratio_peak_inside and ratio_against_formula: at tt the peak is at n1/n2 0.615
       against the formula's 0.664 (7.3 %), 0.9 dB above the least-loss ratio, and 5.4, 4.8 and
       11.0 % at ss_cold, ss_hot and ff_cold. Bench s11, rows lna_peak_frequency and
       lna_single_peak: one peak, at 2.42 GHz at tt, 2.33 GHz at ss_cold and ss_hot and 2.48 GHz at
       ff_cold. Row conv_gain_hg: 33.1 dB at tt, 32.6 to 33.8 dB over the corners.
   * - F2
     - M3 on M1's gate node with its channel present in high gain loads g, costing Gm, NF and low-gain
       S11.
     - serious
     - M3 is AC-coupled by its own MIM, biased from vb3, pulled to vss in high gain. Lg is tuned
       between the two ranges.
     - Rows s11_hg and s11_lg: -10.7 and -10.6 dB at tt, -10.4 and -9.6 dB at ss_cold. Row nf_lna:
       2.17 dB at tt with the low-gain branch attached, and removing only its own noise gives 2.11 dB
       (bench noise, nf_db_no_lg). A scratch copy with the whole branch deleted gave 1.85 dB against
       2.03 dB, with the earlier M3 of W 120, and was not repeated for the present M3.
   * - F3
     - M1's current, dumped in low gain, returns through the bond wire and pc into the primary and moves
       the step.
     - serious
     - C1 goes across the winding (pri to pc). M2d drains into its own node, fed through 125 ohm and
       decoupled by 3.6 pF.
     - Row gain_step: 13.8 dB at tt, 13.0 dB at ss_cold, 13.1 dB at ss_hot, 16.1 dB at ff_cold. The
       crossing run with the bond wire at 0.5 nH and 2 nH is not run yet and stands in signoff/pending.
   * - F4
     - Mixer headroom at hot, low supply: RL's drop is largest at ss_hot, and the LO lifts csp and csn.
     - serious
     - RL drop near 0.4 V at tt, PMOS bleed into csp and csn, vblo from a replica.
     - Row mixer_headroom (at least 50 mV): 222 mV at tt, 158 mV at ss_cold, 182 mV at ss_hot, 250 mV
       at ff_cold. The fast, hot, low-supply crossing run is not run yet (pending).
   * - F5
     - A bench that starts from .op, or a settle time against the loop's own final value, passes a
       dead bias. A start-up device that doesn't release steals current.
     - serious
     - The startup bench ramps vdd from zero, then drops and raises en, and measures against the design
       value. Every bench prints iref and M1's current.
     - Row bias_startup: 0.94 us at tt, 0.96 us at ss_cold, 0.96 us at ss_hot, 0.94 us at ff_cold. The
       leftover start-up current is under 2 pA. Rows iref_BENCH (12 to 30 uA) and m1_current_BENCH
       (2 to 8 mA) on all seven benches.
   * - F6
     - With near-lossless ports mu sits at about 1.04 at 0.1 GHz and 1.0003 at 10 GHz.
     - serious
     - Rd2 across the secondary gives real loss up to 10 GHz.
     - Row lna_stability: mu_min 1.121 at tt, 1.121 at ss_cold, 1.120 at ss_hot, 1.121 at ff_cold. At
       tt mu is 1.121, 2.24 and 1.200 at 0.1, 2.45 and 10 GHz in high gain, and 1.121, 2.22 and 1.204
       in low gain.
   * - F7
     - 500 ns transients for offset samples and two-tone records in CI came to about 98 whole-chain
       runs.
     - serious
     - A 200 ns single-tone record after 50 ns of settling, 60 ns offset samples with the LO only, and
       no two-tone record in CI.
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
     - Stretch row if_offset: 3-sigma of 7.3 mV over 50 fixed-seed samples at tt.
