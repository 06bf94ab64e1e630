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

Second cut of the front end with a third cut of the TIA's load: RL acts as if returned to a level near 1.6 V whenever the supply is above it, so that the recovery of `out` after a clipped lobe no longer speeds up with the supply (design notes, lm_tia, load level). With it come the model, the trim logic's bench and flow, the integrator's benches and the arming threshold set by an explicit offset. `lm_tia` and `lm_pa1` are drawn and every bench simulates their extraction (capacitance only), while `lm_bias`, `lm_pa2`, `lm_arm` and `lm_tcomp` are schematics with estimated wire loads. The corner runs stand at trim code 10000 unless a trim is part of the run.

The figures below come from run S: `signoff sim` of each bench of `signoff/linmark.toml` and `signoff/linmark_hot_high.toml` that simulates `lm_tia`, at the corners of its rows, on the design of commit cb0fb03, with the netlists and decks of a `.ci/run`. Benches that simulate no `lm_tia` (`offset`, `startup`, `tcomp_gate`, `logic`, `flow`) were not run again, and their figures are those of run D (`.ci/run` of commit bebb626), whose circuits they share. The phase margin comes from run L: `signoff sim` of `loop` at the five corners and the four crossed corners on commit 8b40f6d, whose circuits are those of run S. [doc/datasheet.md](doc/datasheet.md) holds every row at every corner, the trim and load sequence, the minimum echo separation, the supply-noise requirement and the plots. Rows that miss stand in `signoff/pending`, and the receiver's configuration ends `SIGNOFF OPEN`: `model_walk`, at ff_hot `clamp_p_rest` and `power_up_echo`, and the overload, `walk_wide_all` and `walk_shape` rows of the 20 mA echo.

| Row | Specification | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Echoes marked after a trim (2 mA, 63 uA, 2 uA) | 3 | 3 | 3 | 3 | 3 | 3 | `function` |
| Walk, 2 uA to 2 mA (13 amplitudes, four a decade) | at most 250 ps | 201 ps | 219 ps | 201 ps | 192 ps | 212 ps | `walk` |
| Walk, 2 uA to 20 mA (stretch) | at most 250 ps | 2282 ps | 2248 ps | 2296 ps | 2124 ps | 2165 ps | `walk` (missed; the 20 mA echo is marked about 2 ns late) |
| Noise at the comparator input over peak transimpedance | at most 150 nA | 100 nA | 93 nA | 115 nA | 93 nA | 134 nA | `noise` (.noise estimate) |
| Jitter at 2 uA | at most 200 ps | 50 ps | 46 ps | 56 ps | 49 ps | 68 ps | `noise` |
| Residual offset after trim, worst of 30 samples (run D) | at most 1.5 mV | | 0.58 mV | | | | `offset` |
| Offset before trim, worst of 30 samples (reported, run D) | | | 4.55 mV | | | | `offset` |
| Supply current, idle | at most 17.6 mA | 6.82 mA | | | | | `supply` |
| Bias error 2 us after a 10 us ramp (run D) | at most 2 % | below 1e-4 % | below 1e-4 % | below 1e-4 % | below 1e-4 % | below 1e-4 % | `startup` |
| TIA phase margin, 1.5 pF at the input | at least 55 deg | 106 deg | 105 deg | 104 deg | 108 deg | 96 deg | `loop` (run L) |
| Model against transistors, walk (13 amplitudes) | at most 40 ps | 52 ps | | | | | `model` (missed, pending with three attempts) |
| Trim logic bench failures (run D) | 0 | 0 of 167 checks | | | | | `logic` |
| Routed trim logic: violations, setup and hold slack (run D) | 0, at least 0, at least 0 | 0, 37.05 ns, 0.107 ns | | | | | `flow` |

The walk row samples 13 amplitudes from 2 uA to 2 mA and 4 more to 20 mA, four a decade, each run until its mark. At 1.98 V and 85 C, where the locked corners put no slow or typical transistors, `signoff/linmark_hot_high.toml` holds the same row: 221 ps with ss transistors (high passives) and 215 ps with tt (run S), against 321 and 255 ps before the load level (on the design of commit fdaacbe). `make walk-crossings` runs the walk at all twelve crossings of 1.62 and 1.98 V, -20 and 85 C with tt, ss and ff transistors (passives paired with them as in the locked corners), on the walk grid and at twelve amplitudes a decade (recorded on the design of commit 16f948a, whose circuits run S simulated):

| Transistors | 1.62 V, -20 C | 1.62 V, 85 C | 1.98 V, -20 C | 1.98 V, 85 C |
|---|---|---|---|---|
| tt | 197, 208 ps | 215, 218 ps | 194, 194 ps | 215, 217 ps |
| ss, high passives | 219, 236 ps | 201, 202 ps | 211, 221 ps | 221, 222 ps |
| ff, low passives | 189, 196 ps | 204, 204 ps | 192, 192 ps | 212, 215 ps |

Rows of our own, for what the locked rows cannot see, from run S except where the bench column names another run.

| Row | Target | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Clamp current at rest, PMOS and NMOS | at most 0.4 uA | 0.08, 0.03 uA | 0.02, 0.02 uA | 0.13, 0.02 uA | 0.09, 0.04 uA | 4.64, 0.06 uA (missed) | `clamp` |
| Clamp resistance 150 mV from rest, PMOS and NMOS | at most 800 Ohm | 447, 307 Ohm | 344, 340 Ohm | 528, 491 Ohm | 362, 216 Ohm | 345, 281 Ohm | `clamp` |
| Reset time, DC block from 0 V to within 5 mV | at most 150 us | 81 us | 118 us | 95 us | 62 us | 64 us | `tia_settle` |
| Start-up device current at the end of the ramp (run D) | at most 140 nA | below 1e-9 nA | below 1e-9 nA | below 1e-9 nA | below 1e-9 nA | below 1e-9 nA | `startup` |
| `lm_arm` offset reference 2 us after the ramp (run D) | at most 2 % | 0.029 % | 0.055 % | 0.066 % | 0.007 % | 0.011 % | `startup` |
| Walk with the APD capacitance at 1.35 and 1.65 pF | at most 250 ps | 199, 200 ps | 221, 176 ps | | | | `walk` (ss_cold by `make walk-cap`, seven amplitudes, on the design before the load level, not run again) |
| Walk after trim, 8 mismatch samples (2 uA to 2 mA), and echoes left unmarked | at most 250 ps, 0 | | 187 to 205 ps, 0 | | | | `make walk-trimmed` on the design before the load level (seven amplitudes; codes 8 to 18, residual 0.14 to 0.38 mV), not run again |
| Smallest DAC step (monotonic) | at least 0.2 mV | 0.50 mV | 0.41 mV | 0.54 mV | 0.46 mV | 0.60 mV | `pa_dac` |
| Arm threshold over the first lobe of the 2 uA echo | at most 0.5 | 0.38 | 0.40 | 0.41 | 0.37 | 0.46 | `arm_threshold` |
| Arm threshold over the rms noise at the comparator input | at least 6 | 6.28 | 7.36 | 6.12 | 6.60 | 6.40 | `arm_threshold` |
| Arm threshold, lobe at the `lm_pa2` output (reported) | | 31.3 mV | 32.2 mV | 31.1 mV | 31.8 mV | 31.5 mV | `arm_threshold` |
| Late or double marks, arm lead stepped from -0.8 to +0.5 ns | 0 | 0 of 29 echoes | 0 of 29 echoes | | | | `late_arm` (leads reached -801 and -774 ps) |
| Late or double marks, `lm_tcomp` alone (run D) | 0 | 0 | 0 | | | 0 | `tcomp_gate` |
| Extra `stop` edges with seeded noise at `in`, 10 seeds; echoes marked | 0; 10 | 0; 10 | | | | | `arm_noise` |
| Model's trim of 20 offsets from -6 to +6 mV, worst offset left | at most 1.5 mV | 0.49 mV | 0.41 mV | 0.52 mV | 0.44 mV | 0.57 mV | `model_trim` |
| Gain from `vdd` to the comparator input, 1 to 300 MHz | at most 24 dB | 23.4 dB | 23.1 dB | 22.8 dB | 23.4 dB | 20.9 dB | `psrr` |
| Shift of a 2 uA echo 1.2 us after a 20 mA echo, and marked | at most 50 ps, 1 | 9 ps, 1 | 41 ps, 1 | 24 ps, 1 | 1 ps, 1 | 1 ps, 1 | `echo_pair` |
| Trim code after power-up from a discharged DC block, against the DC search; echo marked | within 1 step, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 0 (missed) | `power_up` |
| Trim code with seeded noise at `in`, worst of 10 seeds | within 1 step | 1 | | | | | `trim_noise` |
| `in` during a 20 mA echo, highest and lowest | within 0 V and `vdd` | 2.79, -1.02 V | 2.68, -1.06 V | 2.57, -0.98 V | 2.97, -1.02 V | 2.87, -0.95 V | `overload` (missed) |
| Largest voltage between two terminals of a device on `in` or `out`, 20 mA | at most 1.98 V | 2.82 V | 2.68 V | 2.60 V | 3.00 V | 2.93 V | `overload` (missed) |
| `in` during a 50 mA echo, highest and lowest (reported) | | 2.94, -1.13 V | 2.81, -1.15 V | 2.72, -1.07 V | 3.15, -1.16 V | 3.05, -1.08 V | `overload` |
| Walk, 2 uA to 20 mA, every echo marked once | at most 250 ps | 2282 ps | 2248 ps | 2296 ps | 2124 ps | 2165 ps | `walk_wide_all` (missed) |
| Walk, 2 uA to 20 mA, echoes of 2.3 and 2.6 ns FWHM | at most 250 ps | 1910, 2091 ps | 1861, 2026 ps | | | | `walk_shape` (missed) |

At ff_hot the lvt PMOS clamp leaks 4.64 uA at rest, which puts the rest level of `in` below the level at which the DC-block charger stops; after the power-up reset the TIA is then saturated and the 2 uA echo is not marked. Both rows stand in `signoff/pending`.

A 20 mA echo drives `in` about 1 V beyond each rail, because the clamps' strips hold about 4 mA. The first attempt at the third cut of the front end put standard-threshold limiters behind the clamps. On schematics it kept `in` between 0.22 V and 61 mV below `vdd` at every corner, but drawn, the limiters put 245 fF of wiring on `in` against the 100 fF of the `lm_tia` row, so it was not taken. The 20 mA echo was then still marked 0.45 to 0.59 ns late, from the TIA's recovery from saturation (design notes, lm_tia; design review, third cut of the front end). The overload, `walk_wide_all` and `walk_shape` rows stand in `signoff/pending`. The arming threshold in 30 mismatch samples (`make arm-mismatch`, on the design before the load level) misses in 1 sample at ss_cold and 15 at ff_hot; it waits for the trim that comes with the arming self-test (design notes, lm_arm).

The schematic alone misses the walk row at ss_cold and ff_cold. `make walk-schematic` (the `walk` bench on the schematics and on the extraction, 13 amplitudes to 2 mA, recorded on the design of commit 16f948a) gives 234.1, 280.9, 227.3, 252.7 and 215.1 ps on schematics against 201.2, 219.4, 200.7, 191.8 and 211.5 ps extracted at tt, ss_cold, ss_hot, ff_cold and ff_hot, up to 61 ps apart against the 30 ps that the plan asks (`walk-schematic` in `signoff/pending`).

The drawn blocks (`signoff run signoff/lm_tia.toml` and `signoff run signoff/lm_pa1.toml`, both `SIGNOFF PASS`; `lm_tia` on commit cb0fb03, `lm_pa1` in run D):

| Block | Area | Row | Figure |
|---|---|---|---|
| `lm_tia` | 53,906 um2 | wiring capacitance on `in`, at most 100 fF | 73.9 fF (174 fF with the `in_strap` fault) |
| `lm_pa1` | 6,793 um2 | gain, 11 to 15 dB | 12.1, 11.6, 11.8, 12.4 and 12.3 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot |

![lm_tia layout](doc/lm_tia.png) ![lm_pa1 layout](doc/lm_pa1.png)

At the crossed corners (`make crossed`, recorded on the design of commit 16f948a: ss at 1.98 V and -20 C, ff at 1.62 V and 85 C with low passives, ss with low passives at 1.62 V and -20 C, ff with high passives at 1.98 V and -20 C) every row run holds except one: at ff, 1.62 V, 85 C with low passives the PMOS clamp leaks 4.4 uA at rest against 0.4 uA. Walk there is 211, 204, 205 and 204 ps on the walk grid, `function` marks 3 echoes at each, the arm threshold is at most 0.494 of the 2 uA lobe (ff, 1.62 V, 85 C) and at least 6.26 times the noise (ss, 1.98 V, -20 C), the phase margin is 96 to 110 deg (`loop`, run L) and the reset time 72 to 99 us (design notes, crossed corners).

Only `SIGNOFF PASS` is signed off, and the receiver's configuration ends in `SIGNOFF OPEN`.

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
| `trim_sign` | `lm_trim` keeps a trial bit on the wrong sign of `stop` | `logic_bench` (the `lm_trim` bench around the model) |
| `dac_msb_swap_model` | the same DAC slip, aimed at the model | `model_trim` at every corner (the model's trim over the faulty DAC curve) |
| `in_strap` | `in` of `lm_tia` routed through a 160 by 18 um met4 strap, which LVS cannot see | `in_wiring` of `signoff/lm_tia.toml` (174 fF against at most 100 fF) |

## Commands

```
make layout      # draws lm_tia and lm_pa1 with Magic into build/, failing on any Magic DRC error
make picture     # the layout PNGs in doc/ (needs $PYTHON_EXE with the klayout module)
make receiver    # the whole receiver at typical: the function and walk benches
make test        # builds everything, runs the tests and signoff on every configuration, prints signoff/pending
make walk-cap    # walk at ss_cold with the APD capacitance at 1.35 and 1.65 pF (recorded, outside CI)
make walk-trimmed # walk after trim in 8 mismatch samples at ss_cold (recorded, outside CI)
make walk-schematic # walk on the schematics beside the extraction at every corner (recorded, outside CI)
make walk-crossings # walk at the twelve crossings of supply, temperature and process, four and twelve amplitudes a decade (recorded, outside CI)
make crossed     # each block's shortest bench at the crossed corners of signoff/crossed/ (recorded, outside CI)
make logic       # the lm_trim bench around the model in Icarus
make flow        # the stock OpenROAD flow on lm_trim into build/flow
make model-fine  # the model's walk in fine steps from 2 uA to 20 mA at every corner (recorded, outside CI)
make model-trimmed # the model's walk with the 30 trimmed residuals of the offset bench (recorded, outside CI)
make echo-pair   # the spacing sweep behind the minimum echo separation (recorded, outside CI)
make trim-noise-check # the seeded noise source of trim_noise against its .noise figure (recorded)
python3 scripts/datasheet_plots.py build/signoff/linmark doc   # the datasheet's plots (needs matplotlib)
```

`.ci/run` installs what the tests use and calls `make test`.

## Tools

- ngspice 45 with XSPICE `d_cosim`, Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, Python 3 with NumPy and pytest (matplotlib for the datasheet's plots only).
- Magic with the kit's device generators, Netgen and KLayout, for the drawn blocks.
- The SKY130 PDK under `$PDK_ROOT` (`sky130_fd_pr` devices and `sky130_fd_sc_hd` cells).
- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

## Repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `lm_bias`, `lm_tia`, `lm_pa1` (with its trim DAC), `lm_pa2`, `lm_arm`, `lm_tcomp`, and the top level `lm_rx` |
| `rtl/lm_trim.sv` | the offset-trim SAR |
| `model/` | the real-number model `lm_rx_model.sv` and its walk and trim benches |
| `flow/` | the stock OpenROAD flow's configuration, SDC and hooks for `lm_trim` |
| `layout/` | one Magic script a drawn block (`lm_tia.tcl`, `lm_pa1.tcl`) and `png.py` for the pictures |
| `benches/` | ngspice decks, one a bench, and the shared trip sweep |
| `scripts/` | the command benches: `loop.py` (Tian's loop probe), `offset.py` with its Icarus search harness, `walk_trimmed.py`, `late_arm.py`, `in_wiring.py`, `model.py`, `logic.py`, `flow.py`, `power_up.py` and `trim_noise.py` (with `trim_sequence.py`), and `datasheet_plots.py` |
| `signoff/` | the receiver's configuration and the walk at 1.98 V and 85 C (`linmark_hot_high.toml`), their cell list in `signoff/common/`, those of the drawn blocks, the locked limits, the pending list, the crossed corners in `signoff/crossed/` and the recorded runs in `signoff/recorded/` |
| `tests/` | unit tests of the scripts, the `lm_trim` test bench, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design notes and the plots |
