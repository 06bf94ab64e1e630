# Linmark

Linmark is a hard receiver macro in SKY130 for a pulsed time-of-flight rangefinder. It sits between an avalanche photodiode (APD) and an on-die TDC and gives the TDC one rising edge, `stop`, at the first zero crossing of each echo. The echo is made bipolar at the input itself: an off-chip 250 nH inductor rings with the 1.5 pF of APD and pad, and the input resistance of a nonlinear-feedback TIA damps the ring. The zero crossing moves little with echo amplitude, so no gain control and no walk correction are used. The macro runs from 1.62 to 1.98 V and from -20 to 85 C.

```
  HV             +------------------------------ lm_rx -----------------------------+
   |             |                                      +--> lm_arm ------- arm ----+--> arm
  APD  1.5 pF    |         out                          |       |                   |
   +-------- in -+-> lm_tia ----> lm_pa1 --> lm_pa2 ----+--> lm_tcomp (gate, latch) +--> stop
   |             |     ref ---^     ^ code[4:0]  ^ trim          ^ trim             |
 250 nH, 9.1 Ohm |   lm_bias (constant gm, start-up) feeds every block              |
 1 uF DC block   +------------------------------------------------------------------+
   |               lm_trim (SAR): clk rst_n trim load code_in[4:0] stop -> code[4:0] done settle
  vss
```

## Results

Second cut. `lm_tia` and `lm_pa1` are drawn and every bench simulates their extraction (capacitance only), while `lm_bias`, `lm_pa2`, `lm_arm` and `lm_tcomp` are schematics with estimated wire loads. The corner runs stand at trim code 10000 unless a trim is part of the run. The figures below come from one `.ci/run` on a clean clone of commit a9eda94, whose design is the one here. That run was stopped after 50 minutes, because most offset samples of the extracted `lm_pa1` ran into the bench's 10-minute time-out, which has since been raised. The offset row therefore has three samples, not thirty, and the whole run's wall time is not known yet.

| Row | Specification | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Echoes marked after a trim (2 mA, 63 uA, 2 uA) | 3 | 3 | 3 | 3 | 3 | `function` |
| Walk, 2 uA to 2 mA | at most 250 ps | 197 ps | 198 ps | 211 ps | 185 ps | `walk` |
| Walk, 2 uA to 20 mA (stretch) | at most 250 ps | 2234 ps | 20 mA unmarked | 20 mA unmarked | 2032 ps | `walk` (missed) |
| Noise at the comparator input over peak transimpedance | at most 150 nA | 98 nA | 92 nA | 113 nA | 92 nA | `noise` (.noise estimate) |
| Jitter at 2 uA | at most 200 ps | 49 ps | 45 ps | 56 ps | 48 ps | `noise` |
| Residual offset after trim, worst of 3 of the 30 samples | at most 1.5 mV | | 0.23 mV | | | `offset` |
| Offset before trim, worst of 3 of the 30 samples (reported) | | | 4.55 mV | | | `offset` |
| Supply current, idle | at most 17.6 mA | 6.73 mA | | | | `supply` |
| Bias error 2 us after a 10 us ramp | at most 2 % | below 1e-8 % | below 1e-8 % | below 1e-8 % | below 1e-8 % | `startup` |
| TIA phase margin, 1.5 pF at the input | at least 55 deg | 125 deg | 123 deg | 123 deg | 128 deg | `loop` |
| Model against transistors, walk | at most 40 ps | not built | | | | `model` |
| Trim logic bench, flow violations and slack | 0, 0, 0 ns | not built | | | | `logic`, `flow` |

Rows of our own, for what the locked rows cannot see. These come from `signoff sim` runs of the same design on the extraction, except where a row says otherwise.

| Row | Target | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Clamp current at rest, PMOS and NMOS | at most 0.4 uA | 0.08, 0.03 uA | 0.02, 0.02 uA | 0.13, 0.02 uA | 0.09, 0.04 uA | `clamp` |
| Clamp resistance 150 mV from rest, PMOS and NMOS | at most 800 Ohm | 447, 273 Ohm | 351, 329 Ohm | 529, 479 Ohm | 360, 183 Ohm | `clamp` |
| Reset time, DC block from 0 V to within 5 mV | at most 150 us | 79 us | 118 us | 95 us | 61 us | `tia_settle` |
| Walk with the APD capacitance at 1.35 and 1.65 pF | at most 250 ps | 193, 206 ps | 221, 176 ps | | | `walk` (ss_cold by `make walk-cap`) |
| Smallest DAC step (monotonic) | at least 0.2 mV | 0.50 mV | 0.41 mV | | | `pa_dac` |
| Late or double marks, arm lead stepped from -0.8 to +0.5 ns | 0 | 0 of 28 echoes | 0 of 27 echoes | | | `late_arm` |
| Late or double marks, `lm_tcomp` alone | 0 | 0 | 0 | | | `tcomp_gate` |

The schematic of the second cut alone misses the walk row at ss_cold. `signoff sim` runs of the schematics (before the `lm_tcomp` gate change, which adds 4 ps to every mark) gave a walk of 219, 268, 212 and 232 ps, noise of 95, 88, 108 and 92 nA, jitter of 50, 45, 56 and 50 ps and a phase margin of 132, 131, 131 and 135 deg at tt, ss_cold, ss_hot and ff_cold. The wiring of the drawn `lm_tia` brings the walk at ss_cold to 198 ps (design notes, lm_tia).

The drawn blocks (`signoff run signoff/lm_tia.toml` and `signoff run signoff/lm_pa1.toml`, each run alone, both `SIGNOFF PASS`):

| Block | Area | Row | Figure |
|---|---|---|---|
| `lm_tia` | 51,361 um2 | wiring capacitance on `in`, at most 100 fF | 73.9 fF (174 fF with the `in_strap` fault) |
| `lm_pa1` | 6,793 um2 | gain, 11 to 15 dB | 12.0, 13.8, 12.2 and 11.5 dB at tt, ss_cold, ss_hot and ff_cold |

![lm_tia layout](doc/lm_tia.png) ![lm_pa1 layout](doc/lm_pa1.png)

The walk after trim over 8 mismatch samples runs as `make walk-trimmed`, outside CI, and is not yet recorded on the second cut. At the crossed corners (`make crossed`) ff at 1.62 V and 85 C with low passives fails: the 2 uA echo gives no `stop` at code 10000 and the PMOS clamp carries 4.4 uA at rest (design notes, crossed corners).

Rows that miss, and parts not built yet, stand in `signoff/pending` with their reasons. Only `SIGNOFF PASS` is signed off, and the receiver's configuration ends in `SIGNOFF OPEN`.

## Ports

| Port | Direction | Use |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, one domain for analog and logic |
| `in` | analog input | APD anode, with the 250 nH inductor and the 1 uF DC block off-chip; sits near 0.77 V |
| `stop` | output | timing mark, one rising edge per echo, drives a `sky130_fd_sc_hd__buf_4` |
| `arm` | output | the echo passed the arming threshold |
| `trim`, `load` | input | trim mode; load of `code_in` |
| `clk`, `rst_n` | input | 10 MHz bench clock; reset, which also closes the settle switch across RF |
| `code_in[4:0]` | input | stored trim code |
| `code[4:0]`, `done` | output | trim result |

`load` is synchronous: `code_in` is taken at a rising edge of `clk` while `load` is high, and one edge is enough. A system without a running clock must give that one edge after power-up.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project.

| Fault | Slip | Caught by |
|---|---|---|
| `bias_startup_open` | the drain of the `lm_bias` start-up device on a net of its own | `bias_settling` (100 % at every corner) |
| `dac_msb_swap` | the MSB steering pair of the trim DAC driven the wrong way round, in the schematic and in the layout script | `pa_dac` at every corner; `offset_trimmed` in `signoff run --release` only (over an hour) |
| `trim_sign` | `lm_trim` keeps a trial bit on the wrong sign of `stop` | the `lm_trim` test bench |
| `in_strap` | `in` of `lm_tia` routed through a 160 by 18 um met4 strap, which LVS cannot see | `in_wiring` of `signoff/lm_tia.toml` (174 fF against at most 100 fF) |

## Commands

```
make layout      # draws lm_tia and lm_pa1 with Magic into build/, failing on any Magic DRC error
make picture     # the layout PNGs in doc/ (needs $PYTHON_EXE with the klayout module)
make receiver    # the whole receiver at typical: the function and walk benches
make test        # builds everything, runs the tests and signoff on every configuration, prints signoff/pending
make walk-cap    # walk at ss_cold with the APD capacitance at 1.35 and 1.65 pF (recorded, outside CI)
make walk-trimmed # walk after trim in 8 mismatch samples at ss_cold (recorded, outside CI)
make crossed     # each block's shortest bench at the crossed corners of signoff/crossed/ (recorded, outside CI)
```

`.ci/run` installs what the tests use and calls `make test`.

## Tools

- ngspice 45 with XSPICE `d_cosim`, Icarus Verilog, Yosys, Python 3 with NumPy and pytest.
- Magic with the kit's device generators, Netgen and KLayout, for the drawn blocks.
- The SKY130 PDK under `$PDK_ROOT` (`sky130_fd_pr` devices and `sky130_fd_sc_hd` cells).
- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

## Repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `lm_bias`, `lm_tia`, `lm_pa1` (with its trim DAC), `lm_pa2`, `lm_arm`, `lm_tcomp`, and the top level `lm_rx` |
| `rtl/lm_trim.sv` | the offset-trim SAR |
| `layout/` | one Magic script a drawn block (`lm_tia.tcl`, `lm_pa1.tcl`) and `png.py` for the pictures |
| `benches/` | ngspice decks, one a bench, and the shared trip sweep |
| `scripts/` | the command benches: `loop.py` (Tian's loop probe), `offset.py` with its Icarus search harness, `walk_trimmed.py`, `late_arm.py` and `in_wiring.py` |
| `signoff/` | the receiver's configuration, those of the drawn blocks, the locked limits, the pending list, and the crossed corners in `signoff/crossed/` |
| `tests/` | unit tests of the scripts, the `lm_trim` test bench, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the design review table and the design notes |
