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

The table below gives the figures of the schematic (with estimated wire loads and junction areas) at the four locked corners. Each figure comes from `signoff sim signoff/toluma.toml BENCH --corner CORNER`, one bench at one corner, on the netlists of this commit; the calibration rows are the worst of 20 fixed-seed mismatch samples. No figure comes from an extracted layout or from the model yet.

RESULTS_TABLE

Open rows, with their best figures and reasons, are listed in `signoff/pending`.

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
