lm_tia loaded by lm_pa1, two-port admittances of in and out at rest for the model

.param vdd=1.8 detach=1e12
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vset settle 0 0
xbias vdd 0 ib_tia ib_pa1 ib_pa2 ib_arm ib_tcomp lm_bias
vib_pa2 ib_pa2 0 0.6
vib_arm ib_arm 0 0.6
vib_tcomp ib_tcomp 0 0.6

* FORCED NODES
vforce in_forced 0 dc 0 ac 1
rforce in_forced in {detach}
vout out_forced 0 dc 0 ac 0
rout out_forced out {detach}
xtia vdd 0 in out ref settle ib_tia lm_tia

* LOAD
* lm_pa1 at code 10000 and the wire loads of lm_rx.
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xpa1 vdd 0 out ref p1p p1n code4 code3 code2 code1 code0 ib_pa1 lm_pa1
cw_out out 0 15f
cw_ref ref 0 10f
cw_p1p p1p 0 12f
cw_p1n p1n 0 12f

.control
set num_threads=1
set wr_singlescale

* REST
op
let rest_in = v(in)
let rest_out = v(out)
echo "rest_in = $&rest_in"
echo "rest_out = $&rest_out"
alterparam detach = 1e-3
reset
alter vforce dc = rest_in
alter vout dc = rest_out

* ADMITTANCES
* Columns: frequency, then real and imaginary parts of the currents into in and out and of ref.
ac dec 20 1e6 2e10
let in_real = real(-i(vforce))
let in_imag = imag(-i(vforce))
let out_real = real(-i(vout))
let out_imag = imag(-i(vout))
let ref_real = real(v(ref))
let ref_imag = imag(v(ref))
wrdata @WORK@/in_driven.txt in_real in_imag out_real out_imag ref_real ref_imag
alter vforce ac = 0
alter vout ac = 1
ac dec 20 1e6 2e10
let in_real = real(-i(vforce))
let in_imag = imag(-i(vforce))
let out_real = real(-i(vout))
let out_imag = imag(-i(vout))
let ref_real = real(v(ref))
let ref_imag = imag(v(ref))
wrdata @WORK@/out_driven.txt in_real in_imag out_real out_imag ref_real ref_imag
echo "admittances written"
.endc
.end
