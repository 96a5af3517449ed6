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
       ac bench reports Q and gain as the worse of code 13 and that code.
       f0 without trim stays at code 13.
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
       by hand for thd and replica (`make crossings`). Both hold: THD -50.3
       and -56.9 dB at fast_cold, -53.2 and -59.0 dB at fast_cold_rhigh
       (50 kHz and 12.5 kHz ranges), replica margin 86.8 and 54.3 degrees.
     - `signoff sim crossings/kimos_crossings.toml thd` and `replica` with
       `--corner fast_cold` and `--corner fast_cold_rhigh`, 2026-12-25
