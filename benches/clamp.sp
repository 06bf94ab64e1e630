Clamp current against the excursion of in from its rest level, DC sweep

.param vdd=1.8

vdd vdd 0 {vdd}
vset settle 0 0
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* FORCED INPUT
* The input is swept, so the TIA loop is open and each clamp sees the drive it gets from out.
* The rest level is where the swept source carries no current.
vin in 0 0.75
xbias vdd 0 ib_tia ib_pa1 ib_pa2 ib_arm ib_tcomp lm_bias
xtia vdd 0 in out ref settle ib_tia lm_tia
xpa1 vdd 0 out ref p1p p1n code4 code3 code2 code1 code0 ib_pa1 lm_pa1

* SERIES RESISTOR COPIES
* The clamp currents are read across their series resistors, whose values these copies give
* at the corner. They must match xrsp and xrsn in lm_tia.
icalp 0 rcalp 100u
xrcalp rcalp 0 0 sky130_fd_pr__res_high_po w=5.7 l=0.7
icaln 0 rcaln 100u
xrcaln rcaln 0 0 sky130_fd_pr__res_high_po w=5.7 l=1.05

.control
set num_threads=1
dc vin 0.45 1.15 2m
let ip = (v(in) - v(xtia.sp))/(v(rcalp)/100u)
let in_clamp = (v(xtia.sn) - v(in))/(v(rcaln)/100u)
let itotal = i(vin)
meas dc v_rest when itotal=0
let v_hi = v_rest + 0.15
let v_lo = v_rest - 0.15
meas dc ip_rest find ip at=v_rest
meas dc in_rest find in_clamp at=v_rest

* INCREMENTAL RESISTANCE, 10 MV WIDE
let v_hi_a = v_hi - 5m
let v_hi_b = v_hi + 5m
let v_lo_a = v_lo - 5m
let v_lo_b = v_lo + 5m
meas dc ip_a find ip at=v_hi_a
meas dc ip_b find ip at=v_hi_b
meas dc in_a find in_clamp at=v_lo_a
meas dc in_b find in_clamp at=v_lo_b
let clamp_p_rest_ua = ip_rest*1e6
let clamp_n_rest_ua = in_rest*1e6
let clamp_p_ohm = 10m/(ip_b - ip_a)
let clamp_n_ohm = 10m/(in_a - in_b)
echo "rest_v = $&v_rest"
echo "clamp_p_rest_ua = $&clamp_p_rest_ua"
echo "clamp_n_rest_ua = $&clamp_n_rest_ua"
echo "clamp_p_ohm = $&clamp_p_ohm"
echo "clamp_n_ohm = $&clamp_n_ohm"
.endc
.end
