lm_tia loop gain with 1.5 pF at the input and lm_pa1 as load

.param vdd=1.8 tian_v=0 tian_i=0

vdd vdd 0 {vdd}
vset settle 0 0
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* FRONT END WITHOUT INDUCTOR
* The inductor is a shunt to ground, so shorting it would ground the input. It is left out instead.
cin in 0 1.5p
xbias vdd 0 ib_tia ib_pa1 ib_pa2 ib_arm ib_tcomp lm_bias
xtia vdd 0 in out ref settle ib_tia lm_tia
xpa1 vdd 0 out ref p1p p1n code4 code3 code2 code1 code0 ib_pa1 lm_pa1
cload1 p1p 0 40f
cload2 p1n 0 40f

.control
set num_threads=1
* VOLTAGE INJECTION
alterparam tian_v = 1
alterparam tian_i = 0
reset
ac dec 40 100k 10g
let vf1 = v(xtia.tian_f)
let vr1 = v(in)

* CURRENT INJECTION
alterparam tian_v = 0
alterparam tian_i = 1
reset
ac dec 40 100k 10g
let ir2 = ac2.i(v.xtia.vtian)
let tv = -ac1.vr1/ac1.vf1
* ir2 flows through vtian from tian_f to in
let ti = ir2/(1 - ir2)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac gain_1meg find loop_mag at=1meg
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_phase at=f_unity
let pm_deg = 180 + phase_unity
let f_unity_mhz = f_unity/1e6
echo "pm_deg = $&pm_deg"
echo "loop_dc_gain = $&gain_1meg"
echo "f_unity_mhz = $&f_unity_mhz"
.endc
.end
