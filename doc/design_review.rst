Design review
=============

The plan of DIDO-BIQUAD was reviewed before any design work, from the specification and the plan
alone. Each finding below is a fault shown with a concrete case. The plan was fixed before the
circuit was drawn up, and every fix is in the circuit. A second reading of the plan added two
cases (R1 and R2), which were run against the first cut.

Present results come from runs of ``signoff sim signoff/biquad.toml BENCH --corner CORNER`` on the
schematic of the whole circuit on 2026-12-25, unless the row names a block bench. Rows that are
not met stand in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 12 30 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, present result
   * - DR1
     - binding row
     - f0_10k at the slow or fast corner, worst of 30 samples. Error factors that multiply were added, and the tail ratio of 10 ± 3% took the spread past the 1.5 window.
     - f0 is budgeted as a product per range. The range ratio is set on f0 by large units in the tree, with the same tail devices in both ranges, and each range is centred from its own slow and fast runs.
     - f0_100k and f0_10k with 30 samples at every corner, and the tail ratio of the bias block bench. Met at every corner: worst of 30 samples 83.9 to 114.7 kHz and 8.38 to 11.40 kHz. Nominal 97.27 kHz and 9.77 kHz at tt, a range ratio of 9.95. Project row tail_ratio holds the tree's ratio to 10 ± 1%.
   * - DR2
     - binding row
     - q_100k and q_10k at the slow corner, worst of 30. Small loop units through two mirrors gave ±9 to 11%, and their poles alone raised Q to about 1.10.
     - The three Q-setting units have four times the area and no NMOS turn-around, and their lag is cancelled inside the unit.
     - q_100k and q_10k with 30 samples, loop_pm rows, and the OTA bench. Met at every corner: worst of 30 samples 0.905 to 1.091 (100 kHz range) and 0.892 to 1.103 (10 kHz range), after the tail units were enlarged (note on Q spread). Unit phases are in DR13.
   * - DR3
     - binding row
     - f0_10k and q_10k at the slow corner. OTA2 absorbs the DC error of zl (9 to 10 nA with a fixed 100 nA follower bias) against a 19 nA tail, and f0 falls to about 7.5 kHz.
     - zl's DC error is budgeted at 2.7 nA at the worst of 30 samples, the follower bias follows the range (about 45 nA in the 10 kHz range), and zl is matched to its sink.
     - the follower block bench with 30 samples, and the 10 kHz rows. Project row zl_error_10k: −2.16 to 1.54 nA over 30 samples at the three corners, against ±2.7 nA.
   * - DR4
     - binding row
     - noise_bp at the typical corner. A recount with the PMOS thermal factor and a second mirror bank on the bp path gives 0.99 nA against 1 nA.
     - No second mirror bank on the bp path. The output units sit on a small output pair of their own.
     - noise_bp. 0.78 nA at tt (limit 1 nA).
   * - DR5
     - false pass
     - noise_bp read zero because .noise takes a node voltage and each output pin was held by an ideal source.
     - The next stage is a noiseless 10 kΩ to vdd/2 with 0.5 pF, and the output current is read by a current-controlled source.
     - tests/test_noise_sense.py: 1 MΩ on a held pin reads 0.127 nA rms against 0.129 nA, and a bench without the sense gives no figure. Both pass.
   * - DR6
     - binding row
     - tf_phase and ap_phase_f0. bp and ap equal −1 at f0, so a wrapped phase reads +177° where −180° is meant.
     - iin is positive into the pin, outputs are read with + at the pin, phases are unwrapped from the low end, and each phase error is wrapped into (−180°, 180°].
     - tests/test_measure.py at ±179.9° and with a 180° sign swap, which fails. Both pass.
   * - DR7
     - misleading row
     - tone_five judged lp and hp with tones at f0/4 and 4 f0, where their ideal gain is 0.064.
     - Tones at f0/2 and 2 f0, each output judged where its ideal gain is 0.3 or more.
     - tone_five. 0.51 dB at tt (limit 1.5 dB).
   * - DR8
     - binding row
     - settle_range at the slow corner. A range-scaled vcm moves 70 mV on a step, and a peak detector reads that DC shift as amplitude.
     - vcm comes from a fixed branch, and the settling time is taken from a one-period quadrature amplitude at 100 kHz.
     - settle_range, and a test of the measurement on a tone with a decaying DC step (passes). 33.6 us at tt and 41.8 us at ss_cold (limit 50 us). vcm moves by 0.08 mV on a range step (bias block bench).
   * - DR9
     - false result
     - any AC, noise or loop run whose operating point fails falls back to a short transient and reports figures of an unsettled circuit.
     - Every AC, noise and loop deck prints v(n1) − v(vcm) and v(n2) − v(vcm), bounded at ±40 mV by rows of the project, and the start-up file gives the fallback a 3 ms transient.
     - the ``op_*`` rows of signoff/biquad.toml. Every ``op_*`` row holds at every corner, within 31 mV at the worst sample. One sample of the 10 kHz AC run once failed its operating point during the first cut and was not seen again.
   * - DR10
     - estimate
     - idd_10k stretch. A fixed 1.0 uA follower made the 10 kHz estimate impossible.
     - The follower bias scales with the range and the tree is split into fixed and range-scaled parts.
     - idd_100k and idd_10k. 0.93 uA in the 10 kHz range and 5.38 uA in the 100 kHz range at tt.
   * - DR11
     - estimate
     - the OTA budget assumed n = 1.29 where the model gives about 1.17.
     - Numbers corrected, n measured by the OTA bench.
     - OTA bench: n = 1.24 (100 kHz range) and 1.22 (10 kHz range), gm 2.99 uS from a 192 nA tail, typical corner.
   * - DR12
     - binding row
     - tf_gain, tf_phase and ap_phase_f0. Output units on the slow loop diodes lag the follower's copies by about 15° at 2 f0, and ap at 2 f0 is a difference of such terms.
     - Each OTA has a second pair with small fast diodes for the output units, and the follower runs at a higher bias in the 100 kHz range.
     - tf_gain, tf_phase, ap_phase_f0, and the OTA bench (output units lag 1.8° at f0 and 3.7° at 2 f0, typical). tf_gain 0.58, 0.59 and 0.88 dB, tf_phase 11.7°, 10.9° and 14.0°, ap_phase_f0 −187.9°, −187.1° and −189.2° at tt, ss_cold and ff_hot.
   * - DR13
     - binding row
     - tf_gain and tf_phase. Compensating the loop units' lag by the damping ratio fixes Q only, and uncompensated Q is about 1.3.
     - Each Q-setting unit cancels its diode lag with a lead capacitor that tracks the MOS corners.
     - OTA bench: the loop and integrating units are within 0.4° at f0 and 0.8° at 2 f0 in both ranges at the typical corner. q and tf rows. Project rows ``unit_phase_*`` hold each unit within ±2° at f0 in both ranges at every corner (largest 1.29° at ff_hot).
   * - DR14
     - binding row
     - tf_phase 15.7° at the fast corner from the follower alone, because the well-matched zl diode puts its pole below 2 MHz at 200 nA.
     - The follower runs at about 300 nA in the 100 kHz range. Its output diode and copies were later made small and fast at fb/16, so that their mismatch stays small in nanoamps although it is large in per cent (note on follower phase).
     - follower block bench and tf_phase. Follower copies lag 3.8° at f0 and 7.6° at 2 f0 (tt). tf_phase as in DR12.
   * - DR15
     - binding row
     - f0_10k at the slow corner, worst of 30, centred at 9.60 kHz: 7.88 kHz. The product left out zl's error and the lag left in the loop units.
     - Product corrected (nominal 9.70 to 9.92 kHz), and the lag cancelled inside the units.
     - f0_10k. Nominal 9.81 kHz at the typical corner. Worst of 30 samples 8.38 kHz at ss_cold.
   * - DR16
     - false pass
     - cf_loop_pm run in one range only, while the follower's input pole differs 6.7 times between ranges.
     - cf_loop prints the margin for each range, and the lead zero of the regulating amplifier is set by a diode's 1/gm that follows the bias.
     - cf_loop_pm at 1 pF and 10 pF, both ranges. Worst of both ranges and both photodiodes 54.1° at tt, 52.8° at ss_cold and 56.5° at ff_hot.
   * - DR17
     - estimate
     - noise_bp recounts to 0.89 nA with the loop pair's input noise.
     - Budget 0.90 nA.
     - noise_bp. 0.78 nA at tt (limit 1 nA).
   * - DR18
     - limit choice
     - tf_gain, tf_phase and tone_five drafted at 1 dB, 15° and 1 dB would reject the few degrees of lag that remain after cancellation.
     - Locked at 1.5 dB, 20° and 1.5 dB. A missing term or a swapped sign still misses them widely.
     - tests/test_measure.py: a missing output term and a swapped sign fail the comparisons of five and tone. Both pass.
   * - R1
     - binding row
     - The benches set no mean photocurrent. A photodiode only sources current, so a tone needs a mean at least as large as its peak, which OTA2 must absorb at DC. This lowers gm2 by 1 − (I/It)², and a 30 nA mean exceeds OTA2's tail in the 10 kHz range before a range step.
     - Every bench carries a mean photocurrent at least as large as its tone (30 nA in the 100 kHz AC rows, 3 nA in the 10 kHz rows, 30 nA under the 30 nA tone of the range step). No sink removes the mean before n1 yet, so the mean that the 10 kHz range accepts is a datasheet limit.
     - every row with the means above. Fixed in the benches. The sink is still open and listed as mean_photocurrent_sink (note on the mean photocurrent).
   * - R2
     - binding row
     - gm1 moved f0 as well as Q, because OTA1's damping pair also drove the integrating path, so ω0² = gm1 gm2/(C1 C2). Raising gm1 by 44% moved f0 from 100 kHz to 120 kHz.
     - Damping and output pairs sit on tail line nb1, and both integrating paths (OTA1 into n2, OTA2 into n1) on nb2, so D = s² C1 C2 + s C2 gm1 + gm2².
     - project rows gm1_step_f0 and gm1_step_q (core block bench, nb1 tail raised by 44%). Fixed: f0 moves by 0.40% to 0.44% and Q falls to 0.69 to 0.71 at the three corners.
