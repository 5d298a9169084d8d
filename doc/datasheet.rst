================
TOLUMA datasheet
================

Receive front-end for UWB ranging anchors, IEEE 802.15.4z HRP channels 1 to 3, on SKY130.

1. Description
==============

TOLUMA converts 3.1 to 4.8 GHz to a 500 MHz IF with low-side LO. A common-source LNA with resistive shunt feedback drives a single-balanced mixer with resistive loads, and two source followers drive the IF load. A CML stage squares the differential LO, and a constant-gm beta multiplier biases every block. Only nfet_01v8, pfet_01v8, res_high_po and MIM capacitors of the kit are used, and one supply of 1.62 to 1.98 V feeds every block.

The LNA's input resistance R' = (Rf + RL)/(1 + gm·RL) follows gm·RL, which drifts with process and temperature. At power-up a successive-approximation search sets gm·R of a scaled replica pair of the LNA device to a resistor ratio k = 2. A StrongARM comparator weighs the replica's output for a gate step ΔV against kΔV, and the sequencer gm_cal sets a 4-bit current DAC, with a half-LSB step, that biases both the replica and, through a 1:5 mirror, the LNA device. Because the target is a resistor ratio, the calibration sets gm·R and not absolute gm.

The block diagram below shows the signal path and the calibration loop. Lg and Ld are lumped inductors with a Q of 8 at 4 GHz and stand outside the IP.

::

                 Lg (Q = 8)        lna_core                          Ld (Q = 8)
  rf_in (50 Ω) ──LLLL── rf_g ─ Cin ─┬─ M1 ──┬── RL ── ld ───────────────LLLL── vdd
                                    └ Rf Cf ┘  lna_out ◄ bleed (pfet, from DAC)
                                               │
                                               └─ mixer ── if_buffer ── if_p / if_n
                      vbias ◄ mirror ◄─┐          ▲ lo_p / lo_n
                  trim_dac ────────────┤       lo_buffer ◄── lo_in_p / lo_in_n
                     ▲ code, half      └─► replica ──► comparator ──► dec
  bias_gen ──────────┴── reference currents to every block     ▲ cmp_clk
  gm_cal (SystemVerilog) ── code, half, cmp_clk, rep_en, swap, done ◄── dec

2. Pins
=======

The analog top level ``toluma`` (``spice/toluma.spice``) has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Type
     - Function
   * - rf_in
     - in
     - RF input, 50 Ω, through Lg
   * - lo_in_p, lo_in_n
     - in
     - LO, 600 mV peak-to-peak differential from 50 Ω a side, AC-coupled
   * - if_p, if_n
     - out
     - IF output into 1 kΩ in parallel with 0.5 pF, differential
   * - code0 to code3, half
     - in
     - trim word from gm_cal, CMOS levels
   * - rep_en, swap, cmp_clk
     - in
     - replica enable, replica swap and comparator clock from gm_cal
   * - dec
     - out
     - comparator decision, 1 when the replica's gm·R is above target
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

The calibration sequencer ``gm_cal`` (``rtl/gm_cal.sv``) has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Type
     - Function
   * - clk, rst_n
     - in
     - 50 MHz clock, active-low asynchronous reset
   * - start
     - in
     - synchronised in two stages; a rising edge starts a calibration
   * - dec
     - in
     - comparator decision, taken at the edge that ends each evaluate phase
   * - code[3:0], half
     - out
     - trial code while searching, then the held word a + b + 1 in half-LSB steps
   * - cmp_clk
     - out
     - one 20 ns evaluate phase for each decision
   * - rep_en, swap
     - out
     - replica on during the searches, swapped for the second
   * - done, sat
     - out
     - calibration finished; a search ended on a rail

3. Operating conditions
=======================

Every figure in this datasheet is given at the five corners below. Mismatch is run with 20 fixed-seed samples where matching sets a figure.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - Process
     - Supply (V)
     - Temperature (°C)
     - res, cap
     - Bounds
   * - tt
     - tt
     - 1.80
     - 27
     - typical
     - typical
   * - ss_hot
     - ss
     - 1.62
     - 125
     - high
     - gain, noise, compression, LNA drain
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
     - LO swing, replica headroom
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - stability
   * - ff_hot
     - ff
     - 1.62
     - 125
     - low
     - trim reach

The RF source is 50 Ω. The LO is a square wave of 600 mV peak-to-peak differential with 40 ps edges from 50 Ω a side. The IF load is 1 kΩ in parallel with 0.5 pF, differential. The crossings of these ranges that the five corners leave out are run outside CI and kept in ``doc/records`` (``record-crossings-*``).

4. Electrical characteristics
=============================

The table below gives each figure as its least, its value at tt and its greatest over the five corners, with the corner of each extreme. The source column says whether it comes from the extracted lna_core (capacitance only, with every other block from its schematic), the schematic or the real-number model. Every figure in this section comes from the clean-clone run of ``.ci/run`` at commit 5d2a74b (``make check``), unless its row names another run.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Figure
     - Least
     - tt
     - Greatest
     - Limit
     - Source
   * - Conversion gain, RF 4.0 GHz, LO 3.5 GHz (dB)
     - 14.20 (ff_hot)
     - 18.93
     - 21.35 (ff_cold)
     - at least 6
     - extracted, frontend
   * - S11, worst from 3.1 to 4.8 GHz (dB)
     - -15.09 (tt)
     - -15.09
     - -11.46 (ss_hot)
     - at most -6
     - extracted, sparams
   * - Noise figure, worst from 3.1 to 4.8 GHz (dB)
     - 2.83 (ff_cold)
     - 3.70
     - 4.86 (ss_hot)
     - at most 6
     - extracted, noise
   * - Input 1 dB compression at 4.0 GHz (dBm)
     - -22.30 (ff_cold)
     - -19.95
     - -19.17 (ff_hot)
     - at least -25
     - extracted, compression
   * - Rollett K, least from 0.1 to 20 GHz
     - 1.187 (ff_cold)
     - 1.319
     - 1.403 (ss_hot)
     - above 1
     - extracted, sparams
   * - \|Δ\|, greatest from 0.1 to 20 GHz
     - 0.859 (ff_hot)
     - 0.894
     - 0.915 (ss_hot)
     - below 1
     - extracted, sparams
   * - Supply power while calibrating (mW)
     - 17.5 (ss_cold)
     - 30.5
     - 40.2 (ff_hot)
     - at most 50 at tt
     - extracted, frontend
   * - Supply power while receiving (mW)
     - 20.1 (ss_cold)
     - 29.8
     - 39.5 (ff_hot)
     - at most 50 at tt
     - extracted, frontend
   * - LO swing at the mixer switches, one side (V)
     - 0.473 (ff_hot)
     - 0.585
     - 0.663 (ff_cold)
     - 0.45 (printed)
     - extracted, frontend
   * - LNA drain while receiving (V)
     - 1.08 (ff_hot)
     - 1.32
     - 1.54 (ff_cold)
     - at least 0.25
     - extracted, frontend

The noise figure is that of the LNA loaded by the mixer, from ``.noise``, with the source's noise taken at 290 K. ngspice has no periodic noise analysis, so the noise of the mixer is an estimate from ``.noise`` with one switch held on, referred through the measured conversion gain. That estimate puts the noise figure of the whole chain at 11.6 to 14.1 dB (model bench, same run), and it is labelled as an estimate wherever it appears.

The calibration and bias figures are given in the table below, each as the worst of 20 mismatch samples at each corner where mismatch is run.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Figure
     - Least
     - tt
     - Greatest
     - Limit
     - Source
   * - Replica gm·R error after calibration, worst of 20 samples (%)
     - 2.17 (ss_cold)
     - 3.18
     - 5.17 (ss_hot)
     - at most 10
     - extracted, calibration
   * - Replica gm·R error at word 8, untrimmed, over 20 samples (%)
     - -13.0 (ff_cold)
     - 5.2 to 14.0
     - 20.1 (ss_hot)
     - printed
     - extracted, calibration
   * - Replica gm·R error at the held word in the whole circuit (%)
     - 2.12 (tt)
     - 2.12
     - 4.21 (ss_hot)
     - at most 10
     - extracted, frontend
   * - LNA current against five times its mirror's, worst of 20 samples (%)
     - 3.78 (ff_hot)
     - 5.04
     - 7.28 (ff_cold)
     - at most 10
     - extracted, calibration
   * - Offset of comparator and replica pair at the replica gate, σ of 20 samples (mV)
     - 1.94 (ss_cold)
     -
     - 1.96 (ff_hot)
     - at most 3.8
     - extracted, offset
   * - LNA gate settling after a two-code word step (ns)
     - 249 (ff_hot)
     - 305
     - 426 (ss_cold)
     - at most 1000
     - extracted, gate_settle
   * - Trim reference current (µA)
     - 35.3 (ff_cold)
     - 54.7
     - 83.5 (ff_hot)
     - 20 to 100
     - schematic, startup
   * - Reference after a supply ramp, over its forced on-state value
     - 0.9994
     -
     - 1.001
     - 0.95 to 1.05
     - schematic, startup

No calibration search ended on a rail at any corner or sample. The searches ended at codes 5 to 12.

S11 and the noise figure against frequency at tt are shown below (``make record-curves``, extracted lna_core with capacitance only, at the word that the calibration bench's search holds).

.. image:: plots/lna_tt.png

The IF output against the available input power at 4.0 GHz at tt is shown below, from the compression bench on the transistors and from the real-number model at the same word (``make record-curves``).

.. image:: plots/compression_tt.png

5. Calibration
==============

A calibration runs two 4-bit searches from the 50 MHz clock. The first compares gm·R·ΔV with kΔV directly. The second swaps the replica's gate drive and the polarity of kΔV and inverts dec, so that the offset of the pair and comparator enters the two searches with opposite signs. gm_cal holds a + b + 1 in half-LSB steps, which cancels the offset to first order while neither search ends on a rail. A search that ends at 0 or 15 with the matching decision sets sat. sat is also set for a crossing between codes 0 and 1, where the held word is still the nearest, and a crossing below code 0 holds word 0.5. The calibration must keep both searches off the rails, and no sample at the five corners sets sat.

The sequence after start is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Clock cycles
     - Note
   * - start synchronised
     - 2
     - two-stage synchroniser, rising edge
   * - wait after rep_en rises, then after swap
     - 12 each
     - the replica's tail settles
   * - wait after each code step
     - 6
     - the DAC and the pair settle
   * - decisions
     - 8
     - one 20 ns evaluate phase each
   * - done after the first clock edge that samples start high
     - 70
     - 1.40 µs at 50 MHz

The start rule follows from the blocks' settling.

- start must come at least 10 µs after vdd has reached 1.62 V, because the bias generator needs that time to settle (the startup bench checks it 10 µs after ramps of 1 µs and 100 µs). A search made on a settling bias holds a wrong word.
- RF reception must begin at least 1 µs after done, while the LNA gate settles through its bias resistor (at most 426 ns to 1 % over the corners).
- A new start repeats the calibration, and the held word stays on code and half until the new search begins.

The replica's gm·R before and after calibration is shown below from the real-number model at each corner, over 200 offsets drawn with σ = 1.96 mV (``make record-model-calibration``, parameters from the model bench's block runs). Every draw ends within 4.9 % of target, against 9.8 to 17.1 % at word 8 at tt and ss_hot.

.. image:: plots/model_gmr_calibration.png

6. Drawn core
=============

lna_core holds the LNA, the trim DAC and the replica pair with its strings. It is drawn by one Magic Tcl script (``layout/lna_core.tcl``) from the kit's device generators, and measures 1118.9 µm by 335.7 µm. M1's 80 fingers lie in rows with the mirror MB's fingers among them, the replica pair sits beside M1 in the same finger style, the DAC units form a common-centroid array with dummies, and the resistors of the replica and its strings share one array of equal width. ``signoff run signoff/lna_core.toml`` checks DRC, LVS, extraction and the core's own row, and ends with SIGNOFF PASS in the run named in section 4.

The core's own row and its source are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Figure
     - Least
     - tt
     - Greatest
     - Limit
     - Source
   * - M1's current against five times MB's, worst of codes 0, 8 and 15 (%)
     - 3.27 (ss_hot)
     - 3.78
     - 4.63 (ff_cold)
     - at most 5 (lna_core.toml)
     - extracted, capacitance only, lna_mirror

.. image:: plots/lna_core_layout.png

7. Calibration logic
====================

gm_cal is synthesisable SystemVerilog. In the whole-circuit bench it runs in ngspice's d_cosim through Icarus Verilog against the transistors. Its own checks are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Check
     - Figure
     - Limit
     - Run
   * - Self-checking bench around the model's replica and comparator, five corners' laws
     - 0 failures
     - 0
     - logic_bench, 5d2a74b
   * - Outputs unknown after reset in Icarus
     - 0
     - 0
     - logic_reset, 5d2a74b
   * - Worst setup slack, routed, slow and fast views with a 5 % derate (ns)
     - 4.310
     - at least 0
     - logic_flow, 5d2a74b
   * - Worst hold slack, routed, slow and fast views with a 5 % derate (ns)
     - 0.121
     - at least 0
     - logic_flow, 5d2a74b
   * - Routing, antenna and DRC violations
     - 0
     - 0
     - logic_flow, 5d2a74b

The bench drives the sequencer with the replica and comparator models of section 8, at each corner's gm·R law, over offsets within three times the 3.8 mV budget and crossings placed across the codes and beyond both rails. It checks the held word against the crossing, gm·R at the held word within 10 %, sat, done exactly 70 cycles after start, and the windows of rep_en, swap and cmp_clk. A planted fault that holds a + b in place of a + b + 1 fails it.

The flow script ``flow/gm_cal.sh`` runs gm_cal through the stock OpenROAD flow for sky130hd from its SystemVerilog to a routed GDS, with a 50 MHz clock, input delays of 10 ns on dec and 4 ns on start and rst_n, output delays of 10 ns, and a derate of 0.95 early and 1.05 late. The views timed are ``sky130_fd_sc_hd__ss_n40C_1v60`` (slow) and ``sky130_fd_sc_hd__ff_n40C_1v95`` (fast). No Liberty view of sky130_fd_sc_hd reaches 125 °C or 1.98 V, so the logic is not timed at those conditions. At 1.60 V the cold view is slower than the hot one. Synthesis uses the platform's typical view.

8. Real-number model
====================

``model/toluma_rx.sv`` is a SystemVerilog real-number model of the receive chain for chip simulations. Its parameters come from block simulations that the model bench (``benches/model.sh``) runs at each corner. The model bench also runs the whole circuit's conversion gain on the transistors at the same word and prints the difference, which the specification holds within 1 dB.

The model's ports are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port or parameter
     - Type
     - Function
   * - rf
     - real in
     - voltage at rf_in, one sample every STEP
   * - lo
     - logic in
     - 1 on the LO's positive half
   * - code[3:0], half
     - logic in
     - trim word
   * - if_out
     - real out
     - v(if_p) - v(if_n)
   * - PARAMS
     - string
     - parameter file, or call ``setup(path)`` before the first sample
   * - F_RF
     - real
     - carrier at which the LNA's gain is taken (4.0 GHz)
   * - STEP
     - real
     - interval of the rf samples, which sets the noise's density (1 ps)
   * - SEED, NOISE
     - int, bit
     - seed of the input noise, and the noise on or off

The model works as follows.

- Match. The LNA core is the two-port between gate and drain, with its Y parameters at five sampled codes (0, 4, 8, 12 and 15) from 3.1 to 4.8 GHz in 0.1 GHz steps. The gate's input admittance is Y11 - Y12·Y21/Y22, which for resistive elements is 1/R' with R' = (Rf + RL)/(1 + gm·RL). Lg, its loss and Cin lie in series ahead of the gate, and S11 follows from 50 Ω.
- Gain. The LNA's gain from rf_in is -Y21/Y22 times the gate's share of rf_in. The mixer multiplies by the LO's sign with its conversion gain, measured in a transient of the mixer, IF buffer and LO buffer, and an IF pole at 1.5 GHz, normalised at the IF, removes the sum frequency.
- Compression. A law v_sat·tanh(v/v_sat) at the LNA output, whose v_sat is fitted to the whole circuit's loss of gain at -18 dBm on the transistors.
- Noise. The input-referred density of ``.noise`` at the word is added at rf as a seeded normal sequence. The mixer's noise is an estimate from ``.noise`` with one switch held on, and is used only in the chain noise figure, which is labelled as an estimate.
- Words between the sampled codes are interpolated linearly, and the word 15.5 lies on the last segment.

To use the model, compile ``model/toluma_rx.sv`` with the chip, give PARAMS one of ``model/params/CORNER.txt`` (``make model-params`` makes them from the model bench at the five corners), drive rf every STEP and lo with the LO's phase, and read if_out. The replica and comparator models for the calibration logic are ``model/gm_replica.sv`` and ``model/gm_comparator.sv``, joined with the gate-referred offset in ``model/gm_sense.sv``. The replica reads the same files.

The conversion gain of the model against the trim word at the five corners is shown below (``make record-model-sweep``, input noise off). Below word 4 the gain falls steeply with M1's gm, which the model's two-port gives as 7.8 mS at code 0 against 81 mS at code 8 at tt (Re(Y21 - Y12) at 4.0 GHz).

.. image:: plots/model_cg_word.png

The model against the transistors at the word the calibration holds is given in the table below. The model's conversion gain is taken with its noise off, because ngspice's devices are silent in transient. The transistors' P1dB comes from the compression bench of the same run.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Word held
     - 6.5
     - 6.5
     - 7.5
     - 8.5
     - 7.5
   * - Conversion gain, model (dB)
     - 19.09
     - 17.11
     - 18.00
     - 21.53
     - 14.40
   * - Conversion gain, transistors (dB)
     - 19.04
     - 17.17
     - 17.83
     - 21.38
     - 14.39
   * - Difference (dB, at most 1)
     - 0.046
     - 0.062
     - 0.163
     - 0.144
     - 0.007
   * - S11, worst in band, model (dB)
     - -14.90
     - -12.10
     - -13.41
     - -13.13
     - -12.54
   * - S11, worst in band, transistors at the same word (dB)
     - -15.09
     - -12.33
     - -13.50
     - -13.06
     - -12.45
   * - Noise figure of the LNA, worst in band, model (dB)
     - 3.76
     - 4.79
     - 3.13
     - 2.84
     - 4.51
   * - Noise figure of the LNA, transistors at the same word (dB)
     - 3.70
     - 4.71
     - 3.11
     - 2.83
     - 4.48
   * - Chain noise figure with the mixer's estimated noise, model (dB)
     - 11.85
     - 14.09
     - 11.59
     - 11.69
     - 13.81
   * - Input P1dB, model (dBm)
     - -20.28
     - -20.42
     - -21.80
     - -22.58
     - -18.92
   * - Input P1dB, transistors, compression bench (dBm)
     - -19.95
     - -19.86
     - -21.66
     - -22.30
     - -19.17

The model's word comes from its own calibration on the replica's law, without offset. It equals the word that gm_cal held in the whole-circuit bench at every corner. The benches that search with the transistor comparator (sparams, noise and compression) held 5.5 at ss_hot, so their figures there belong to a word half a code lower, and the transistors' S11 at ss_hot is given above at the model's word. The model's S11 and noise come from the sampled codes and their interpolation, and differ from the transistors by at most 0.23 dB and 0.08 dB. Its P1dB lies within 0.56 dB of the transistors', because its compression law is fitted at one power (-18 dBm) and acts at the LNA output alone.
