# Linmark receiver

Linmark is a hard receiver macro in SKY130 for a pulsed time-of-flight rangefinder. It takes the current of an avalanche photodiode (APD) and gives an on-die TDC one rising edge, `stop`, at the first zero crossing of each echo. The echo is made bipolar at the input: an off-chip 250 nH inductor rings with the 1.5 pF of APD and pad, and the input resistance of a nonlinear-feedback TIA damps the ring. Large echoes are clipped, but the zero crossing comes after the clamps let go, so the mark moves by less than 250 ps over 1000:1 of amplitude without gain control or walk correction. A 5-bit DAC in the first post-amplifier cancels the chain's offset. It is set once by an on-chip search and reloaded at every power-up.

```
  HV             +------------------------------ lm_rx -----------------------------+
   |             |                                      +--> lm_arm ------- arm ----+--> arm
  APD  1.5 pF    |         out                          |       |                   |
   +-------- in -+-> lm_tia ----> lm_pa1 --> lm_pa2 ----+--> lm_tcomp (gate, latch) +--> stop
   |             |     ref ---^     ^ code[4:0]  ^ trim          ^ trim             |
 250 nH, 9.1 Ohm |   lm_bias (constant gm, start-up) feeds every block              |
 1 uF DC block   +------------------------------------------------------------------+
   |               lm_trim (SAR): clk rst_n trim load code_in[4:0] stop -> code[4:0] done
  vss
```

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` (analog and logic, one domain) | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| APD and pad capacitance at `in` | 1.35 | 1.5 | 1.65 | pF |
| Shunt inductor (Q near 45 at 260 MHz), series resistance | | 250, 9.1 | | nH, Ohm |
| DC block from the inductor to `vss` | | 1 | | uF |
| Echo amplitude, walk specified | 0.002 | | 2 | mA |
| Echo amplitude, marked (walk not specified above 2 mA) | 0.002 | | 20 | mA |
| Echo shape, walk specified | | 1 ns rise, 2 ns top, 1 ns fall (3 ns FWHM) | | |
| Echo shape, walk shown | 1 ns rise, 1.3 ns top (2.3 ns FWHM) | | 1 ns rise, 1.6 ns top (2.6 ns FWHM) | |
| `clk` during trim and load | | 10 | | MHz |

Every figure below was simulated with the specified echo shape of this table (the pulse-width rows with the other two), the input network of this table and `stop` loaded by a `sky130_fd_sc_hd__buf_4`.

## Ports

| Port | Type | Direction | Low | High | Use |
|---|---|---|---|---|---|
| `vdd` | supply | | 1.62 V | 1.98 V | one domain for analog and logic |
| `vss` | ground | | 0 V | 0 V | |
| `in` | analog current | input | rest level set by the TIA, 0.72 to 0.80 V over the corners (0.74 to 0.80 V but for ff_hot) | | APD anode, with the inductor and the DC block off-chip; echo current 2 uA to 20 mA into the pin |
| `stop` | CMOS | output | 0 V | `vdd` | timing mark, one rising edge per echo; drives a `sky130_fd_sc_hd__buf_4` |
| `arm` | CMOS | output | 0 V | `vdd` | the echo passed the arming threshold (echo valid); about 45 ns wide after a 2 uA echo, longer after a clipped echo |
| `trim` | CMOS | input | 0 V | `vdd` | trim mode; the search starts at its rising edge (synchronised to `clk`) |
| `load` | CMOS | input | 0 V | `vdd` | `code_in` is taken at a rising edge of `clk` while `load` is high |
| `clk` | CMOS | input | 0 V | `vdd` | 10 MHz tester or system clock, needed only to trim or load |
| `rst_n` | CMOS | input | 0 V | `vdd` | reset, active low; also closes the settle switch across RF |
| `code_in[4:0]` | CMOS | input | 0 V | `vdd` | stored trim code |
| `code[4:0]` | CMOS | output | 0 V | `vdd` | trim code in use (offset binary, 10000 is zero correction) |
| `done` | CMOS | output | 0 V | `vdd` | the search ended or a code was loaded |

The logic inputs go to `lm_trim`, built of `sky130_fd_sc_hd` cells on `vdd`, and take that library's levels. Every bench drives them from rail to rail with 1 ns edges. `in` carries no DC current: the DC block holds the inductor's end at the rest level, which the TIA sets equal to its own output. During an echo `in` moves with the clamps. Above a few mA it leaves the rails: a 20 mA echo drives it to 2.6 to 3.0 V and then to -0.95 to -1.06 V over the corners (overload rows below), which forward-biases the junctions on `in` and stresses the devices there beyond 1.98 V. The marked range is 2 uA to 20 mA, and echoes above a few mA are not yet within the walk.

## Electrical characteristics

Figures are from run S below, and from run D or run L where the row says so, with `lm_tia` and `lm_pa1` drawn and extracted (capacitance only) and `lm_bias`, `lm_pa2`, `lm_arm` and `lm_tcomp` as schematics with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -20 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors high at ss and low at ff, at trim code 10000 unless the row trims. Source: E for that netlist, M for the real-number model, L for the trim logic. The limit column is the specification's, or the project's own target where marked †.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Echoes of 2 mA, 63 uA and 2 uA marked once each after a trim | 3 | 3 | 3 | 3 | 3 | 3 | E |
| Walk of `stop`, 2 uA to 2 mA, 13 amplitudes | at most 250 ps | 201 ps | 219 ps | 201 ps | 192 ps | 212 ps | E |
| Walk of `stop`, 2 uA to 2 mA, 13 amplitudes, at 1.98 V and 85 C with ss (high passives) and tt transistors | at most 250 ps | 215 ps (tt) | 221 ps (ss) | | | | E |
| Walk of `stop`, 2 uA to 20 mA, 17 amplitudes (stretch, missed) | at most 250 ps | 2282 ps | 2248 ps | 2296 ps | 2124 ps | 2165 ps | E |
| Walk of `stop`, 2 uA to 20 mA, every echo marked once (missed) | at most 250 ps † | 2282 ps | 2248 ps | 2296 ps | 2124 ps | 2165 ps | E |
| Walk of `stop`, 2 uA to 20 mA, echoes of 2.3 and 2.6 ns FWHM with 1 ns edges (missed) | at most 250 ps † | 1910, 2091 ps | 1861, 2026 ps | | | | E |
| Walk of `stop`, 2 uA to 2 mA, echoes of 2.3 and 2.6 ns FWHM | | 279, 234 ps | 240, 180 ps | | | | E |
| Walk with the APD capacitance at 1.35 and 1.65 pF | at most 250 ps † | 199, 200 ps | 221, 176 ps (seven amplitudes, recorded on the design before the load level) | | | | E |
| Walk after trim, 8 mismatch samples, seven amplitudes (`make walk-trimmed`, recorded on the design before the load level) | at most 250 ps † | | 187 to 205 ps | | | | E |
| Delay of `stop` after echo onset, 2 uA and 2 mA | | 4.93, 4.81 ns | 5.46, 5.42 ns | 5.45, 5.26 ns | 4.55, 4.50 ns | 4.61, 4.52 ns | E |
| Noise at the comparator input over the peak transimpedance, 10 MHz to 1 GHz | at most 150 nA | 100 nA | 93 nA | 115 nA | 93 nA | 134 nA | E |
| Jitter of `stop` at 2 uA | at most 200 ps | 50 ps | 46 ps | 56 ps | 49 ps | 68 ps | E |
| Offset after trim at the `lm_pa1` input, worst of 30 mismatch samples (run D) | at most 1.5 mV | | 0.58 mV | | | | E |
| Offset before trim, worst of 30 mismatch samples (run D) | | | 4.55 mV | | | | E |
| DAC step (smallest of 31) | at least 0.2 mV † | 0.50 mV | 0.41 mV | 0.54 mV | 0.46 mV | 0.60 mV | E |
| DAC range at the `lm_pa1` input | | -7.99 to +7.49 mV | -6.60 to +6.19 mV | -8.63 to +8.09 mV | -7.42 to +6.96 mV | -9.67 to +9.06 mV | E |
| Trim code after a power-up from a discharged DC block, against the DC search | within 1 step † | 0 | 0 | 0 | 0 | 0 | E |
| 2 uA echo marked after that power-up and trim | 1 † | 1 | 1 | 1 | 1 | 0 (missed) | E |
| Trim code with noise at `in`, 10 seeds, against the DC search | within 1 step † | 1 | | | | | E |
| Arming threshold, echo lobe at the `lm_pa2` output | | 31.3 mV | 32.2 mV | 31.1 mV | 31.8 mV | 31.5 mV | E |
| Arming threshold over the first lobe of the 2 uA echo | at most 0.5 † | 0.38 | 0.40 | 0.41 | 0.37 | 0.46 | E |
| Arming threshold over the rms noise at the comparator input | at least 6 † | 6.28 | 7.36 | 6.12 | 6.60 | 6.40 | E |
| Width of `arm` for the 2 uA echo | | 44 ns | 46 ns | 46 ns | 42 ns | 45 ns | E |
| Late or double marks with `arm` stepped across the crossing | 0 † | 0 | 0 | | | | E |
| Late or double marks, `lm_tcomp` alone, cmp stepped across the rising `arm` (run D) | 0 † | 0 | 0 | | | 0 | E |
| Extra `stop` edges with seeded noise at `in` over the arm window, 10 seeds | 0 † | 0 | | | | | E |
| Supply current, idle | at most 17.6 mA | 6.82 mA | | | | | E |
| Bias error 2 us after a 10 us supply ramp (run D) | at most 2 % | below 1e-4 % | below 1e-4 % | below 1e-4 % | below 1e-4 % | below 1e-4 % | E |
| TIA phase margin, 1.5 pF at `in` (run L) | at least 55 deg | 106 deg | 105 deg | 104 deg | 108 deg | 96 deg | E |
| Reset time, DC block from 0 V to within 5 mV of rest | at most 150 us † | 81 us | 118 us | 95 us | 62 us | 64 us | E |
| Clamp current at rest, PMOS and NMOS | at most 0.4 uA † | 0.08, 0.03 uA | 0.02, 0.02 uA | 0.13, 0.02 uA | 0.09, 0.04 uA | 4.64, 0.06 uA (missed) | E |
| Clamp resistance 150 mV from rest, PMOS and NMOS | at most 800 Ohm † | 447, 307 Ohm | 344, 340 Ohm | 528, 491 Ohm | 362, 216 Ohm | 345, 281 Ohm | E |
| Gain from `vdd` to the comparator input, worst of 1 to 300 MHz | at most 24 dB † | 23.4 dB | 23.1 dB | 22.8 dB | 23.4 dB | 20.9 dB | E |
| `in` during a 20 mA echo, highest and lowest (missed) | within 0 V and `vdd` † | 2.79, -1.02 V | 2.68, -1.06 V | 2.57, -0.98 V | 2.97, -1.02 V | 2.87, -0.95 V | E |
| Largest voltage between two terminals of a device on `in` or `out`, 20 mA (missed) | at most 1.98 V † | 2.82 V | 2.68 V | 2.60 V | 3.00 V | 2.93 V | E |
| `in` during a 50 mA echo, highest and lowest | | 2.94, -1.13 V | 2.81, -1.15 V | 2.72, -1.07 V | 3.15, -1.16 V | 3.05, -1.08 V | E |
| Shift of a 2 uA echo 1.2 us after a 20 mA echo | at most 50 ps † | 9 ps | 41 ps | 24 ps | 1 ps | 1 ps | E |
| Model against transistors, walk over 2 uA to 2 mA, 13 amplitudes (missed) | at most 40 ps | 52 ps | | | | | M, E |
| Model's walk, 2 uA to 2 mA, 13 amplitudes | | 168 ps | | | | | M |
| Model's trim of 20 offsets from -6 to +6 mV, worst offset left | at most 1.5 mV † | 0.49 mV | 0.41 mV | 0.52 mV | 0.44 mV | 0.57 mV | M |
| Trim logic bench around the model (run D) | 0 failures | 0 of 167 checks | | | | | L |
| Trim logic, routed in sky130hd at 10 MHz: violations, worst setup and hold slack (run D) | 0, at least 0, at least 0 | 0, 37.05 ns, 0.107 ns | | | | | L |

The walk up to 20 mA is a stretch goal and is missed: the 20 mA echo is marked about 2 ns late at every corner, after its clipped first lobe, within the walk bench's window (5 ns after the 2 uA mark). Echoes from 2 uA to 6.3 mA are marked within 0.20 ns of the 2 uA echo's delay at every corner, and walk at most 251 ps among themselves (ff_hot); an 11 mA echo comes 1.2 to 1.4 ns late at tt and the ss corners. At ff_hot the lvt PMOS clamp leaks 4.64 uA at rest, against 0.4 uA: the rest level of `in` falls to 0.721 V, below the level at which the DC-block charger stops, so after a power-up reset the TIA stays saturated and a 2 uA echo is not marked (power-up row). The clamps are not mended yet: a first attempt with limiters behind them held `in` within the rails on schematics but did not fit the wiring budget on `in` when drawn (design notes, lm_tia). The model's agreement with the transistors misses its 40 ps and is listed with three recorded attempts in the design notes. Only `SIGNOFF PASS` is signed off, and the receiver's configuration ends in `SIGNOFF OPEN` with these rows open.

| Block | Area | Row | Figure |
|---|---|---|---|
| `lm_tia` (drawn) | 53,906 um2 | wiring capacitance on `in`, at most 100 fF | 73.9 fF |
| `lm_pa1` (drawn) | 6,793 um2 | gain, 11 to 15 dB | 12.1, 11.6, 11.8, 12.4, 12.3 dB |
| `lm_trim` (routed by the stock flow) | 890.85 um2 of cells in a 60 by 60 um block | | 112 cells |

Run D: `.ci/run` on a clean clone of commit bebb626 with an empty HOME, green in 2955 s on 8 cores (the receiver's spec group 2442 s, its four planted faults 462 s) with 18,820 s of user and 295 s of system CPU time, on a machine that ran single-threaded benches about 1.35 times slower than the one of the earlier runs; the same commit landed in 1803 s. Run E, of commit 80f3369 (the runs reordered and one deck split), gave every figure of run D to the last digit in 2553 s with 17,057 s of user and 259 s of system time. The receiver's configuration ended `SIGNOFF OPEN` with `model_walk`, and at ff_hot `clamp_p_rest` and `power_up_echo`, open, and both drawn blocks `SIGNOFF PASS`.

Run S: `signoff sim` of every bench that simulates `lm_tia` (`function`, `walk` with its capacitance and pulse-width runs, `noise`, `supply`, `loop`, `clamp`, `tia_settle`, `power_up`, `trim_noise`, `late_arm`, `echo_pair`, `psrr`, `arm_noise`, `arm_threshold`, `overload`, `model` and `model_trim`) and of `pa_dac` at the corners of its rows in `signoff/linmark.toml`, and of `walk` in `signoff/linmark_hot_high.toml`, on the design of commit cb0fb03 with the netlists and decks of a `.ci/run`. It ran no planted fault and no mismatch sample. The rows marked run D come from benches that simulate no `lm_tia`, and the circuits they simulate are those of run D.

Run L: `signoff sim` of `loop` at the five corners, and in `signoff/crossed/linmark.toml` at the four crossed corners, on commit 8b40f6d, whose circuits are those of run S. The loop has unity gain at 132 to 208 MHz.

## Production trim and load

The chain's offset is trimmed once, on the tester, with `in` quiet. The system stores `code[4:0]` and loads it at every power-up.

1. Hold `rst_n` low for at least 150 us after `vdd` reaches its final level. While it is low, the settle switch closes across RF and `lm_tia` charges the 1 uF DC block from 0 V to the rest level of `in` (reset time in the table above).
2. Release `rst_n` and wait at least 2 us before raising `trim`. At the release `out` steps by up to about 90 mV (the small error of `in` at the end of reset, times the TIA's gain), and `ref` follows it within about 250 ns. `stop` and `arm` may pulse once in this time. A trim 0.5 us after the release was one step off at tt and ss_cold.
3. Run `clk` at 10 MHz and raise `trim`. It need not be aligned to `clk`, because two flip-flops synchronise it. At the third rising edge after `trim` rises, `lm_trim` loads 10000. It decides one bit at each of the next five edges, MSB first, and keeps a bit when `stop` shows the chain still under-corrected. In trim mode `lm_pa2` narrows the chain to about 18 MHz and `stop` follows the comparator.
4. `done` rises at the eighth rising edge after `trim`, and `code[4:0]` holds the result. Keep `trim` high until `done`, and lower it after. A drop before the sixth rising edge abandons the search and keeps the code reached so far, and `done` stays low. A later drop comes too late, and `done` rises on a code whose last bits were decided with `stop` held low.
5. At later power-ups, hold `rst_n` low for 150 us as above, release it, and hold `load` high over one rising edge of `clk` with the stored code on `code_in[4:0]`. `done` rises with the load. No echo may come within 2 us of the release of `rst_n`, the wait that step 2 asks before a trim, while `out` and `ref` settle, nor within 200 ns of the load, because the new code steps the chain by the untrimmed offset and can fire `arm` for up to 160 ns.

| Parameter | Value |
|---|---|
| `rst_n` low after the supply ramp | at least 150 us |
| `rst_n` release to `trim` rising | at least 2 us |
| `trim` rising to `done` | 8 rising edges of `clk` |
| `load` high over rising edges of `clk` | 1 (more are allowed) |
| `rst_n` release to the first echo | at least 2 us |
| Load to the first echo | at least 200 ns |

In run S `power_up` (10 us ramp from a discharged DC block, 150 us of reset, the trim 2 us after the release, then a 2 uA echo) picked the code of the DC search at every corner (15, 16, 16, 15 and 15), with `done` at the eighth edge, and the echo was marked at every corner but ff_hot (see above). With seeded noise at `in` of the trim-mode spectrum (7.9 mV rms at the comparator input, about one step at the `lm_pa1` input), ten trims at tt ended on codes 14 to 16 against 15 from the DC search. The trimmed offset of 30 mismatch samples at ss_cold was at most 0.58 mV.

## Echo separation

Echoes must be at least 1.2 us apart for the second to be marked within 50 ps of its own delay when the first is clipped. A 20 mA echo holds `out` near its lower limit for about 8 ns, `ref`, the 200 ns low-pass that `lm_pa1` takes as its reference, integrates that excursion, and the baseline left in `out - ref` (about 235 mV at the comparator input 20 ns after the echo at tt) decays with 215 to 270 ns. Each mV of baseline at the comparator input moves a 2 uA mark by about 10 ps, and within 200 to 400 ns of a 20 mA echo the baseline exceeds the 2 uA lobe and the echo is not marked. At 1.2 us a 2 uA echo after a 20 mA echo was marked once, 9, 41, 24 and 1 ps early at tt, ss_cold, ss_hot and ff_cold and 1 ps late at ff_hot (run S). The least spacing within 50 ps was 900, 1200, 1000 and 400 ns for a 20 mA first echo; at ff_cold a 6.3 mA echo is the worst first echo (53 ps at 800 ns), and every first echo tried (2, 6.3 and 20 mA) holds within 43 ps at 1.2 us at every corner (`make echo-pair`, recorded at commit cbee943 on the design before the load level). At ss_cold 1.2 us holds by only 7.5 ps, and 1.5 us leaves about 35 ps of margin.

## Supply noise

`out` rides on `vdd` through the TIA's load and `ref` is a 200 ns low-pass of it, so ripple on `vdd` reaches the comparator input amplified, by at most 23.4 dB (15 times) from 1 to 300 MHz, worst near 146 MHz (run S, every corner; 20.9 dB at ff_hot). Ripple on `vdd` from 1 to 300 MHz must stay below 0.2 mV peak. It then arrives at the comparator input as at most 3.0 mV, which moves the mark of a 2 uA echo by at most 41 ps (the echo crosses zero there at 73 to 99 mV/ns) and is a tenth of the lowest arm threshold (about 32 mV of echo lobe at ss_cold). The noise at the comparator input is 4.4 to 5.1 mV rms.

## Real-number model

`model/lm_rx_model.sv` models the macro in SystemVerilog reals, with its ports and the echo current as a `real` input in amperes, and holds `rtl/lm_trim.sv`. It reads its parameters at time zero from the file named by `+lm_rx_params=`, which the model bench writes for each corner (`lm_rx_model.txt` in its run folder) from block simulations of the same netlist. `+lm_rx_offset_mv=` sets the chain's offset at the `lm_pa1` input. The input network (APD capacitance, inductor, DC block) is a module parameter set to the operating conditions above. The model steps at 1 ps while an echo rings and at 1 ns at rest.

The model bench (`scripts/model.py`) simulates six decks through the same netlist at each corner: the currents of `lm_tia` over `in` and `out` at DC and, for the clamps, at speed; its admittances at rest (capacitances, the input device's lag, the `ref` low-pass); the static transfer and poles of `lm_pa1` and `lm_pa2` in normal and trim mode; the comparator's delay against the depth and slope of the lobe; `lm_arm`'s threshold, delay, width and input coupling; and `pa_dac`'s DAC curve. No parameter is typed into the model. At tt it also runs the transistors' walk and compares.

| Figure (run S) | tt |
|---|---|
| Model's walk, 2 uA to 2 mA, 13 amplitudes | 168 ps |
| Largest difference of walk from the transistors | 52 ps |
| Largest difference of delay from the transistors | 85 ps |
| Model's walk, 2 uA to 2 mA, 28 amplitudes at tt, ss_cold, ss_hot and ff_cold (`make model-fine`, a recorded run at commit 0a965b8, before the load level) | 212, 180, 190, 228 ps |
| Model's walk with each of the 30 trimmed residuals of the offset bench at ss_cold (`make model-trimmed`, a recorded run at commit a1a9785, before the load level) | 147 to 155 ps, none unmarked |

The whole model runs at tt only, where its walk row stands. At every corner a trim-only model bench (the network at rest, the chain, the comparator and `pa_dac`'s DAC curve) runs the model's trim.

The model's delay at tt lies within 85 ps of the transistors', and its walk within 52 ps of theirs (run S). It serves for system simulation, the trim procedure and sweeps too long for transistors, not for the last tens of ps of walk.

## Plots

Made by `scripts/datasheet_plots.py` from the benches' output of run S; limits and targets are drawn in purple.

![Delay of stop against echo amplitude](walk.png)

![DAC offset against code](dac.png)

![Noise at the comparator input](noise.png)

![lm_tia layout](lm_tia.png) ![lm_pa1 layout](lm_pa1.png)
