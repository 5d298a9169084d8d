=====================
TOLUMA design review
=====================

1. Scope
========

The plan was reviewed before design by reviewers who had no part in it, working concrete cases by hand from the kit's model files. A second reading of the plan and the specification added two cases on calibration (C1 and C2). Integration of the first transistor-level release added findings R11 to R15, each shown by a simulation; R15 is still open. The table gives each failing case, its severity, the fix taken, and the test or run that covers it. Runs named ``record-*`` are Makefile targets outside CI whose output is kept in ``doc/records``. All figures are from the schematic.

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
     - serious, open
     - Under mismatch the comparator offset reaches several codes: code_a - code_b spans -6 to +12 codes over the 80 samples of the CI calibration run. At ss_cold, where the untrimmed gm.R is 7.8 to 19.4 % low, search a ends at code 15 in 10 of 20 samples and sat rises in 13 of 20. The held word a + b + 1 still meets the 10 % limit (worst 6.56 %, ss_cold sample 13), but with little margin.
     - Open for the next release: a comparator with a smaller input offset (larger input pair and summer) and more upward reach in the trim DAC.
     - calibration at every corner with 20 samples in CI, printing code_a, code_b and sat a sample.
