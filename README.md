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

The second release adds the fifth locked corner ff_hot, corners and mismatch closed on the schematic and on the extracted core, and the drawn LNA core. lna_core (lna, trim_dac and replica) is drawn by `layout/lna_core.tcl`, and `signoff run signoff/lna_core.toml` ends with SIGNOFF PASS (DRC, LVS, extraction, the mirror row and the layout fault). Every bench of `signoff/toluma.toml` simulates the extracted lna_core, and the other blocks are simulated from their schematics. Nothing else is drawn.

The table below gives the main figures on the extracted lna_core (capacitance only), from the run of `.ci/run` on a clean clone at commit 0d0a615 (`make check`, with `signoff run signoff/toluma.toml` and 20 mismatch samples for each calibration and offset row). No calibration search ended on a rail, and the searches ended at codes 5 to 12. The offset of comparator and replica pair, referred to the replica gate, was 1.94 mV sigma at ss_cold and 1.96 mV at ff_hot over 20 samples (at most 3.8 mV). That run took 21 minutes and 159 processor-minutes on 8 cores.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Conversion gain (dB) | 18.93 | 17.06 | 17.83 | 21.35 | 14.20 | at least 6 |
| Supply power, calibration and receive (mW) | 30.5, 29.8 | 28.1, 28.0 | 17.5, 20.1 | 34.1, 33.8 | 40.2, 39.5 | at most 50 |
| Held gm.R error in frontend (%) | 2.12 | 4.21 | 2.87 | 2.46 | 3.04 | at most 10 |
| Calibrated gm.R error, worst of 20 samples (%) | 3.18 | 5.17 | 2.17 | 3.90 | 2.60 | at most 10 |
| LNA bias error, worst of 20 samples (%) | 5.04 | 4.02 | 5.63 | 7.28 | 3.78 | at most 10 |
| LNA drain while receiving (V) | 1.32 | 1.14 | 1.16 | 1.54 | 1.08 | at least 0.25 |
| Input P1dB (dBm) | -19.95 | -19.86 | -21.66 | -22.30 | -19.17 | at least -25 |
| Gate settling after a word step (ns) | 305 | 337 | 426 | 301 | 249 | at most 1000 |
| Trim reference current (uA) | 54.7 | 62.0 | 37.5 | 35.3 | 83.5 | 20 to 100 |

S11, K and noise figure are given below on the schematic (`signoff sim --schematic signoff/toluma.toml sparams noise` at the five corners, at commit 0d0a615) and on the extracted lna_core (capacitance only, the `.ci/run` run above), worst over 3.1 to 4.8 GHz, or over 0.1 to 20 GHz for K.

| Figure | Source | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S11 (dB) | schematic | -15.78 | -12.55 | -14.64 | -12.91 | -15.77 |
| S11 (dB) | extracted | -15.09 | -11.46 | -13.49 | -13.06 | -12.45 |
| K, least | schematic | 1.295 | 1.352 | 1.342 | 1.156 | 1.233 |
| K, least | extracted | 1.319 | 1.403 | 1.381 | 1.187 | 1.278 |
| NF (dB) | schematic | 3.72 | 4.80 | 3.03 | 2.77 | 4.58 |
| NF (dB) | extracted | 3.70 | 4.86 | 3.11 | 2.83 | 4.48 |

The crossings of the specified ranges that the locked corners leave out are run once on the schematic by `make record-crossings`, and their results are kept in `doc/records`. The trim reference is least at ff_cold with res high, 22.1 uA on the schematic (`make record-crossings-startup`), because the constant-gm current falls as 1/(mu R^2). Every binding and own row is met at the crossings, where the least K is 1.052 at ss_cold with res low and the largest LNA bias error 8.53 % at ff_cold with res high over 20 samples. The stretch noise figure of 4.5 dB is exceeded at fs_hot (4.67 dB). The LNA's bias loop is probed by `make record-loop-gain` (at least 64 degrees of phase margin, schematic), its start from the zero state by `make record-zero-state`, and its settling after a word step by the own row lna_gate_settling. Open items, with their figures and reasons, are listed in `signoff/pending`. Only a run whose last line is SIGNOFF PASS is signed off.

## 2. Use

Two commands cover the project. Both build the netlists from xschem and gm_cal with Icarus, and install their Python packages (numpy, scikit-rf, pytest, matplotlib) from PyPI into `build/venv`.

| Command | What it does |
|---|---|
| `make frontend` | The main job: the whole front-end calibrates through gm_cal in ngspice's d_cosim and then receives, at typical. It prints conversion gain, power, the codes found and the checks of the receive state. |
| `make check` | The test command: `signoff run` on each configuration in `signoff/` (side by side, each log printed whole once both end), the gm_cal test in Icarus, the tests of the measurement scripts, and the list of open items. |

The sign-off tool `signoff` is needed and is not part of the project. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`. The tools used are ngspice 45 with XSPICE and its Icarus bridge, xschem, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. `make records` runs the recorded checks outside CI and writes them to `doc/records`.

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

gm_cal (`rtl/gm_cal.sv`) runs from a 50 MHz clock with an active-low reset. A rising edge of start begins a calibration, which ends with done asserted about 1.05 µs later. Start must come at least 10 µs after vdd has reached 1.62 V, because the bias generator needs that time to settle (the startup bench checks it 10 µs after a ramp), and a search made on a settling bias holds a wrong word. RF reception must begin at least 1 µs after done, while the LNA gate settles through its bias resistor.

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
| benches | ngspice decks and the shared search include |
| scripts | measurement of the bench outputs (DFT, noise figure, P1dB, scikit-rf) |
| signoff | sign-off configuration, the locked limits and the open items |
| tests | gm_cal test in Icarus, tests of the measurement scripts |
| doc | design review, operating points, design notes and records |
