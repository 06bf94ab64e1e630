lm_pa1 to the comparators with the TIA output forced, static transfer and poles for the model

.param vdd=1.8 rest=@REST_OUT@ trim_level=0
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 ib_tia ib_pa1 ib_pa2 ib_arm ib_tcomp lm_bias
vib_tia ib_tia 0 0.6

* INPUT
* out moves by x from the TIA's rest level and ref stays there, as during an echo.
vx x 0 dc 0 ac 1
eout out 0 x 0 1
vrest restn 0 {rest}
vout inp out {rest}
vref inn restn 0

* CHAIN
* Code 10000, with the wire loads of lm_rx.
vtrim trim 0 {trim_level*vdd}
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xpa1 vdd 0 inp inn p1p p1n code4 code3 code2 code1 code0 ib_pa1 lm_pa1
xpa2 vdd 0 p1p p1n p2p p2n trim ib_pa2 lm_pa2
xarm vdd 0 p2p p2n arm ib_arm lm_arm
xtcomp vdd 0 p2p p2n arm trim stop ib_tcomp lm_tcomp
xload stop 0 0 vdd vdd stop_buffered sky130_fd_sc_hd__buf_4
cw_p1p p1p 0 12f
cw_p1n p1n 0 12f
cw_p2p p2p 0 20f
cw_p2n p2n 0 20f
cw_arm arm 0 10f

.control
set num_threads=1
set wr_singlescale
* Every DC point of lm_pa1 driving lm_pa2 needs a gmin stepping, so Newton from the last
* point is skipped.
option noopiter

* STATIC TRANSFER
* Columns: x, lm_pa1 and lm_pa2 output differences, comparator common mode.
dc vx @FINE@
let first = v(p1p) - v(p1n)
let second = v(p2p) - v(p2n)
let common = 0.5*(v(p2p) + v(p2n))
wrdata @WORK@/chain_fine.txt first second common
dc vx @WIDE@
let first = v(p1p) - v(p1n)
let second = v(p2p) - v(p2n)
let common = 0.5*(v(p2p) + v(p2n))
wrdata @WORK@/chain_wide.txt first second common

* POLES
* Columns: frequency, real and imaginary parts of both output differences, normal then trim mode.
op
ac dec 20 1e6 2e10
let first_real = real(v(p1p) - v(p1n))
let first_imag = imag(v(p1p) - v(p1n))
let second_real = real(v(p2p) - v(p2n))
let second_imag = imag(v(p2p) - v(p2n))
wrdata @WORK@/chain_ac.txt first_real first_imag second_real second_imag
alterparam trim_level = 1
reset

ac dec 20 1e5 2e10
let first_real = real(v(p1p) - v(p1n))
let first_imag = imag(v(p1p) - v(p1n))
let second_real = real(v(p2p) - v(p2n))
let second_imag = imag(v(p2p) - v(p2n))
wrdata @WORK@/chain_ac_trim.txt first_real first_imag second_real second_imag
echo "chain written"
.endc
.end
