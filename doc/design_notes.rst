===================
TOLUMA design notes
===================

1. Design failures
==================

Each failure met while building the three releases is listed with its cause and the fix taken. Figures are from the schematic at the corner named, unless a row gives them for the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Failure and cause
     - Fix
   * - lna
     - gm of M1 came out near 98 mS where 65 mS was planned, because the kit's gm/Id at 31 uA/um is about 9.5 /V.
     - RL, Rf and R_rep chosen for the measured gm.
   * - trim_dac
     - Pfet mirrors at L = 0.15 um lost 25 to 30 % of their current, because their Vsd differed from the diode's.
     - Mirrors of 60 um / 0.5 um.
   * - lna
     - The drain sat at 1.03 to 1.10 V at tt with a bleed fed straight from the DAC diode, which needed a very large pfet.
     - A copy of the bias diode drives a pfet diode, which drives a 480 um bleed at half of M1's current (drain 1.18 V at tt).
   * - replica
     - gm.R stopped rising above code 11 at k = 3.5, because the 0.15 um replica devices ran with little Vds.
     - k = 2 and R_rep = 200 ohm (finding R12).
   * - replica
     - The reference ratio k moved from 3.36 to 3.53 with code, because the pfet source of the k string went into triode at low codes.
     - Both strings hang from low-impedance taps and only nfet sinks set their current.
   * - replica
     - The tail had 0.01 to 0.03 V of margin at code 0.
     - Tail of 1700 um / 1 um and a 60 mV lift of the gate level.
   * - bias_gen
     - The start-up transistor from the pfet gate to the transconductor gate reversed at ss_cold, where the pfet gate sits lower.
     - The start-up transistor sinks to vss, so it only raises the current.
   * - bias_gen
     - A transconductor copy drawn as one device with four fingers took a different model bin from the single-finger M1 in plain ngspice mode, and settled at 11.8 uA in place of 49 uA.
     - Four single-finger copies, equal to M1 in any mode; every dev deck uses the sign-off tool's ngbehavior=hsa.
   * - comparator
     - The NAND latch's input capacitance depends on the state it holds, so the StrongARM followed its previous decision at 1 mV.
     - Two matched inverters a side between the StrongARM and the latch.
   * - comparator
     - The signal and reference pairs shared one tail, so a common-mode difference between them moved the trip point by tens of percent (finding R11).
     - Resistive input summer into one pair.
   * - mixer, if_buffer
     - 0.26 V of LO feedthrough per side made the followers slew into the IF load, so the buffer lost 6.8 dB.
     - A second IF pole of 1 kohm and 64 fF after the mixer loads.
   * - lo_buffer
     - The CML pair did not steer fully with 0.3 V of input, so the LO high level sat 80 to 270 mV below vdd.
     - Pair of 100 um and 1 pF input coupling.
   * - mixer
     - The gm device went into triode at ss_hot (Vds 0.08 V), because the LO crossing level falls with vdd.
     - Switches of 60 um and a smaller LO I.R.
   * - gm_cal
     - The first decision came 40 ns after rep_en rose, before the replica tail had settled (finding R13).
     - 12 cycles of wait after rep_en or swap changes, 3 after each code step.
   * - lna
     - A bias mirror MB of one 4 um finger at Vds = Vgs, against M1 at 1.0 to 1.4 V, carried 6 to 8 % sigma of M1's current and a DIBL ratio error of 8 to 33 % that the calibration cannot see (findings R16 and R31).
     - MB of eight M1 fingers (1:10) with its drain held at M1's drain level, since widened to sixteen (see the last lna row).
   * - lna
     - An nfet follower that lifted MB's drain above its gate needed 0.7 V with body effect, so the DAC's LNA mirror went into triode at 1.62 V (MB drain at 1.57 V, ss_cold).
     - Replaced, see the next row.
   * - lna
     - A fixed lift (a code-independent current through a resistor) could not follow M1's drain with supply and code: the LNA's bias error reached 21 % at ff_cold, code 4.
     - A small sense amplifier compares a third of MB's drain with a third of M1's (RC-filtered) and drives MB's gate, so MB's drain follows M1's. A 0.5 uA pull-up on its output leaves the zero state. Bias error 1.4 to 2.0 % at the five corners without mismatch.
   * - startup bench
     - A forced on-state from .ic with uic fell back to zero when the start-up device was removed, so it could not serve as the reference.
     - The on-state reference is an operating point led by .nodeset, and only the zero-state run uses .ic with uic.
   * - compression bench
     - The file that carries the power count matched the pattern of the power files.
     - The count goes in power_count.txt.
   * - search benches
     - A clean-clone run of CI took 71 minutes, most of it in the calibration and offset benches on the extracted core. Every comparator decision is a transient from a fresh operating point, and each cost about 14 s: Newton from the initial guess failed after 100 iterations and dynamic gmin stepping took about 430 more, and 500 of the 975 time points fell in the 10 ns before the clock edge, where the circuit sits at its operating point. The offset search also spent 14 steps to reach 8 uV.
     - Source stepping at once (``option noopiter gminsteps=0``), which reaches the same operating point in 200 iterations, the clock edge at 1 ns with the decision still read 9.5 ns after it, and 10 steps of the offset search (0.125 mV at the comparator input). Calibration at ff_cold over 20 samples gives the same codes and figures to the fourth digit in 26.5 minutes of processor time against 47.5, with the machine more heavily loaded during the faster run, and two offset samples at ss_cold move by 0.011 and 0.021 mV (extracted core).
   * - comparator
     - Reading the decision 2 ns after the clock edge, in place of 9.5 ns, moved the offset of a sample at ss_cold from -0.72 to +5.22 mV. The clock edge kicks the summing nodes down from 1.41 to 0.77 V through the input pair's gates, because they sit on 143 kohm and about 30 fF, so the pair works near threshold and the latch resolves a 2 mV input only 4 to 5 ns after the edge (ss_cold, extracted core).
     - Open. gm_cal holds the clock high for 20 ns and the benches read the decision 9.5 ns after the edge, so every decision has resolved. A summing capacitor of 10 by 10 um holds the nodes at 0.99 V and resolves 2 mV within 2 ns, but slows the summing network to about 30 ns against a trial of 120 ns, and is not built.

   * - comparator
     - The offset of comparator and replica pair together, at the replica gate, was 7.3 mV sigma at ss_cold and 5.4 mV at ff_hot, set by the 2/0.15 latch nMOS and the 8/0.5 input pair.
     - Input pair 96/0.5, latch nMOS and pMOS 16/0.3: 2.29 and 2.35 mV.
   * - comparator
     - With 16/0.5 latch nMOS and weak pMOS, both latch outputs fell below the buffer threshold before the latch resolved, so the SR latch passed through q = qb = 1 and decided in about 7 ns at ss_cold.
     - pMOS 16/0.3 and a 4/0.5 tail, so the latch resolves first.
   * - mixer
     - The gm device had 0.097 V of Vds - Vdsat at ss_hot.
     - Gm device 200/0.15 and switches 120/0.15 at the same current: 0.209 V.
   * - mixer
     - A single 2.86 um mirror finger lowered the gm current by 15 % through narrow-width threshold shift.
     - The mirror diode as two 1.43 um fingers.
   * - bias_gen
     - The core current rose 36 % from 1.62 to 1.98 V at sf, -40 C, because the transconductor M2 at L = 0.15 has its drain on pb, which follows vdd.
     - M2 drains through an nfet cascode MN4 whose gate sits one Vgs plus a resistor drop above nb; the reference now moves 2 to 4 %.
   * - bias_gen
     - With a 160 um cascode the operating point at ss_cold failed gmin stepping in 3 to 7 of 20 samples, because M2 fell into triode at low current.
     - MN4 1280/0.5 and core pfets 5120/2.
   * - trim_dac
     - The series switches of the cells and of the replica mirrors sat in triode by construction, and the gate-level mirror left saturation at ff_hot.
     - Each cell and mirror is switched at its gate, so no switch carries DAC current.
   * - trim_dac
     - The gate-switched cells settle more slowly, and with 3 cycles a code step the frontend search at ss_hot ended at codes 3 and 3 where the operating-point search gave 6 and 6.
     - gm_cal waits 6 cycles a code step.
   * - replica
     - At ff_hot gm.R peaked at 2.03 near word 21 and then fell, through the pair's velocity saturation and output conductance, so one search always ended on a rail.
     - R_rep of 0.4 RL unit (240 ohm) so the target is met at a lower current, with the DAC output ratio lowered to recentre the searches near codes 6 to 8.
   * - lna
     - The sense amplifier of the MB drain loop had a zero state (vb = 0, both drains at vdd) in which its inputs are equal, so an offset could hold it there (ff_cold, one sample in 20).
     - The bottom unit of MB's divider is 3 % longer, so at equal drains the amplifier raises vb.
   * - lna
     - At word 0 the divider current exceeded the DAC's base current, so the zero state was the only solution, and the frontend's LNA stayed off at every corner.
     - Dividers of 50 kohm units at W = 0.69 um, by four.
   * - lna
     - The sense amplifier's pfet pair at L = 2 needed 1.2 V of Vsg at ss_cold, so its tail source went into triode and the loop stalled with the LNA off.
     - Pair 32/0.5 and tail mirror at L = 0.5 with lower Vsg.
   * - lna_core layout
     - The drawn DAC had widths of 40 and 52 where the schematic gave m = 40 and 52 of one unit.
     - DAC members drawn as single-finger units, counted from the table.
   * - lna_core layout
     - The gate net ran the length of the 900 um wiring channel with 104 fF to ground, and S11 on the extracted core was -7.2 to -8.4 dB.
     - The LNA, its feedback network and the bleed form one hand-placed block; gate on m4, 77 fF; S11 -10.4 to -12.9 dB.
   * - lna_core layout
     - The extracted netlist held 1390 devices, one for each finger, and calibration took 76 s a sample.
     - Wide mirrors and the replica tail drawn in fewer, wider fingers, DAC units of W = 2 at half the count: 815 devices.
   * - lna_core layout
     - The kit's MIM array generator left the plates of its members unjoined, so LVS saw ten capacitors.
     - Plates joined by the script's own m4 bus and m3 bridges.
   * - lna
     - After a word change M1's gate settled through RB (about 5 kohm) against Cf (10.8 pF) times the stage gain, about 155 pF, and the drain loop's positive path through M1 stretched that time constant. A step from code 7 to code 9 left M1's current 1 to 5 % off after 1 us, and within 1 % only after 1.06 to 1.80 us (gate_settle bench at the five corners, schematic).
     - Cf of three units (5.4 pF) and RB of 0.69 um by 1 um (about 1 kohm): 0.27 to 0.54 us on the schematic (make record-gate-settle) and 0.29 to 0.60 us on the extracted core, where MB's current alone, which follows the DAC, needs up to 0.32 us. NF rises by 0.13 to 0.24 dB on the extracted core (sparams and noise at the five corners). A Cf of two units brought K at 0.1 GHz below 1 at ff_cold.
   * - lna
     - The sense loop that holds MB's drain rang at about 40 MHz after a current step, with 8 degrees of phase margin at ss_hot and 19 to 33 degrees elsewhere (make record-loop-gain, with RB of 5 kohm). vb carried only CB and MB's gate, so the loop crossed over near MB's drain pole, which the DAC's wide pfet loads.
     - RB of 1 kohm puts the gate's Miller load on vb, which becomes the dominant pole: crossover 4 to 7 MHz and at least 68 degrees of margin at ss_hot. An 8 uA amplifier tail, tried first, gave 64 degrees with the old RB but slewed the gate so slowly that conversion gain at the ff_cold_reshigh crossing fell to 2.2 dB, so the tail stays at 30 uA.
   * - lna
     - The sense amplifier left the zero state (vb at 0 V, M1 and MB off) only by the 3 % divider step, 4.0 sigma of its own offset at ss_cold over 20 samples (make record-zero-state).
     - Sense pair of 128/0.5 in place of 32/0.5: 5.0 sigma at ss_cold and 5.9 to 6.2 sigma at ss_hot and ff_hot. Loop margin at ss_hot falls from 68 to 54 degrees.
   * - trim_dac
     - The frontend bench on the extracted core held a gm.R 10.47 % off its target at ss_hot, because gm_cal probed the replica before it had settled. The L = 2 pfet mirrors put about 60 pF of gate on pbias against 1 to 2 mS of diode gm, so a code step settled with a time constant near 90 ns and gm.R still lagged by 5 to 20 % at the probe (schematic, ss_hot). After rep_en rose, MPR and MPG took about 150 ns to pull their gates down from vdd, so the first decision read gm.R at 2.18 where it settles near 2.37 and the straight search ended at code 8 (extracted, ss_hot). At ss_cold the 1 um cell gate switches ran near threshold and left a newly switched cell gate 4.5 mV below itrim 80 ns into a step (schematic).
     - Pfet mirrors at L = 1 with the same W/L, a quarter of the gate area. At L = 1 the lower Vsd of MPL and MPG costs them current, so MPL is 2.4 % wider, which leaves the mirror row at code 0 unchanged, and MPG 1.8 % wider, which keeps MT's margin. Cell gate switches of 4 um. A code step now settles with a time constant near 20 ns (schematic, ss_hot), and the frontend bench on the extracted core holds gm.R within 1.46, 4.99, 3.77, 3.93 and 4.10 % at tt, ss_hot, ss_cold, ff_cold and ff_hot. MPL's least margin, at word 0, is 1.2 to 2.2 mV lower (schematic, make record-dac-sweep).
   * - replica
     - On the extracted core the offset of comparator and replica pair together was 3.95 mV sigma at ff_hot and 3.92 mV at ss_cold (``signoff sim signoff/toluma.toml offset``, 20 samples), against 2.74 mV on the schematic at ff_hot. The 40/0.15 pair carried about 90 % of the variance, the comparator's input pair and latch nMOS the rest. Extraction gives each 4 um finger its own threshold draw, and the kit scales the draw of a narrow, short device up, so the pair's threshold sigma rose from 2.7 mV (one 40 um device) to 3.1 mV (ten fingers).
     - Pair of 80/0.15 in the same 4 um fingers, with the tail current and the load conductance doubled, so the pair stays at M1's current density and gm.R is unchanged. The tail mirror moved to L = 0.7 (MT 4760, MTD 112, MD 100.8) so the gate area on i_tail, and with it the start after rep_en, stays as before. With 20 samples of ``signoff sim signoff/toluma.toml offset`` the offset is 2.58 mV at ff_hot and 2.59 mV at ss_cold extracted, and 2.04 and 2.05 mV on the schematic. Calibration current at tt, code 8, rises by 1.9 mA.
   * - replica
     - At the crossing sf_cold the frontend's searches ended at codes 12 and 12 and held gm.R 19.98 % above its target, where the calibration bench's operating-point search gives 8 and 8 (``signoff sim --schematic records/crossings.toml frontend --corner sf_cold``). The swap gates between the gate string and the pair's gates were 1/0.15 nfet and 2/0.15 pfet. At 1.62 V and -40 C the gate level sits near 0.9 V, where the nfet is below threshold and the pfet, its body at vdd, barely above it, so each switch had 0.1 to 1 Mohm. The charge that the pair's gates take when rep_p and rep_n move after a code step came back with a time constant near 100 ns. At the decision of trial 12 the pair's gates were 60 mV apart where the string gave 73 mV, so the comparator saw 2 mV where the settled replica gives 27 mV. At ss_cold the first decision read the pair 55 mV off its settled value and the straight search ended at code 6 against 8 (frontend deck with the replica's nodes saved, schematic).
     - Gate switches eight times wider, 8/0.15 nfet in two fingers and 16/0.15 pfet in four. At sf_cold and ss_cold every decision then sees the comparator input within 0.2 mV of that with switches twice as wide again. The frontend ends at 8 and 8 at sf_cold with held gm.R 0.84 % off on the schematic and 2.43 % off on the extracted core, and holds it within 1.01 to 3.61 % at the five locked corners, where only ss_cold moved, from 6 and 8 to 8 and 8 (schematic). At the crossings of ``make record-crossings-frontend`` it is within 4.28 %, and ss_cold_reslow moved from 7 and 8 to 8 and 8.
   * - frontend bench
     - With a maximum step of 10 ps or 5 ps the bench stopped at 540 or 400 ns with a time step too small, the trouble named at the supply branch or a bridge output. Where the circuit is quiet, the steps after a breakpoint grow in fixed ratios up to the maximum step, so the time points lie on a lattice anchored at that breakpoint. The clock's falling edge began exactly 10 ns after its rising edge, a whole number of steps on that lattice, and the steps summed to a point 1.9e-21 s short of the corner (about 280 ulps at 40 ns). ngspice then forced a step of that length, at which the capacitor companion conductances turn rounding noise into branch-current errors above abstol, so Newton never converged and every cut made it worse. The abort stayed with gear integration, with minbreak and with every XSPICE model taken out, and went away when the corner moved by 1e-17 s.
     - The clock's high time is 9.9 ns plus 0.37 ps, so no corner of the logic sources lies a whole number of maximum steps after another. The bench completes at 100, 10 and 5 ps, and cg_db is 19.377, 19.386 and 19.371 dB at tt on the schematic (make record-fine-step, which now starts from CI's 1 ns and fails when the gain at 5 ps is more than 0.1 dB from that at the first step).
   * - lna
     - The LNA's own bias error reached 10.24 % at ff_cold in one of 20 samples on the extracted core, against its 10 % row. MB's own mismatch, 2.4 to 2.8 % sigma with eight fingers, carried most of the spread, ahead of the sense amplifier's offset through the divider.
     - MB of sixteen M1 fingers (64/0.15, 1:5), four in the middle of each M1 row, and MPL doubled to 5080/1, so MB's current doubles while vb, and with it the bleed, stays. M1's current at code 8 rises by 0.3 % at tt, because the 6 uA of MB's drain divider now costs M1 five times that rather than ten (lna_mirror bench, schematic). With 20 samples on the extracted core the bias error is at most 5.66, 4.81, 6.70, 8.05 and 4.47 % at tt, ss_hot, ss_cold, ff_cold and ff_hot (``make signoff`` at commit 1db1a06, with the wider replica gate switches too), and the lna_mirror row reads at most 4.63 % (ff_cold, code 0) against 4.97 % before. pbias carries 69 % more gate area, and the frontend bench on the extracted core holds gm.R within 2.09 % at tt and 4.19 % at ss_hot. MPL's least margin, at word 0, rises by 2.8 to 5.2 mV to at least 23.5 mV (ss_hot), and every DAC device stays saturated (make record-dac-sweep).
   * - startup bench
     - The copy of trim_dac's input diode that ends the trim reference in the startup bench was one W = 2, L = 2 device where the diode has twenty. The copy gave mult=20 without m=20, and the kit's model uses mult only to scale its mismatch draw. At ff_hot the reference output sat at 1.43 V with 0.19 V across MO1, and the bench read 62.5 uA where the diode of twenty units takes 64.3 uA (startup bench, schematic).
     - The copy carries m as well as mult, so it follows the diode in trim_dac.
   * - bias_gen
     - At the crossing ff, 1.98 V, -40 C with res high the trim reference fell to 17.05 uA, under the 20 uA floor of the own row startup_current. The constant-gm current falls as 1/(mu R^2), and this crossing has both the highest mobility and the highest resistance.
     - MO1 at 1.3/10 of M4 (665.6/2 in 20 fingers) and trim_dac's input diode of 26 units in place of 20, so the DAC, the replica and the LNA's sense amplifier carry the same currents as before. The trim reference now reads 22.1 to 83.5 uA over the five corners and six crossings (startup bench, schematic, make record-crossings-startup). Supply power at tt rises by about 23 uW.
   * - calibration bench
     - On the extracted core with the 26-unit DAC input diode, source stepping failed in one decision of sample 6 at ss_cold and at ff_cold, ngspice fell back to a transient operating point, and the bench rightly exited with an error, so three calibration rows could not be judged (clean-clone run of .ci/run at commit 3f40632, lna_core extracted with capacitance only). The decks skipped Newton and gmin stepping, which had failed on an earlier design, and so had no second method.
     - The decisions and the offset bench solve their operating points in ngspice's own order: Newton, gmin stepping, then source stepping, and a failure of all three still fails the run. Both samples converge. In the 32 samples at ss_cold and ff_cold that were compared with the run by source stepping every code is the same and the gm.R figures move by at most 0.015 percentage points, and in 35 samples at ss_cold and ff_hot the offset moves by at most 0.032 mV. A calibration sample takes about 30 % less time.
   * - model
     - A first model of the LNA from fitted elements (gm, Rf with Cf, Cgs, RL with Ld, CL) gave no usable values. At 4.0 GHz M1's Cgd dominates Y12, so Rf read 212 ohm and Cf 0.17 pF against about 470 ohm and 11 pF, and at codes 4 to 15 the drain's load conductance was larger than any RL in series with Ld can give, because the bleed, the sense string and the mixer's input load the drain too (model bench at tt, extracted core).
     - The model keeps the whole two-port between gate and drain, Y at five codes and 18 frequencies, and states R' as its resistive limit. The model's conversion gain is then within 0.17 dB of the transistors' at the five corners.
   * - model bench
     - With the model's input noise on, the conversion gain read from a 4 ns window moved by up to 0.5 dB between neighbouring words, half the 1 dB row (make record-model-sweep, both columns).
     - The model bench takes the gain with the model's noise off, as ngspice's transient is noiseless on the transistors, and the sweep record gives both.

2. Bench traps
==============

The following traps of ngspice were met in the benches and are avoided there. A ``>`` in a ``let`` of a control section redirects output to a file, so comparisons use ``gt`` and ``lt``. ``round`` is not a control-language function. ``echo`` with ``>`` or ``>>`` writes a file, which is how the decks hand the DFT window and the power count to their post scripts. A row with ``samples`` runs every sample whenever its bench runs, in parallel unless ``-j`` is given. Devices in the kit's pfet at a width per finger off the manufacturing grid leave the body contact off the grid in Magic's generator, so drawn finger widths are kept on the grid. ``wrs2p`` needs a vector ``Rbase``. A shell variable written as ``$name.ext`` takes the extension into its name. ``pi`` is not defined in a ``.param`` expression. ngspice reads a ``$NAME`` in an ``.include`` line from the environment; the sign-off tool sets ``ROOT`` for its decks but not for a command bench, so ``calibration.sh`` exports it. ``reset`` restores every source that ``alter`` changed, so a control section that runs ``alterparam`` and ``reset`` sets its sources again afterwards. In ``echo``, a variable followed by a dot or an underscore takes them into its name, so names are built as ``rep_out_plus_{$code}``, and ``re`` and ``im`` are not functions where ``real`` and ``imag`` are. A one-point ``.noise`` gives scalars that cannot be indexed. Icarus Verilog 13 has no unpacked structures or associative arrays, and a string parameter passed down through ``#()`` does not bind, so the model's complex numbers are a class and its parameter file is read by a task.
