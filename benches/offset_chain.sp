lm_pa1 to lm_tcomp trip point at each trim code, trim mode

.param vdd=1.8
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"
.csparam vdd_level={vdd}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 ib_tia ib_pa1 ib_pa2 ib_arm ib_tcomp lm_bias
* Unused bias outputs sink into 0.6 V, about the level of a block's diode.
vib_tia ib_tia 0 0.6
vib_arm ib_arm 0 0.6

* INPUT
* Differential source around the TIA's common mode, with 500 Ohm each side
* standing in for the TIA's output and ref.
vcm cm 0 0.7
vdiff diff 0 0
ep sp cm diff 0 0.5
en sn cm diff 0 -0.5
rsp sp inp 500
rsn sn inn 500

* CONTROLS
* Code sources start at 10000 and are set by the sweep below.
vtrim trim 0 {vdd}
varm arm 0 0
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* CHAIN
xpa1 vdd 0 inp inn pa1p pa1n code4 code3 code2 code1 code0 ib_pa1 lm_pa1
xpa2 vdd 0 pa1p pa1n pa2p pa2n trim ib_pa2 lm_pa2
xtcomp vdd 0 pa2p pa2n arm trim stop ib_tcomp lm_tcomp
xload stop 0 0 vdd vdd stop_buffered sky130_fd_sc_hd__buf_4

.control
set num_threads=1
set level = "$&vdd_level"
set sweep_source = vdiff
set span = 20m
* Nine coarse points, then ten halvings resolve 5 uV: every point costs a gmin stepping,
* so few points is what keeps 30 samples short.
set coarse = 5m
set halvings = 10
set input_p = inp
set input_n = inn
set output_p = pa2p
set output_n = pa2n
.endc
.include "@SWEEP@"
.end
