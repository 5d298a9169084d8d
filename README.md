# TOLUMA

TOLUMA is a receive front-end IP for UWB ranging anchors on SKY130. It covers IEEE 802.15.4z HRP channels 1 to 3 (3.1 to 4.8 GHz) and converts them to a 500 MHz IF. A common-source LNA with resistive shunt feedback drives a single-balanced mixer, whose source-follower buffers drive the IF load. A CML buffer squares the LO, and a constant-gm beta multiplier biases every block. At power-up, a calibration sets the LNA's gm·R: a scaled replica pair of the LNA device is compared with a resistor ratio by a StrongARM comparator, and a successive-approximation search in SystemVerilog sets a 4-bit current DAC that biases both the replica and the LNA device. The supply is 1.62 to 1.98 V over -40 to 125 °C.

```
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
```

## 1. Results

The third release adds a real-number model of the receive chain, the calibration logic's bench, reset test and flow, and the datasheet, `doc/datasheet.rst`, which gives every figure with its source and the run that made it. lna_core (lna, trim_dac and replica) is drawn by `layout/lna_core.tcl`, and every bench of `signoff/toluma.toml` simulates its extracted netlist (capacitance only), with the other blocks from their schematics.

The main figures are given below as in the datasheet, from the clean-clone run of `.ci/run` at commit 5d2a74b, in which `signoff run signoff/lna_core.toml` ended with SIGNOFF PASS and `signoff run signoff/toluma.toml` with SIGNOFF PASS. The calibration rows take the worst of 20 mismatch samples at each corner. That run took 22.5 minutes and 169 processor-minutes on 8 cores. Two later runs on the same benches (commits 702ad47 and 6983a87) took 187 and 216 processor-minutes (24.7 and 28.4 minutes), so the run time is listed as open in `signoff/pending`.

| Figure | Least | tt | Greatest | Limit | Source |
|---|---|---|---|---|---|
| Conversion gain (dB) | 14.20 (ff_hot) | 18.93 | 21.35 (ff_cold) | at least 6 | extracted |
| S11, 3.1 to 4.8 GHz (dB) | -15.09 (tt) | -15.09 | -11.46 (ss_hot) | at most -6 | extracted |
| Noise figure, 3.1 to 4.8 GHz (dB) | 2.83 (ff_cold) | 3.70 | 4.86 (ss_hot) | at most 6 | extracted |
| Input P1dB at 4.0 GHz (dBm) | -22.30 (ff_cold) | -19.95 | -19.17 (ff_hot) | at least -25 | extracted |
| Rollett K, 0.1 to 20 GHz | 1.187 (ff_cold) | 1.319 | 1.403 (ss_hot) | above 1 | extracted |
| Supply power, receiving (mW) | 20.1 (ss_cold) | 29.8 | 39.5 (ff_hot) | at most 50 at tt | extracted |
| Calibrated gm·R error (%) | 2.17 (ss_cold) | 3.18 | 5.17 (ss_hot) | at most 10 | extracted |
| Model against transistors, conversion gain (dB) | 0.007 (ff_hot) | 0.046 | 0.163 (ss_cold) | at most 1 | model and extracted |
| Logic setup and hold slack, slow and fast views (ns) | 4.310 and 0.121 | | | at least 0 | routed gm_cal |

The crossings of the specified ranges that the five corners leave out are run once on the schematic by `make record-crossings`, and kept in `doc/records`. Every binding and own row of the benches run there is met, and the least K is 1.052 at ss_cold with res low. The stretch noise figure of 4.5 dB is exceeded at fs_hot (4.67 dB). `signoff/pending` holds no sign-off item, and two of the project's own: the run time of CI, and gm_cal's wait counter, which is not guarded against parameters above 16. Only a run whose last line is SIGNOFF PASS is signed off.

## 2. Use

The commands below cover the project. Those that simulate build the netlists from xschem and gm_cal with Icarus, and install their Python packages (numpy, scikit-rf, pytest, matplotlib) from PyPI into `build/venv`.

| Command | What it does |
|---|---|
| `make frontend` | The main job: the whole front-end calibrates through gm_cal in ngspice's d_cosim and then receives, at typical. It prints conversion gain, power, the codes found and the checks of the receive state. |
| `make model-params` | The model bench at the five corners, which renews the model's parameter files in `model/params`. |
| `make flow` | gm_cal through the stock OpenROAD flow for sky130hd, in `build/flow`. |
| `make check` | The test command: `signoff run` on each configuration in `signoff/` (side by side, each log printed whole once both end), the gm_cal test in Icarus, the tests of the measurement scripts, and the list of open items. |

The sign-off tool `signoff` is needed and is not part of the project. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`. The tools used are ngspice 45 with XSPICE and its Icarus bridge, xschem, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. `make records` runs the recorded checks outside CI and writes them to `doc/records`, and `make model-plots` and `make record-curves` renew the datasheet's plots. The logic flow also needs Yosys, OpenROAD and KLayout with OpenROAD-flow-scripts under `$FLOW_HOME`.

## 3. Ports

The top level `toluma` in `spice/toluma.spice` has the ports below. Lg and Ld are lumped models with Q = 8 and stand outside the drawn core.

| Port | Direction | Function |
|---|---|---|
| rf_in | in | RF input, 50 Ω |
| lo_in_p, lo_in_n | in | LO, 600 mV peak-to-peak differential, 50 Ω a side, AC-coupled |
| if_p, if_n | out | IF output into 1 kΩ in parallel with 0.5 pF, differential |
| code0 to code3, half | in | trim word from gm_cal, CMOS levels |
| rep_en, swap, cmp_clk | in | replica enable, replica swap and comparator clock from gm_cal |
| dec | out | comparator decision, 1 when the replica gm·R is above target |
| vdd, vss | supply | 1.62 to 1.98 V |

gm_cal (`rtl/gm_cal.sv`) runs from a 50 MHz clock with an active-low reset. A rising edge of start begins a calibration, which ends with done asserted 70 clock cycles (1.40 µs) after the first edge that samples start high. Start must come at least 10 µs after vdd has reached 1.62 V, because the bias generator needs that time to settle (the startup bench checks it 10 µs after a ramp), and a search made on a settling bias holds a wrong word. RF reception must begin at least 1 µs after done, while the LNA gate settles through its bias resistor.

| gm_cal port | Direction | Function |
|---|---|---|
| clk, rst_n | in | 50 MHz clock, active-low asynchronous reset |
| start | in | synchronised; a rising edge starts a calibration |
| dec | in | comparator decision, sampled at the edge that ends each evaluate phase |
| code[3:0], half | out | trial code while searching, then the held word a + b + 1 in half-LSB steps |
| cmp_clk | out | one 20 ns evaluate phase for each decision |
| rep_en, swap | out | replica on during the searches, swapped for the second |
| done, sat | out | calibration finished; a search ended on a rail |

## 4. Files

| Folder | Contents |
|---|---|
| xschem | leaf schematics and symbols: lna, trim_dac, replica, lna_core, mixer, if_buffer, lo_buffer, bias_gen, comparator |
| spice | hand-written top level with Lg and Ld |
| rtl | gm_cal and its single-vector wrapper for d_cosim |
| model | real-number models of the receive chain, the replica pair and the comparator, and their parameter files at the five corners |
| flow | gm_cal through the stock OpenROAD flow: script, settings and constraints |
| benches | ngspice decks, the shared search include, the model bench and its Icarus benches |
| scripts | measurement of the bench outputs (DFT, noise figure, P1dB, scikit-rf), the model's parameters, records and plots |
| signoff | sign-off configuration, the locked limits and the open items |
| tests | gm_cal tests and bench in Icarus, the reset test, tests of the measurement and model scripts, planted faults |
| doc | datasheet, design review, operating points, design notes, records and plots |
