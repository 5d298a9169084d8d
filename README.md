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

The second release adds the fifth locked corner ff_hot, corners and mismatch closed on the schematic, and the drawn LNA core. lna_core (lna, trim_dac and replica) is drawn by `layout/lna_core.tcl` and `signoff run signoff/lna_core.toml` ends with SIGNOFF PASS (DRC, LVS, extraction, the mirror row and the layout fault). Every bench of `signoff/toluma.toml` simulates the extracted lna_core; the other blocks are schematics.

The last clean-clone run of the README's test command (commit ba4eccc, empty HOME, 36 minutes on 8 cores) ended with `signoff run signoff/toluma.toml` failing on two rows that were met on the schematic and missed on the extracted core: frontend_held_gmr (10.47 % at ss_hot, limit 10 %) and comparator_offset (3.95 mV sigma at ff_hot, limit 3.8 mV). Both now stand in `signoff/pending` with their figures. Every other transistor row and own row was met at the five corners in that run.

The table below gives S11, K and noise figure on the schematic (runs of `signoff sim --schematic`) and on the extracted lna_core (runs of `signoff sim`), worst over 3.1 to 4.8 GHz or 0.1 to 20 GHz.

| Figure | Source | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S11 (dB) | schematic | -14.17 | -11.40 | -12.57 | -14.02 | -14.21 |
| S11 (dB) | extracted | -13.52 | -10.36 | -12.20 | -13.09 | -11.57 |
| K, least | schematic | 1.291 | 1.255 | 1.270 | 1.234 | 1.367 |
| K, least | extracted | 1.398 | 1.382 | 1.357 | 1.345 | 1.482 |
| NF (dB) | schematic | 3.47 | 4.54 | 2.87 | 2.52 | 4.28 |
| NF (dB) | extracted | 3.53 | 4.75 | 2.99 | 2.61 | 4.25 |

The schematic figures are from one run of sparams and noise at the five corners at commit 1e13bd8 (before the DAC units were halved); the extracted figures are from one run of sparams and noise at commit 75ce253. Calibration on the schematic over 20 samples at each corner: no search on a rail, held gm.R within 4.8 % of target, LNA bias error at most 9.9 %. Open items, with their figures and reasons, are listed in `signoff/pending`. Only a run whose last line is SIGNOFF PASS is signed off.

## 2. Use

Two commands cover the project. Both build the netlists from xschem and gm_cal with Icarus, and install their Python packages (numpy, scikit-rf, pytest, matplotlib) from PyPI into `build/venv`.

| Command | What it does |
|---|---|
| `make frontend` | The main job: the whole front-end calibrates through gm_cal in ngspice's d_cosim and then receives, at typical. It prints conversion gain, power, the codes found and the checks of the receive state. |
| `make check` | The test command: `signoff run` on each configuration in `signoff/`, the gm_cal test in Icarus, the tests of the measurement scripts, and the list of open items. |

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
