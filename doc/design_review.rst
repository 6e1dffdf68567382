Design review
=============

The plan of DIDO-BIQUAD was reviewed before any design work, from the specification and the plan
alone. Each finding below is a fault shown with a concrete case. The plan was fixed before the
circuit was drawn up, and every fix is in the circuit. A second reading of the plan added two
cases (R1 and R2), which were run against the first cut.

Present results come from the whole sign-off run (``signoff run signoff/biquad.toml``) of the
circuit after the repairs L1 to L9 below, on the schematic before the core was drawn, on
2026-12-25, unless the row names a block bench or a make target. The figures on the extracted
core are in the last section and in the README. Rows that are not met stand in the pending list of the sign-off
configuration.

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
     - f0_100k and f0_10k with 30 samples at every corner, and the tail ratio of the bias block bench. Met at every corner: worst of 30 samples 81.99 to 114.5 kHz and 8.11 to 11.06 kHz. Nominal 96.95 kHz and 9.748 kHz at tt (bench five), a range ratio of 9.95. Project row tail_ratio holds the tree's ratio to 10 ± 1%.
   * - DR2
     - binding row
     - q_100k and q_10k at the slow corner, worst of 30. Small loop units through two mirrors gave ±9 to 11%, and their poles alone raised Q to about 1.10.
     - The three Q-setting units have four times the area and no NMOS turn-around, and their lag is cancelled inside the unit.
     - q_100k and q_10k with 30 samples, loop_pm rows, and the OTA bench. Met at every corner: worst of 30 samples 0.932 to 1.095 (100 kHz range) and 0.926 to 1.102 (10 kHz range), after the tail units were enlarged (note on Q spread). Unit phases are in DR13.
   * - DR3
     - binding row
     - f0_10k and q_10k at the slow corner. OTA2 absorbs the DC error of zl (9 to 10 nA with a fixed 100 nA follower bias) against a 19 nA tail, and f0 falls to about 7.5 kHz.
     - zl's DC error is budgeted at 2.7 nA at the worst of 30 samples, the follower bias follows the range (about 45 nA in the 10 kHz range), and zl is matched to its sink.
     - the follower block bench with 30 samples, and the 10 kHz rows. Project row zl_error_10k: −1.24 to 1.11 nA over 30 samples at the three corners, against ±2.7 nA.
   * - DR4
     - binding row
     - noise_bp at the typical corner. A recount with the PMOS thermal factor and a second mirror bank on the bp path gives 0.99 nA against 1 nA.
     - No second mirror bank on the bp path. The output units sit on a small output pair of their own.
     - noise_bp. 0.77 nA at tt (limit 1 nA).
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
     - settle_range, and a test of the measurement on a tone with a decaying DC step (passes). 23.5 us at tt and at ss_cold (limit 50 us). vcm moves by 0.08 mV on a range step (bias block bench).
   * - DR9
     - false result
     - any AC, noise or loop run whose operating point fails falls back to a short transient and reports figures of an unsettled circuit.
     - Every AC, noise and loop deck prints v(n1) − v(vcm) and v(n2) − v(vcm), bounded at ±40 mV by rows of the project, and the start-up file gives the fallback a 3 ms transient.
     - the ``op_*`` rows of signoff/biquad.toml. Every ``op_*`` row holds at every corner, within 20 mV at the worst sample. One sample of a planted fault's AC run lost its operating point to the rhigh model after the L8 repair, and the benches now carry a 10 TOhm shunt on every node (note on the lost operating point).
   * - DR10
     - estimate
     - idd_10k stretch. A fixed 1.0 uA follower made the 10 kHz estimate impossible.
     - The follower bias scales with the range and the tree is split into fixed and range-scaled parts.
     - idd_100k and idd_10k. 0.87 uA in the 10 kHz range and 5.77 uA in the 100 kHz range at tt.
   * - DR11
     - estimate
     - the OTA budget assumed n = 1.29 where the model gives about 1.17.
     - Numbers corrected, n measured by the OTA bench.
     - OTA bench: n = 1.24 (100 kHz range) and 1.23 (10 kHz range), gm 2.98 uS from a 192 nA tail, typical corner.
   * - DR12
     - binding row
     - tf_gain, tf_phase and ap_phase_f0. Output units on the slow loop diodes lag the follower's copies by about 15° at 2 f0, and ap at 2 f0 is a difference of such terms.
     - Each OTA has a second pair with small fast diodes for the output units, and the follower runs at a higher bias in the 100 kHz range.
     - tf_gain, tf_phase, ap_phase_f0, and the OTA bench (OTA1's output units lag 2.0° at f0 and 3.9° at 2 f0, typical). tf_gain 0.82, 0.56 and 1.17 dB, tf_phase 12.8°, 11.7° and 14.6°, ap_phase_f0 −188.7°, −188.1° and −189.8° at tt, ss_cold and ff_hot.
   * - DR13
     - binding row
     - tf_gain and tf_phase. Compensating the loop units' lag by the damping ratio fixes Q only, and uncompensated Q is about 1.3.
     - Each Q-setting unit cancels its diode lag with a lead capacitor that tracks the MOS corners.
     - OTA bench: the loop and integrating units are within 0.4° at f0 and 0.8° at 2 f0 in both ranges at the typical corner. q and tf rows. Project rows ``unit_phase_*`` hold each unit within ±2° at f0 in both ranges at every corner (largest 1.23°, at ff_hot).
   * - DR14
     - binding row
     - tf_phase 15.7° at the fast corner from the follower alone, because the well-matched zl diode puts its pole below 2 MHz at 200 nA.
     - The follower runs at about 300 nA in the 100 kHz range. Its output diode and copies were later made small and fast at fb/16, so that their mismatch stays small in nanoamps although it is large in per cent (note on follower phase).
     - follower block bench and tf_phase. Follower copies lag 4.1° at f0 and 8.4° at 2 f0 (docf bench, tt). tf_phase as in DR12.
   * - DR15
     - binding row
     - f0_10k at the slow corner, worst of 30, centred at 9.60 kHz: 7.88 kHz. The product left out zl's error and the lag left in the loop units.
     - Product corrected (nominal 9.70 to 9.92 kHz), and the lag cancelled inside the units.
     - f0_10k. Nominal 9.748 kHz at the typical corner. Worst of 30 samples 8.11 kHz at ss_cold.
   * - DR16
     - false pass
     - cf_loop_pm run in one range only, while the follower's input pole differs 6.7 times between ranges.
     - cf_loop prints the margin for each range, and the lead zero of the regulating amplifier is set by a diode's 1/gm that follows the bias.
     - cf_loop_pm at 1 pF and 10 pF, both ranges. Worst of both ranges and both photodiodes 57.5° at tt, 58.9° at ss_cold and 58.0° at ff_hot.
   * - DR17
     - estimate
     - noise_bp recounts to 0.89 nA with the loop pair's input noise.
     - Budget 0.90 nA.
     - noise_bp. 0.77 nA at tt (limit 1 nA).
   * - DR18
     - limit choice
     - tf_gain, tf_phase and tone_five drafted at 1 dB, 15° and 1 dB would reject the few degrees of lag that remain after cancellation.
     - Locked at 1.5 dB, 20° and 1.5 dB. A missing term or a swapped sign still misses them widely.
     - tests/test_measure.py: a missing output term and a swapped sign fail the comparisons of five and tone. Both pass.
   * - R1
     - binding row
     - The benches set no mean photocurrent. A photodiode only sources current, so a tone needs a mean at least as large as its peak, which OTA2 must absorb at DC. This lowers gm2 by 1 − (I/It)², and a 30 nA mean exceeds OTA2's tail in the 10 kHz range before a range step.
     - Every bench carries a mean photocurrent at least as large as its tone (30 nA in the 100 kHz AC rows, 3 nA in the 10 kHz rows, 30 nA under the 30 nA tone of the range step). No sink removes the mean before n1, so the mean that each range accepts is a datasheet limit.
     - every row with the means above. Fixed in the benches. f0 against the mean is measured by ``make f0-mean`` (L5), and the datasheet statement stands in the pending list as mean_photocurrent_datasheet.
   * - R2
     - binding row
     - gm1 moved f0 as well as Q, because OTA1's damping pair also drove the integrating path, so ω0² = gm1 gm2/(C1 C2). Raising gm1 by 44% moved f0 from 100 kHz to 120 kHz.
     - Damping and output pairs sit on tail line nb1, and both integrating paths (OTA1 into n2, OTA2 into n1) on nb2, so D = s² C1 C2 + s C2 gm1 + gm2².
     - project rows gm1_step_f0 and gm1_step_q (core block bench, nb1 tail raised by 44%). Fixed: f0 moves by 0.41% to 0.46% and Q falls to 0.686 to 0.704 at the three corners.

Review of the first landing
---------------------------

The review of the first landing ran the whole circuit's weak spots with benches of their own at
tt, ss_cold, ff_hot and the crossings, and found nine faults between the blocks and at limits that
no row held (L1 to L9). Each now has a project row or a run. The figures are from the same
sign-off run as above, given as tt, ss_cold and ff_hot where a row runs at all three.

.. list-table::
   :header-rows: 1
   :widths: 6 12 30 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, present result
   * - L1
     - binding row
     - settle_range at ss_cold with a 10 pF photodiode, 73.8 us against 50 us. The 10 kHz range was overloaded before the step, the pin ran to about 0.77 V, and the sink gate line (about 12 pF) was driven by one fb/8 diode.
     - A clamp holds the pin within about 0.15 V of regulation, the sink units are 0.4 um by 64 um (about 3 pF of gate line), and the line's diode takes a whole fb unit into two sink units (note on the range step with a 10 pF photodiode).
     - Project row settle_range_10p (bench settle_10p, tt and ss_cold, 50 us or less). Met: 31.7 us and 36.5 us.
   * - L2
     - function, misleading figure
     - lp stopped following a DC input at about 15 nA (10 kHz range) and 104 nA (100 kHz range) at tt, because the first mirror cut off at 2.5/8 of fb while the pin still looked regulated. The note on the mean photocurrent gave 29 nA.
     - No bypass into the turn node. The input sinks and the first mirror both carry 2.5/8 of fb, below OTA2's tail, and the clamp takes the excess (note on the follower's input range). The note was corrected.
     - Project rows input_range_100k (60 nA or more) and input_range_10k (6 nA or more), bench input_range. Met: 101.5, 88.2 and 123.5 nA, and 9.66, 8.13 and 8.21 nA.
   * - L3
     - function
     - The output pairs' NMOS turn-around cascodes sat at 2 to 67 mV against a vdsat of about 110 mV, so the outputs carried DC at zero input (bp −1.48 nA at tt, −3.94 nA at ff, 1.08 V, 70 °C in the 100 kHz range).
     - No NMOS turn-around and no cascoded diode is left in the core. The output units copy their PMOS diode against a tail-matched sink, the copies' cascodes sit on the replica lines pc and pco, every sink holds its tail cell's drain at the pair's source, and the follower's sinks sit on a replica of the regulating amplifier (notes on output DC at zero input and on the follower's DC error).
     - Project rows dc_lp, dc_bp, dc_hp, dc_br and dc_ap in each range (bench out_dc, ±1.5 nA and ±0.15 nA, 5% of the range's full scale), cascode_margin_100k and cascode_margin_10k (0 mV or more), follower_dc_100k and follower_dc_10k. All met. Largest output DC −0.70 nA (lp, ss_cold) in the 100 kHz range and −0.090 nA (lp, ss_cold) in the 10 kHz range. Least cascode margin 28 mV (ss_cold, 100 kHz range). At the crossing ff, 1.08 V, 70 °C ap read −0.159 nA in the 10 kHz range on the schematic. With the core drawn every output DC row is met at the four crossings (crossings table).
   * - L4
     - reliability
     - 300 nA for 290 us into the 10 kHz range drove the pin to 2.6 V at tt and 3.5 V at ss_cold, and lp took 250 to 300 us to come back within 2%.
     - A PMOS clamp from the pin to ground, gated by the regulating amplifier, takes the excess once the common-gate branch runs out. The branch stays below OTA2's tail, so n2 does not rail (note on the input pin during overload).
     - Project rows overload_pin_100k and overload_pin_10k (vdd less the pin voltage, 0 mV or more) and overload_recovery_100k and overload_recovery_10k (1.5 times the in-range settling or less), bench overload. Met: least margin 619 mV and 656 mV (ss_cold), recovery 1.24 and 1.24 at worst (ss_cold).
   * - L5
     - function
     - f0 of the 10 kHz range fell 0.5% to 0.9% per nA of mean photocurrent.
     - Measured in each range and stated in the datasheet. Cancelling the mean ahead of the loop is left to a mode after the specification (note on f0 against the mean photocurrent).
     - Bench f0_mean, run by ``make f0-mean`` outside CI. −0.078, −0.091 and −0.060 %/nA at 30 nA (100 kHz range) and −1.06, −1.21 and −0.82 %/nA at 3 nA (10 kHz range). The datasheet statement is in the pending list.
   * - L6
     - false result after drawing
     - The loop bench built its loop from the OTA cells and copies of C1 and C2, so a drawn core would still be judged on the schematic.
     - dido_core brings OTA2's input out on g2, tied to n2 in dido_biquad, and the loop bench breaks the loop between n2 and g2 on the core (note on the loop bench).
     - loop_pm_100k and loop_pm_10k. Met on the schematic: 52.8°, 53.8° and 51.5°, and 53.2°, 54.0° and 52.2°. Met on the extracted core (see the drawn core below): 53.1°, 54.0° and 51.8°, and 53.4°, 54.2° and 52.6°.
   * - L7
     - reproducibility
     - tools/plot_five.py needed matplotlib, which nothing installed.
     - ``make plots`` installs the plot requirements and remakes every committed plot.
     - ``make plots`` on a clean clone with an empty HOME, run with the final CI run of this repair.
   * - L8
     - estimate
     - bp spiked to about 320 nA for about 1 us after the range stepped up.
     - The tail lines ramp after a step up. The replica's follower has a current limit and a drain clamp, reaches the core's lines through 1 MOhm (rhigh), and the generator's add group is parked instead of switched (note on the band-pass peak after a range step).
     - Project rows step_peak_up and step_peak_down (bench step, tt, 60 nA or less). Met: 24.1 nA and 37.3 nA.
   * - L9
     - function under mismatch
     - tf_gain over 30 samples at tt spread from 0.70 to 3.81 dB, worst ap at f0 in the 10 kHz range.
     - The output units have no NMOS turn-around, OTA1's output pair runs at twice the damping tail with one 6 um by 1.5 um copy per tail, OTA2's output units are 3 um by 1.5 um, and the follower's first mirror is 3.5 um by 1.45 um (note on gain error under mismatch).
     - Project row tf_gain_mismatch (bench five, 30 samples, tt, 1.5 dB or less). Not met: 2.67 dB at sample 29, 10 of 30 above. Three attempts on the output units and four on the follower are recorded, and the row stands in the pending list. tf_phase is met (12.8°, 11.7° and 14.6°).

The supply limit holds after the repairs. idd_100k reads 5.77 uA at tt against 5.38 uA before
them. The output units carrying their whole tail from vdd to vss added about 0.35 uA net, the pco line
at a quarter of a tail 30 nA, and the parking of the generator group 30 nA in the 10 kHz range
only.

The crossings (ss at 1.08 V and 0 °C, ff at 1.08 V and 70 °C, ss with bcs passives, ff with wcs
passives) are run by ``make crossings`` outside CI, which writes the table in the crossings page.
Every block bench runs and meets its rows there. Of the whole circuit's rows, only dc_ap_10k
missed on the schematic, at ff with 1.08 V and 70 °C. With the core drawn, every row is met at
every crossing.

Two planted faults are caught by the sign-off run. ota1_half_copy draws one copy of OTA1's
integrating unit at half width and fails f0_100k. follower_no_lead takes the lead network (capacitor, diode and its sink) out of
the follower's regulating amplifier and fails cf_loop_pm.

The drawn core
--------------

The core is drawn by the layout script (see the layout page), passes the kit's DRC and LVS in its
own configuration (``signoff run signoff/dido_core.toml``: SIGNOFF PASS on 2026-12-25, with
core_f0_100k met at the three corners), and its extracted netlist runs in every deck of the whole
circuit. The whole sign-off run on the extracted core (``signoff run signoff/biquad.toml``,
2026-12-25) meets every locked row except model_f0, which is not built. The project row
tf_gain_mismatch reads 2.42 dB at sample 2 (10 of 30 above 1.5 dB) and stays in the pending list. The stretch row
ap_phase_f0 reads −190.7° at ff_hot, 0.7° past its window (−190.1° on the schematic).

L6 holds as planned. The loop bench breaks the loop between n2 and g2 on the extracted core, and
loop_pm_100k and loop_pm_10k read 53.1°, 54.0° and 51.8°, and 53.4°, 54.2° and 52.6° at tt,
ss_cold and ff_hot, within 0.2° of the same benches on the core's schematic.

Drawing the core brought three changes to the circuit. The fingers that the layout needs for its
common centroids are now stated in the schematic, with the bias tree's replicas to match, because
the kit's NMOS model carries a strong narrow-width effect (note on the fingers of the drawn core).
The pc replica's tail unit is 20 um long instead of 16 um, so that pc stays where it was. C1 and
C2 are 4.70 pF and 3.71 pF, which absorb the wiring of the drawn core and keep the worst samples
of both ranges inside the f0 window (note on f0 centring).

The layout fault no_substrate_ties draws the core without its ptap strips. The project's own
LU.b measurement fails on it, and the run catches it together with the two circuit faults. The
OTA1 fault now draws the core again from the patched schematic, so that it acts on the extracted
netlist.

The model and the datasheet
---------------------------

The real-number model (model page) takes its parameters from a block bench that holds n1 and n2
at vcm with the bias tree, the follower and the extracted core in place. The bench model runs the
block bench, the model and the whole circuit at the same corner. On 2026-12-25 the model's
band-pass f0 agreed with the whole circuit within 0.21%, 0.21% and 0.38% at tt, ss_cold and
ff_hot (worst of both ranges, ``signoff sim signoff/biquad.toml model``). The first model read
up to 1.9% high, because it froze each node's admittance at f0 and left out the photodiode
shunt's share of the mean (note on the model's f0 above the transistors). The OTA1 half-copy
fault moves the model's own f0 with the transistors' (86.1 kHz against 86.8 kHz at tt in the
100 kHz range), and fails the project row model_own_f0_100k at ss_cold.

The datasheet's runs brought one finding that no row held. With no photocurrent, the outputs'
DC spreads over 30 mismatch samples at tt with a standard deviation of 17.4 nA on lp and 17.2 nA
on ap in the 100 kHz range, and 1.98 nA on lp in the 10 kHz range (bench out_dc with samples,
extracted core). Each output pair sits on the same inputs as its loop pair, and at DC the loop
pair's offset sets n1 and n2, so every output carries the difference of the two pairs' input
offsets times the output pair's gm. The spread is of the order of each range's full scale. The
project's output DC rows, taken for L3, hold the nominal circuit only and are met. No repair was
made, since a shared pair would bring back the lag of L9's loop units into the outputs. The
datasheet states the spread and asks the next stage to block or cancel DC, and the pending list
carries the finding.

Review of the built specification
---------------------------------

The review of the second and third landings ran the CI of the landed circuit on a fresh clone and
its own benches on the top level's ports at the three corners and the crossings. L1 to L8 hold
there. It found four further faults (M1 to M4). The present results of M1 and M2 are from the
sign-off run of 2026-12-25 and the datasheet's run of bench out_dc with 30 samples, both with the
extracted core, and M4's from ``signoff sim signoff/biquad.toml ac_hi_10p --corner CORNER
--samples 0`` at tt, ss_cold and ff_hot on 2026-12-25, with the follower and the bias tree as
schematics and the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 12 30 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, present result
   * - M1
     - function under mismatch
     - out_dc with 30 samples at tt, extracted core. lp's DC at zero input spreads with a standard deviation of 17.4 nA in the 100 kHz range (−30.4 to 35.9 nA) and 1.98 nA in the 10 kHz range, and ap reaches 36.8 nA, of the order of each range's full scale. lp carries the offsets of four units, each a pair offset, a copy error and a tail-cell error.
     - Larger pairs, whose gate capacitance goes into C1 and C2, and larger tail cells, which cost neither supply nor a signal pole, with f0 and Q centred again. This is the plan's step 5.
     - Project rows on the standard deviation of every output's DC at zero input over 30 samples at tt, both ranges, with the budget of P4. Not yet built, and the finding stands in the pending list. Present: 17.4 nA (lp) and 17.2 nA (ap) in the 100 kHz range, 1.98 nA (lp) in the 10 kHz range.
   * - M2
     - function under mismatch
     - tf_gain over 30 samples at tt reads 2.42 dB (ap at f0, 10 kHz range) with 10 of 30 above 1.5 dB. An ideal follower still leaves 2.1 to 2.3 dB, and halving the output units' error at the same pole costs four times their current, beyond the 0.23 uA left below the supply limit.
     - Accepted as out of reach within the supply. The row keeps its 1.5 dB limit, carries the records of three attempts in its out_of_reach list (note on gain error under mismatch) and stays in the pending list, printed unmet with its best figure.
     - Project row tf_gain_mismatch. Not met: 2.42 dB at tt, sample 2.
   * - M3
     - record
     - The README called tf_gain_mismatch a locked row, while it is a row of the project's own.
     - The README says that it is the project's own row and not a locked one.
     - the README. Corrected.
   * - M4
     - stretch
     - ap_phase_f0 reads −190.7° at ff_hot, and −193° to −195° with a 10 pF photodiode at every corner (a bench of the review's own, on the schematic).
     - None required. The datasheet gives the 10 pF figure beside the 2 pF one.
     - Bench ac_hi_10p, which has no row, in the datasheet's characteristics. −195.2°, −194.4° and −196.6° at tt, ss_cold and ff_hot. Bench ac_hi read −189.8°, −189.1° and −191.0° with the same command on the same day.
   * - M5
     - record
     - The datasheet allowed 10 pF photodiodes and inputs to 88 nA with acl low, where noise, f0, Q and THD rows fail.
     - It states the 2 pF photodiode and rows' mean, and what fails beyond.
     - Datasheet, README. Corrected.
   * - M6
     - record
     - The datasheet held its characteristics with acl high, where a range step up or light fall leaves bp without signal for milliseconds.
     - Limits them to steady light at one range.
     - Datasheet, README corrected; both events in pending.

Review of the plan of steps 5 to 8
----------------------------------

A reading of the specification, the plan's steps 5 to 8, the datasheet and the netlists changed
the plan in five places without easing any requirement. The canceller's pedestal (P1) is built
with the canceller, and its present result comes from the canceller's benches, run with
``signoff sim signoff/biquad.toml BENCH --corner CORNER`` on 2026-12-25 (core extracted, other
blocks as schematics). No step that takes the others is built yet, so none has a present result
beyond the figures that the findings rest on.

.. list-table::
   :header-rows: 1
   :widths: 6 12 30 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, present result
   * - P1
     - function
     - A canceller that nulls the input DC to zero leaves the 30 nA (3 nA) full-scale tone bipolar at the follower, whose output diode passes only half a sink unit below zero (about −18 nA and −1.9 nA). Its negative peaks clip for about a third of each cycle, an estimated 9 to 11% THD, and the clipped wave's positive average pushes the servo further the wrong way.
     - The servo holds the loop's mean at a range-scaled pedestal equal to the specification's mean, a sixth of an OTA2 tail, so the loop sees the rows' own operating point at any light. A THD row on the largest mean.
     - Project row acl_thd, on 2 uA (0.2 uA) with the canceller on: 0.79%, 0.84% and 1.12% at tt, ss_cold and ff_hot, worse range, against 3%. Rows acl_f0 and acl_q hold f0 within 0.93% and Q within 0.002 of their values at the row mean at the three corners.
   * - P2
     - function
     - Q codes of 4 move by Q/(1 − 2Qθ) with the loop units' residual phase, which does not scale with nb1. From the 30-sample Q ranges at Q = 1, Q = 4 lands near 4.6 to 4.9 at ff_hot (+15 to +22%), and Q = 2 near 2.34 on the worst sample. The 0.707 code raises the nb1 line by 41%, about 0.8 uA.
     - Codes 1, 2, 1.41 and 0.707 only, each with its own damping correction where needed. The 0.707 code's supply is a datasheet figure of its own.
     - Not yet covered. The plan's step 6 takes it, with Q within ±15% of each code at three corners with 30 samples and the 0.707 code's supply in the datasheet.
   * - P3
     - function
     - One static trim code cannot centre both ranges. The ratio of the ranges' f0 is 0.991 at ss_cold and 1.035 at ff_hot, so at ff_hot the windows of scale that each range needs overlap by 0.6%, and 3% steps leave one range at −4.0% or +2.7%.
     - A code for each range (fh[4:0] and fl[4:0]) in steps of about 2%, applied by rng. The search judges both ranges with the pin state that the chip holds, and the supply at the searched codes.
     - Not yet covered. The plan's step 6 takes it, with the trim search's rows on trimmed f0 in both ranges and on the supply at the searched codes.
   * - P4
     - estimate
     - With pairs of any size, lp keeps a standard deviation of about 12 to 13 nA from its copies (6 to 8 nA) and the tail cells against the pair tails (about 4 nA each, estimated), twice the first budget of 6 nA.
     - Tail cells enlarged as well, a budget of 10 nA and 1 nA, and the floor given term by term in a design note.
     - Not yet covered. The plan's step 5 takes it with the rows of M1. Present: 17.4 nA and 1.98 nA on lp (datasheet, output DC at zero input).
   * - P5
     - function
     - In the fourth-order channel the first band-pass carries no mean and its DC spreads (−19.4 nA at the worst of 30 against −18.75 nA of room), so it clips at the second follower even without signal, an estimated 7% THD at full scale.
     - A range-scaled pedestal of about one sink unit into the second follower, removed again by matched units at the second stage's n1 and at its direct copies.
     - Not yet covered. The plan's step 8 takes it with the channel's own rows.

Reading of the drawn core
-------------------------

A reading of the layout script, the built GDS and the extraction (capacitance only) checked the place
of each of the 113 devices and found the pairs, dummies, cross-quads and output arrays drawn as planned.
It found four faults of routing and placement. The coupling figures of Y2 and Y4 were read again
from the extracted netlist of the core on 2026-12-25 and agree. Every fix lies in the layout
script, so each finding waits for the redraw of the core.

.. list-table::
   :header-rows: 1
   :widths: 6 12 30 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, present result
   * - Y1
     - function under mismatch
     - Metal4 routes placed at the median of each net's terminals cross the gates of matched devices on one side only: 10% of the gate of each loop diode copied into n1 (xota1.xddb, xota2.xdlb) while their copies are bare, 13 to 14% of one finger of xsbr, xsap1, xdoa and xota2.xslp2, and 18% of one B finger of xota2.xpo. The kit's models carry no threshold shift from metal over a gate, so no mismatch sample shows it, and in weak inversion 1 mV is about 3% of a unit's current.
     - Routes skip the spans of matched gates (a 0.2 um route fits between devices), or identical metal covers every finger of a group.
     - Not yet covered, and no simulation with the kit's models can show it. The redraw of the core takes it.
   * - Y2
     - function
     - n1's Metal3 track runs 147 um to OTA2's loop sink, placed after the output sinks, 0.3 um from hp, ap, bp and br: 5.14 fF to hp (0.11% of C1) and 2.52 fF to ap, and vcm 5.93 fF to ap. Each output carries a flat leak of Cc/C1 of the input above f0 (hp −59 dB), and a pin that leaves its hold puts Cc/C1 of its swing onto n1.
     - The n1 and n2 sinks are placed right after the pairs and the output sinks after them, with a vss track between the high-impedance tracks and the outputs.
     - Not yet covered. The redraw of the core takes it, with the coupling read again from the extraction. Present: 5.14 fF from n1 to hp, 2.52 fF from n1 to ap, 5.93 fF from vcm to ap.
   * - Y3
     - function
     - xota1.xilead has its bottom plate on n2 (about 6.7 fF of Metal5 to substrate, estimated), no substrate tie lies within 63 um of the capacitors, with the wells of the PMOS rows between, and the top plates of C1 and C2 are open to TopMetal2.
     - The bottom plate of xilead on dib, a strip of substrate ties between the upper PMOS row and the capacitors, and TopMetal2 kept off the capacitors.
     - Not yet covered. The redraw of the core takes it.
   * - Y4
     - function, misleading figure
     - At the capacitor channel n1, ddb, dib, vss, g2, dlb and n2 run 0.3 um apart over about 100 um: n1 to ddb 15.6 fF, g2 to dlb 15.4 fF, n2 to dlb 13.0 fF. The lead capacitors grow by 8 to 9%, 13 fF of OTA2's lead lands on n2 instead of g2, so the loop bench leaves that path unbroken, and C1 and C2 give up 110 fF as if all of it went to ground, while only 29 fF of n1's 109 fF does.
     - Each lead net comes down beside its own capacitor tab, with a vss or free track on both sides of n1, g2 and n2.
     - Not yet covered. The redraw of the core takes it, with loop_pm_100k and loop_pm_10k run again on the redrawn core. Present: 15.6 fF, 15.4 fF and 13.0 fF, and 29 fF of n1's 109 fF to vss.
