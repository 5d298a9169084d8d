===================
TOLUMA design notes
===================

1. Design failures
==================

Each failure met while building the first and second releases is listed with its cause and the fix taken. Figures are from the schematic at the corner named.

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
     - MB of eight M1 fingers (1:10) with its drain held at M1's drain level.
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

2. Bench traps
==============

The following traps of ngspice were met in the benches and are avoided there. A ``>`` in a ``let`` of a control section redirects output to a file, so comparisons use ``gt`` and ``lt``. ``round`` is not a control-language function. ``wrs2p`` needs a vector ``Rbase``. A shell variable written as ``$name.ext`` takes the extension into its name. ``pi`` is not defined in a ``.param`` expression. ngspice reads a ``$NAME`` in an ``.include`` line from the environment; the sign-off tool sets ``ROOT`` for its decks but not for a command bench, so ``calibration.sh`` exports it.
