=====================
TOLUMA design review
=====================

1. Scope
========

The plan was reviewed before design by reviewers who had no part in it, working concrete cases by hand from the kit's model files. A second reading of the plan and the specification added two cases on calibration (C1 and C2). Integration of the first transistor-level release added findings R11 to R15, each shown by a simulation. A review of the first release's netlists and benches, and a second review of the revised plan, added R16 to R32 (section 3). The second release's changes to the LNA bias, the trim DAC and the replica went to one more reviewer who saw only the specification and the changed plan (section 4), a review of the second release itself added R40 (section 5), and the third release's model, logic flow and records added R49 to R57 (section 6). Each table gives the failing case, its severity, the fix taken, and the test or run that covers it. Runs named ``record-*`` are Makefile targets outside CI whose output is kept in ``doc/records``. Figures are from the schematic unless a row says extracted.

2. Findings
===========

The findings are listed below in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - Square-law sizing overstates gm/Id, so M1 falls short of gm and the search pins at code 15.
     - Sizes from the kit's own gm/Id at L = 0.15 um. The kit gives about 9.5 /V at 31 uA/um, above the planned 6.5 /V, so RL, Rf and R_rep were set for gm of about 98 mS.
     - Operating-point table at tt (``make record-optable``, TOLUMA operating points, section 1); frontend, sparams and noise at tt in CI.
   * - R2
     - serious
     - A beta multiplier of long devices leaves the untrimmed gm.R out of the DAC's reach at the cold corners.
     - The transconductor is nfet_01v8 at L = 0.15 um and the LNA's current density. The DAC steps 0.06 I_nom from 0.52 I_nom.
     - calibration at every corner and 20 samples in CI, printing gmr_untrimmed_pct, code_a, code_b and sat.
   * - R3
     - serious
     - A gate level made from a current times a resistor collapses the replica tail at ss_cold.
     - Gate level from a diode at the replica's density plus a fixed drop; the strings hang from low-impedance taps and only nfet sinks set their current.
     - ``make record-headroom`` at ss_cold and ss_hot.
   * - R4
     - serious
     - With Cf = 2 pF the feedback turns capacitive at 0.1 GHz and K falls below 1.
     - Cf = 11 pF; RF starts 1 us after done while the gate settles.
     - sparams (K and delta from 0.1 GHz) at every corner in CI; frontend prints the gate voltage at done and at the start of RF, and row frontend_gate_settling.
   * - R5
     - serious
     - A kdV string fed from bias_gen does not follow the replica common mode, so the comparator trips off target away from the middle code.
     - The k string hangs from a dummy load carrying a DAC current. The comparator compares through a resistive summer (R11), which removes the remaining common-mode dependence.
     - ``make record-trip`` at ss_hot and ff_cold with the code forced to 0, 8 and 15.
   * - R6
     - serious
     - The drop on RL leaves the LNA drain in triode at ss_hot.
     - A pfet bleed from the DAC carries about half of M1's current.
     - frontend prints lna_drain_v at every corner (stretch row lna_drain_headroom at 0.6 V).
   * - R7
     - serious
     - Each search truncates, so the held code errs by up to one LSB.
     - Held word a + b + 1 in half-LSB steps with a half-LSB DAC cell.
     - ``make test-logic``: the gm_cal test sweeps the crossing from 0.05 to 14.95 codes both ways, with and without offset.
   * - R8
     - serious
     - The comparator offset keeps its sign through a swap that only exchanges the replica outputs.
     - The swap exchanges the gate drive and the kdV polarity, and gm_cal inverts dec.
     - calibration at every corner with 20 samples in CI; ``make record-rrep`` with R_rep scaled by 0.85.
   * - R9
     - minor
     - The CPU budget left out faults and the model's own run.
     - Faults aim at short benches. The first whole run is timed from its logs.
     - The CI run of ``signoff run``.
   * - R10
     - minor
     - The LO swing at ss_cold is 0.45 V a side rather than 0.6 V.
     - Budget 0.45 V and print it.
     - frontend prints lo_swing_v at every corner (stretch row lo_swing).
   * - C1
     - serious
     - If comparator and gm_cal disagree on the sense of dec, every bit is cleared, the LNA runs 25 % low in gm and still passes every gain row.
     - dec = 1 means gm.R above target, in both cells. The frontend is judged on done, sat and the replica gm.R at the held word.
     - Rows frontend_calibrated, frontend_unsaturated and frontend_held_gmr in CI.
   * - C2
     - serious
     - A calibration started before the bias settles holds word 31, and the LNA then runs 20 % high in gm.
     - Start must come at least 10 us after vdd reaches 1.62 V, stated in the port table.
     - startup bench (reference within 5 % 10 us after a ramp) in CI. No bench starts gm_cal early.
   * - R11
     - serious
     - The dual-pair StrongARM shared one tail between the signal and reference pairs. At tt, code 1, the replica common mode sat 67 mV above the reference, and the comparator read gm.R above target at an error of -24 %, so both searches ended at 0.
     - A summer of four 100 kohm res_high_po forms (in_p + ref_n)/2 and (in_n + ref_p)/2 for one input pair, so the decision no longer depends on the two common modes.
     - calibration in CI; ``make record-trip`` (trip within 0.7 % of kdV at codes 0, 8 and 15 at tt).
   * - R12
     - serious
     - At k = 3.5 the replica devices ran with little Vds, so gm.R stopped rising above code 11 at tt and fell at ss_hot, which a binary search cannot use.
     - k = 2 with R_rep = 200 ohm, so gm.R rises with every code step at every corner.
     - calibration in CI.
   * - R13
     - serious
     - gm_cal decided 40 ns after rep_en rose, before the replica tail had settled, so search a ended 3 codes above search b at ss_hot.
     - gm_cal waits 12 cycles after rep_en or swap changes and 3 cycles after each code step.
     - frontend at every corner prints code_a and code_b.
   * - R14
     - minor
     - The start-up transistor of bias_gen pulled the transconductor gate down at ss_cold, where the pfet gate sits below it.
     - The start-up pulls only the pfet gate, so it can only raise the current.
     - startup at every corner in CI.
   * - R15
     - serious
     - Under mismatch the comparator offset reached several codes: code_a - code_b spanned -6 to +12 codes over the 80 samples of the first release's CI run, and at ss_cold search a ended at code 15 in 10 of 20 samples (sat in 13 of 20). At 1.62 V both searches ended at code 15 without mismatch at ff, 125 °C with res low (now the locked corner ff_hot).
     - Comparator input pair 96/0.5 and latch 16/0.3 (R29). Supply dependence removed at its cause (R18). DAC law 0.06 + 0.12 code with gate-switched cells (R17, R28). R_rep raised to 0.4 of an RL unit (240 ohm), so the target is met below the pair's gm saturation at ff_hot. With 20 samples at each of the five corners both searches end between codes 5 and 11 and no sample sets sat.
     - calibration at five corners with 20 samples in CI, rows gmr_calibrated and calibration_unsaturated; ``make record-crossings``.

3. Findings on the first release
================================

The table below covers the review of the first release's netlists and benches (R16 to R27) and of the revised plan (R28 to R32).

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R16
     - serious
     - The LNA bias mirror MB (one 4 um finger, 1:80) lies outside the calibration: sigma of M1's current 6 to 8 % after calibration, and MB at Vds = Vgs against M1 at 1.0 to 1.3 V moved the ratio by 8 to 33 % over the corners.
     - MB of eight M1 fingers (1:10), sixteen (1:5) since N3. A sense amplifier drives MB's gate so that MB's drain follows M1's drain (design notes, lna rows).
     - calibration prints lna_bias_error_pct at the held word for every sample; own row lna_bias_error (at most 10 %), every corner and 20 samples.
   * - R17
     - serious
     - The replica gate-level mirror left saturation at high words (-0.072 V at ss_hot, -0.086 V at ff_hot), flattening gm.R.
     - Every DAC cell switched at its gate, pfet mirrors at L = 2 widened, replica gate level lowered (RG shorter, fixed lift from MPSG), tail doubled.
     - ``make record-dac-sweep``: every mirror's Vds - Vdsat at every word and five corners. Positive everywhere except the LNA branch at word 0 (base current only), 7 to 10 mV into triode at ss_hot and ff_hot, because its output follows M1's drain to within 16 mV of vdd there. Word 0 is never held. Listed in signoff/pending.
   * - R18
     - serious
     - The untrimmed gm.R moved with supply by 20.7 points at sf, -40 °C and 10.8 points at ff, 125 °C from 1.62 to 1.98 V.
     - The cause was DIBL in the transconductor M2 (L = 0.15), whose drain followed vdd: the reference current rose 36 % from 1.62 to 1.98 V. M2 now drains through an nfet cascode biased one Vgs plus a resistor drop above its gate; the reference moves 2 to 4 %.
     - ``make record-supply``: calibration at 1.62, 1.80 and 1.98 V at ff_hot and sf, -40 °C.
   * - R19
     - serious
     - The startup bench compared two runs of the same circuit, so a common fault gave a ratio of 1.
     - The reference is an operating point led into the on-state by .nodeset. A uic run from the forced zero state is added, and the bench prints the absolute current and the start-up node after release.
     - Rows bias_startup (three runs), startup_released (start-up node at most 0.2 V) and startup_current (20 to 100 uA) at every corner. Without the start-up device bias_startup fails (ratio about 0); with the release device's gate on vss startup_released reads 1.8 V; with R_B four times long startup_current reads 10.4 uA (scratch copies, tt). fault_circuit_startup plants the second case.
   * - R20
     - serious
     - make test-logic checked only the shape of the summary line, so held = a + b passed.
     - The target fails on a missing summary, on a count that disagrees with the cases printed, and on any failed case not listed in tests/cases/gm_cal_misses.txt.
     - ``make record-logic-fault``: on a copy with held = a + b the target fails with 442 failed cases.
   * - R21
     - serious
     - frontend recomputed the held word from its own codes, so held = a + b passed every row.
     - frontend reads the held word from the code and half lines at the start of reception and prints it beside a + b + 1; frontend_held_gmr uses the word on the lines.
     - Own row frontend_held_word (at most 0). On a copy with held = a + b it reads 1 at tt.
   * - R22
     - serious for layout
     - res_high_po at W = 1 um (bias_gen R_B, mixer Rfilt, lo_buffer Rin) cannot be drawn.
     - W = 1.41 um at the same resistance.
     - Netlists; lvs of lna_core for the drawn resistors.
   * - R23
     - serious for layout
     - Benches probed nets inside lna_core, which the flat extracted netlist renames.
     - M1's gate and the replica gate nets are ports of lna_core (gate, rep_gp, rep_gn).
     - Every bench on the extracted lna_core in CI.
   * - R24
     - moderate
     - The bleed mirror's ratio moved from 0.33 to 0.60 of M1's current over the corners.
     - Its reference copy is two M1 fingers whose drain now sits near M1's drain, and its pfet diode is 16/0.15. The bleed sets only the drain level, which row lna_drain_headroom holds.
     - frontend lna_drain_v at every corner.
   * - R25
     - moderate
     - The mixer gm device had Vds - Vdsat of 0.097 V at ss_hot.
     - Gm device 200/0.15 and switches 120/0.15 at the same current: 0.209 V.
     - compression at every corner in CI.
   * - R26
     - minor
     - The compression post accepted a missing power file, the DFT window was typed twice, benches ended references in a diode that was not the receiver's, and frontend aborted with a 5 ps maximum step.
     - The decks hand the power count and the DFT window to their post scripts, which fail on any mismatch. Each reference ends in a copy of its receiver's own diode (benches/receivers.inc). The clock of frontend falls 0.37 ps later, off the step lattice of its rising edge, so the bench completes at 10 ps and 5 ps maximum steps (design notes, section 1).
     - Measurement tests (32 cases); ``make record-fine-step``.
   * - R27
     - minor
     - Beyond the locked corners K fell to 1.10 at ff, -40 °C, 1.98 V with res high, and power reached 57.8 mW at tt, 1.98 V, 125 °C.
     - Printed in the crossing record.
     - ``make record-crossings``.
   * - R28
     - serious
     - The first release's law (0.52 + 0.06 code) could not reach ff_hot.
     - Law 0.06 + 0.12 code in units of 16 from a base of 8 and a half cell of 8, with the DAC output ratio set so that the five corners cross near codes 6 to 8.
     - calibration with 20 samples at five corners; ``make record-crossings``.
   * - R29
     - serious
     - A comparator limit in LSBs loosens as the LSB grows.
     - Comparator input pair 96/0.5 and latch 16/0.3. Offset sigma of comparator and replica pair together, at the replica gate: 2.29 mV at ss_cold and 2.35 mV at ff_hot (7.32 and 5.39 mV before).
     - Own row comparator_offset (sigma at most 3.8 mV, 20 samples, ss_cold and ff_hot) from benches/offset.sp.
   * - R30
     - serious
     - At ff_hot the calibrated current rises and the LNA drain can fall out of saturation at -25 dBm.
     - The bleed keeps the drain at 1.09 V or more at every corner.
     - Own row lna_drain_headroom, gating, at least 0.25 V (M1's Vdsat of 0.13 V plus 0.10 V of peak swing at -25 dBm) at every corner.
   * - R31
     - moderate
     - MB of four fingers only halved the sigma of M1's current.
     - Eight fingers (1:10), with the drain regulation of R16, and sixteen (1:5) since N3.
     - Own row lna_bias_error.
   * - R32
     - moderate
     - On the extracted core M1's current and gm cannot be read.
     - The bleed's source (vbleed) and MB's source (vsb) are ports; M1's current is i(ld) + i(vbleed).
     - calibration and lna_mirror on the extracted core.

4. Review of the second release's changes
==========================================

One reviewer with no part in the design read the specification, the plan and a note of the second release's changes (the LNA bias mirror and its drain loop, the bias generator's cascode, the trim DAC law, the replica load and the comparator), and worked cases by hand. The note understated some currents (the replica tail mirror ratio of 21 and the bias generator's output ratio), which N4 and N5 rest on; these two were checked against the simulated operating points. Figures in the fix column are from the schematic unless marked extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - N1
     - serious, fixed
     - M1's gate settles through RB against about 155 pF of Miller capacitance (0.77 us), and the drain loop's positive path through M1 stretches it to 1.2 to 3.3 us. A word change at done is still 10 to 18 % of M1's current off 1 us later.
     - Cf of 5.4 pF and RB of about 1 kohm cut RB times the Miller load by ten. After a step from code 7 to code 9, M1's current is within 1 % in 0.27 to 0.54 us on the schematic and 0.29 to 0.60 us on the extracted core. A smaller Cf brought K below 1 at 0.1 GHz at ff_cold.
     - Own row lna_gate_settling (gate_settle bench, at most 1000 ns) at five corners on the extracted core; make record-gate-settle.
   * - N2
     - serious, mitigated
     - The 3 % divider offset that lifts vb out of the zero state is 9 mV against an amplifier offset sigma of 2.5 mV at 1.62 V, so about 140 ppm of parts would start with the LNA off.
     - Sense pair of four times the area (128/0.5). With vb held at 0 V and the word at code 8, the amplifier's pull-up current over 20 samples is 4.99 sigma from zero at ss_cold and 5.9 to 6.2 sigma at ss_hot and ff_hot, against 3.99 to 4.64 sigma with the old pair. The divider resistors' own mismatch (1.05 mV sigma at the amplifier input) is now a third of the total. A start-up that acts only while MB's drain sits near vdd would remove the zero state, and is not built; a first try with an nfet pull-up gated from the bleed node broke the operating point in 3 to 5 of 20 samples.
     - make record-zero-state, which fails under 4.5 sigma and did so with the old pair (3.99 sigma at ss_cold).
   * - N3
     - moderate, fixed
     - MB's own mismatch (2.4 to 2.8 % sigma), the amplifier offset through the divider and the 2 % systematic drain offset put mean plus 3 sigma of the LNA's bias error at 8.5 to 12.4 %. On the extracted core 20 samples reached 10.24 % at ff_cold.
     - MB of sixteen M1 fingers (64/0.15, 1:5), and the DAC's LNA output MPL doubled to 5080/1, so M1's current stays within 0.3 % at code 8. With 20 samples on the extracted core the bias error is at most 5.66, 4.81, 6.70, 8.05 and 4.47 % at tt, ss_hot, ss_cold, ff_cold and ff_hot (``make signoff`` at commit 1db1a06, with the wider replica gate switches too), and no search ends on a rail.
     - Own row lna_bias_error (``signoff sim signoff/toluma.toml calibration --samples 20``, extracted); lna_mirror row of signoff/lna_core.toml.
   * - N4
     - not a fault
     - From the note, the replica tail would carry only 143 uA and gm.R could not reach 2.
     - The tail device is 21 times its diode, so the tail carries about 3 mA at the held word (calibration bench), and the searches end at codes 5 to 11.
     - calibration at five corners with 20 samples.
   * - N5
     - not a fault
     - From the note, the bias generator's core would take 8.3 mA and break the 50 mW limit.
     - The simulated reference is 27 to 41 uA an output; supply power at tt is 36 to 37 mW.
     - frontend power_mw at tt, row supply_power.
   * - N6
     - moderate
     - frontend starts gm_cal 105 ns after power-up, against the rule of 10 us after vdd reaches 1.62 V, so the LNA settles from power-up inside the run.
     - Kept: the run starts from an operating point at full supply, in which the bias generator is already settled (startup shows it within 0.1 % after 10 us). Settling of the LNA itself is N1.
     - startup rows at every corner; frontend.
   * - N7
     - serious, fixed
     - The sense loop had no phase-margin check. Estimated by hand at 48 to 82 degrees, the loop measured 8 degrees at ss_hot and 19 to 33 degrees at the other corners by double injection with RB of 5 kohm, because its crossover sat near MB's drain pole.
     - The smaller RB of N1 puts the gate's Miller load on vb, which becomes the dominant pole. Margin is at least 68 degrees (ss_hot) at codes 2, 8 and 15 and five corners, with crossover at 4 to 7 MHz. The probe needs a break in the loop, so it runs on a schematic copy.
     - make record-loop-gain, which fails under 45 degrees and did so with RB of 5 kohm.

5. Review of the second release
===============================

A review of the second release's benches and CI runs found the run time below. The other findings of that review are not yet taken up.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R40
     - serious, fixed
     - The clean-clone run of .ci/run took 42 minutes and 323 processor-minutes on 8 cores, which is beyond CI's two hours on a machine of 2 cores. Each comparator decision ran at 20 ps steps, frontend kept 100 ps steps through calibration and the 1.19 us wait, and compression ran its six 20 ns transients at 5 ps with RF and LO running through its search.
     - Decisions at a 200 ps maximum step, the offset search over 32 mV in 8 steps at the same 0.125 mV, frontend at a 1 ns maximum step (the LO's edges still set the steps while receiving), compression at 10 ps with RF and LO idle through its search, and operating points in ngspice's own order. With 20 samples at ss_cold on the extracted core (capacitance only) as drawn before the trim reference change, 20 ps and 200 ps gave the same codes and calibration figures in every sample, and the same offset in 19 of 20 (0.03 mV apart in one, sigma 2.825 mV at both). frontend at tt gave the same figures at 1 ns and 100 ps, and cg_db of 19.393, 19.393, 19.399 and 19.384 dB at 1 ns, 100 ps, 10 ps and 5 ps on the schematic (make record-fine-step). P1dB at tt moved by 0.009 dB from 5 ps to 10 ps and by 0.18 dB at 20 ps, so 10 ps was taken. The IF tone still drifts by 0.1 to 0.2 dB within the 10 to 20 ns window at -13 dBm, so the window was not shortened.
     - The clean-clone run of .ci/run at commit 0d0a615: 21 minutes and 159 processor-minutes on 8 cores, SIGNOFF PASS for lna_core and SIGNOFF OPEN for toluma with only the third release's rows open.

6. Third release
================

Building the real-number model, the calibration logic's bench, reset test and flow, and the records made with the model found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R49
     - minor, fixed
     - make record-logic-fault wrote its record but never printed it, because the exit inside its braces ended the shell before cat.
     - The record's commands run in a subshell, as in record-reset-fault.
     - make record-logic-fault.
   * - R50
     - minor, fixed
     - The README gave done about 1.05 us after start, which held for 3 cycles a code step. With 6 the sequence takes 70 cycles, 1.40 us at 50 MHz.
     - The README and the datasheet give 70 cycles.
     - logic_bench checks that done rises exactly 70 cycles after the first edge that samples start high.
   * - R51
     - minor, fixed
     - make record-curves labelled its S11 and NF plot as schematic, while it simulated the extracted core.
     - The label names the extracted core (capacitance only), and the target adds the compression plot.
     - make record-curves.
   * - R52
     - serious, fixed
     - A model of the LNA from fitted elements could not stand. At 4.0 GHz M1's Cgd dominates Y12, so Rf read 212 ohm and Cf 0.17 pF, and the drain's conductance exceeded any RL in series with Ld (model bench at tt, extracted core).
     - The model keeps the two-port between gate and drain at five codes and 18 frequencies, with R' as its resistive limit.
     - model_agreement in CI; tests/test_model_params.py recovers a known stage's Y, Cin and R'.
   * - R53
     - moderate, fixed
     - With the model's input noise on, the gain read from a 4 ns window moved by up to 0.5 dB between neighbouring words.
     - The model bench takes the gain with the noise off, as the transistors' transient is noiseless.
     - make record-model-sweep, which prints both.
   * - R54
     - serious, fixed
     - With no clock in the SDC, the flow's metrics gave 1e39 for both slacks, and the flow bench passed every row.
     - The flow writes check_setup to a report, and the bench fails on any warning in it or on a slack that is not finite.
     - A scratch copy without the clock, and one without output delays, fail the bench.
   * - R55
     - minor, fixed
     - The flow's helper scripts import yaml, which the project's venv ahead on PATH does not have.
     - The flow script drops every venv folder from PATH.
     - logic_flow in CI.
   * - R56
     - minor, fixed
     - The stock flow reads a derate only from the platform's own derate.tcl, so a derate given elsewhere could be lost without notice.
     - The derate is in the SDC, and the bench fails unless the final SDC carries both lines and the final report read both views.
     - logic_flow in CI.
   * - R57
     - minor, none needed
     - The swap cancels the offset only while it is small against dV. A first bench with dV of 10 mV put one search on a rail for most offsets within the budget.
     - None. dV is 53 to 136 mV over the five corners (least at ff_cold), so 3 sigma of the 3.8 mV budget is at most 21 % of dV. At the five corners' laws none of 200 offsets drawn with the measured sigma of 1.96 mV sets sat, and every calibrated gm.R lies within 4.9 % of target.
     - logic_bench over offsets within 3 sigma of the budget at the five corners' laws, with sat and the held word checked in each case; make record-model-calibration.
