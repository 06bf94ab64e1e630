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
| Echo shape | | 1 ns rise, 2 ns top, 1 ns fall | | |
| `clk` during trim and load | | 10 | | MHz |

Every figure below was simulated with the echo shape of this table, the input network of this table and `stop` loaded by a `sky130_fd_sc_hd__buf_4`.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V | one domain for analog and logic |
| `in` | analog input | about 0.77 V DC | APD anode, with the inductor and the DC block off-chip |
| `stop` | output | CMOS | timing mark, one rising edge per echo; drives a `sky130_fd_sc_hd__buf_4` |
| `arm` | output | CMOS | the echo passed the arming threshold (echo valid), 30 to 60 ns wide |
| `trim` | input | CMOS | trim mode; the search starts at its rising edge (synchronised to `clk`) |
| `load` | input | CMOS | `code_in` is taken at a rising edge of `clk` while `load` is high |
| `clk` | input | CMOS | 10 MHz tester or system clock, needed only to trim or load |
| `rst_n` | input | CMOS | reset, active low; also closes the settle switch across RF |
| `code_in[4:0]` | input | CMOS | stored trim code |
| `code[4:0]` | output | CMOS | trim code in use (offset binary, 10000 is zero correction) |
| `done` | output | CMOS | the search ended or a code was loaded |

## Electrical characteristics

@@ELECTRICAL@@

## Production trim and load

The chain's offset is trimmed once, on the tester, with `in` quiet. The system stores `code[4:0]` and loads it at every power-up.

1. Hold `rst_n` low for at least 150 us after `vdd` reaches its final level. While it is low, the settle switch closes across RF and `lm_tia` charges the 1 uF DC block from 0 V to the rest level of `in` (reset time in the table above).
2. Release `rst_n` and wait at least 2 us before raising `trim`. At the release `out` steps by up to about 90 mV (the small error of `in` at the end of reset, times the TIA's gain), and `ref` follows it within about 250 ns. `stop` and `arm` may pulse once in this time. A trim 0.5 us after the release was one step off at tt and ss_cold.
3. Run `clk` at 10 MHz and raise `trim`. It need not be aligned to `clk`, because two flip-flops synchronise it. At the third rising edge after `trim` rises, `lm_trim` loads 10000. It decides one bit at each of the next five edges, MSB first, and keeps a bit when `stop` shows the chain still under-corrected. In trim mode `lm_pa2` narrows the chain to about 18 MHz and `stop` follows the comparator.
4. `done` rises at the eighth rising edge after `trim`, and `code[4:0]` holds the result. Lower `trim` after `done`. Dropping `trim` before `done` abandons the search and keeps the code reached so far.
5. At later power-ups, hold `rst_n` low for 150 us as above, release it, and hold `load` high over one rising edge of `clk` with the stored code on `code_in[4:0]`. `done` rises with the load. No echo may come within 200 ns of the load, because the new code steps the chain by the untrimmed offset and can fire `arm` for up to 160 ns.

| Parameter | Value |
|---|---|
| `rst_n` low after the supply ramp | at least 150 us |
| `rst_n` release to `trim` rising | at least 2 us |
| `trim` rising to `done` | 8 rising edges of `clk` |
| `load` high over rising edges of `clk` | 1 (more are allowed) |
| Load to the first echo | at least 200 ns |

@@TRIM_FIGURES@@

## Echo separation

@@ECHO_PAIR@@

## Supply noise

@@PSRR@@

## Real-number model

`model/lm_rx_model.sv` models the macro in SystemVerilog reals, with its ports and the echo current as a `real` input in amperes, and holds `rtl/lm_trim.sv`. It reads its parameters at time zero from the file named by `+lm_rx_params=`, which the model bench writes for each corner (`lm_rx_model.txt` in its run folder) from block simulations of the same netlist. `+lm_rx_offset_mv=` sets the chain's offset at the `lm_pa1` input. The input network (APD capacitance, inductor, DC block) is a module parameter set to the operating conditions above. The model steps at 1 ps while an echo rings and at 1 ns at rest.

@@MODEL@@

## Plots

Made by `scripts/datasheet_plots.py` from the benches' output of the run named above.

![Delay of stop against echo amplitude](walk.png)

![DAC offset against code](dac.png)

![Noise at the comparator input](noise.png)

![lm_tia layout](lm_tia.png) ![lm_pa1 layout](lm_pa1.png)
