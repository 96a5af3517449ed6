=========================
kimos design review table
=========================

1 Review of the plan
====================

The plan was reviewed before circuit work by hand calculation, and a second
time against the written plan for four further cases. The table below holds
every case that was shown to fail, the fix taken, and the bench or run that
now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The buffers sit inside the resonator (f0 goes as the root of gS gA, Q
       as the root of gA/gS). A follower with its body at VSS has a gain near
       0.85, so at slow the trim would need a code below 0 and f0 misses by
       8 to 13 %.
     - misses f0
     - Buffers with a loaded gain of at least 0.97 at every corner, a
       follower with body tied to source in deep n-well for S and a flipped
       voltage follower for A.
     - buffer_gain_s and buffer_gain_a, the project's own rows on the loop
       bench's loaded gains at every corner; trim and q rows
   * - 2
     - The peak current in R4 and the net X current of S and B is 50 mV/R.
       A class-A X stage biased at 0.48 uA runs at 65 % modulation.
     - THD margin
     - Class-AB X stages in S and B, able to deliver three times the peak.
     - thd rows
   * - 3
     - The noise weights were under-counted (R5 with the root of 5, Z of A
       with 2, the LP buffer with 4), so the 50 kHz range reached 53 to 80 uV.
     - misses noise
     - Banks of 40 pF and 160 pF with R = 80 kohm, class-AB X stages, and a
       per-node allocation adding to 38 uV.
     - noise rows; the noise bench prints each block's share
   * - 4
     - Vc headroom is worst hot at low supply (ss, 85 C, 1.62 V, res low,
       code 0), where Vc reached 1.36 V with the unit body at VSS.
     - misses headroom
     - Corner slow_hot, and the unit p-wells tied to VCM in deep n-well.
     - vc_headroom at slow_hot
   * - 5
     - At slow_rlow after trim the unit Vov fell to about 0.11 V and each
       string's HD3 reached -47 to -50 dB.
     - THD margin
     - Typical Vov near 0.25 V, which the p-well tie allows.
     - thd rows at slow_rlow
   * - 6
     - A trim and range register had no pins, no defined state in an AC run,
       and could not be loaded between the runs of a trim search.
     - blocks the run
     - kimos_ctrl is combinational on static pins and simulated as kit cells
       in every run.
     - every whole-filter bench; the trim search steps codes through the
       decoder
   * - 7
     - The replica loop gain spreads 11 times over corners and codes, so a
       loop compensated at the nominal code loses its margin at slow, code 31.
     - misses pm_replica
     - Compensation at slow, code 31, with the margin measured at codes 0
       and 31 at every corner.
     - pm_replica and startup rows
   * - 8
     - A five-run binary search stops on either side of the target, which
       costs up to 2.2 % near code 0.
     - f0 margin
     - A sixth run at the neighbouring code, and the nearer code is kept.
     - trim rows; the search test
   * - 9
     - A ZC of stage A with the opposite sign to Z reverses the damping and
       the filter oscillates.
     - blocks the design
     - ZC carries -Ix like Z. The ac bench prints Q negative when the phase
       turns the wrong way through f0, because the magnitude alone cannot
       tell right half-plane poles from left.
     - q rows; the planted fault zc_to_c1
   * - 10
     - THD, Q and gain were judged at code 13, although the chip runs at its
       trimmed code. At slow_rlow that code is near 29 and Vov is lower, so
       THD can read 4 to 5 dB better than shipped.
     - THD margin
     - thd runs at the code found by the trim search for the corner, and the
       ac bench reports Q and gain as the worse of mid-scale (now code 15) and that code.
       f0 without trim is taken at mid-scale, code 15 since the geometric ladder.
     - thd, q and gain rows
   * - 11
     - One static code must serve both ranges. A search per range hides the
       ratio error, and the bottom plates of the switched units (about 1 pF)
       load only the 40 pF range.
     - f0 margin
     - One code chosen from the larger error of the two ranges. Bottom-plate
       capacitance to substrate is modelled in capbank (0.3 pF per switched
       unit). The range ratio enters the centre-frequency budget as its own
       term: at tt and code 13 the 50 kHz range sits 2.8 % below four times
       the 12.5 kHz range (46527 Hz and 11961 Hz in the ac bench of the
       full sign-off run at commit aa6ea57), and the one trimmed code splits
       that error between the two ranges.
     - trim rows; the search test of the larger error
   * - 12
     - The flipped voltage follower of stage A has its own shunt loop, which
       a probe between X and XS does not break.
     - stability
     - The follower's control node and shunt gate are brought out (F, FS)
       and probed; the lower margin of each stage is its phase-margin figure.
     - pm_int and pm_fb rows
   * - 13
     - No run has fast devices at -40 C, where Vov is lowest for a given
       resistance and the replica loop gain highest.
     - stability, THD
     - ff at -40 C with passives high and low is added to the crossings run
       by hand for thd and replica (`make crossings`). On the first cut both
       held (THD -50.3 and -56.9 dB at fast_cold). On commit 9db77d1 THD
       reads -47.2 and -47.9 dB at fast_cold and -44.8 and -44.8 dB at
       fast_cold_rhigh (50 kHz and 12.5 kHz ranges), and the replica margin
       86.9 and 87.4 degrees.
     - `make crossings` on commit 9db77d1, 2026-12-25 (Corner and mismatch
       record, section 3)

2 Review of the revision after the first cut
============================================

The plan was revised after the first cut's full run for a lower impedance
level, a noise allocation by stage and rows for the trim yield, and reviewed
again against its budgets. The table below holds each case of that round, numbered as in the plan's
review, with the row, test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The first cut's corners need codes 1 to 28 of 31 at 27 C, and with
       three mismatch sigmas of 2 % the linear ladder (0.75 to 1.35 of R0)
       misses both ends of the trim range.
     - misses f0 on some chips
     - Geometric ladder Rn x 1.025^(code - 15) from 0.690 to 1.485 Rn,
       mid-scale code 15 nominal, untrimmed f0 at tt within 1.5 %.
     - f0_50k_trimmed_mismatch and f0_12k5_trimmed_mismatch (8 samples at
       slow and slow_rlow), f0_50k_untrimmed_sigma and
       f0_12k5_untrimmed_sigma, and the trim bench with 8 samples at
       fast_cold_rhigh and slow_hot_rhigh in `make crossings`
   * - 11
     - The wider ladder asks 13 % less resistance at code 0, which pushes Vc
       past VDD - 0.2 V at slow_hot.
     - misses vc_headroom
     - mosres sized from slow_hot at code 0 (W/L = 0.33, a typical Vov near
       0.2 V), drawn at 3.3/10 rather than 6/20 for less X-node capacitance.
     - vc_headroom at codes 0 and 31, thd rows at slow_rlow and
       thd_50k_worst_mismatch, thd_12k5_worst_mismatch
   * - 12
     - S's buffer needs 770 uS into 64 kohm and B's X follower a pair gm
       near 160 uS, which the old 45 and 15 uA budgets cannot hold.
     - budget
     - S 50 uA, B 25 uA, 145 uA in all.
     - idd row, buffer_gain_s, the noise bench's stage shares
   * - 13
     - A range switch with its zero at 40 times the 12.5 kHz carrier lowers
       Q in that range to about 1.86.
     - Q margin
     - Top-plate switch of the switched 300 pF at about 115 ohm at slow,
       its zero near 4.6 MHz.
     - q rows in the 12.5 kHz range at every corner and q_12k5_slow_3sigma
   * - 14
     - THD terms had no rule for adding them, and eight elements added as
       they stand give -39.7 dB.
     - budget
     - Each term referred to BP through its own path and added in amplitude,
       held under -50 dB (Corner and mismatch record, section 4).
     - thd rows, thd_50k_worst_mismatch and thd_12k5_worst_mismatch
   * - 15
     - After the supply ramp, a change to the 12.5 kHz range under a carrier
       drove BP to the rails, because the open units held no charge.
     - blocks range changes
     - Open units parked by a long device on a replica of their Z node's DC
       level (PARK, a follower finger at the buffer's density), switched in
       by a top-plate switch.
     - range_excursion and range_settle at every corner (range bench)
   * - 16
     - The 50 kHz response departs from second order, so the definition of
       f0 moves the trim by half a code.
     - f0 margin
     - The ac bench prints the -3 dB geometric mean, the gain peak and the
       180 degree point.
     - f0_spread_50k and f0_spread_12k5 at every corner
   * - 17
     - The kit's NMOS current sources stay near 0.5 pA/rtHz at 1 uA even in
       strong inversion, which eats the noise goal.
     - noise goal
     - NMOS Z-path devices degenerated, PMOS in strong inversion with long
       channels, bias gates filtered.
     - noise_50k and noise_12k5, with the noise bench's stage and device
       group shares (Output noise attempts, attempts 5 to 7)
   * - 18
     - A reviewer's estimate of 60 s of loading per ngspice start would put
       the run past 30 minutes; the first cut's run contradicts it.
     - not a fault as measured
     - The trim search predicts the code from one run at code 15 on the
       geometric ladder and needs three runs instead of six.
     - the full run's time in the README; tests/test_trim_search.py

3 Review of the distortion and range-change revision
====================================================

One case of this round, numbered as in the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Soon after power-up the parked units still charge, and a change to
       the 12.5 kHz range moves BP further than the signal; the range bench
       starts settled.
     - datasheet overstated
     - Datasheet sections 2 and 10 give the condition.
     - pending item range_from_power_up
