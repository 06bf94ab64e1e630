lm_tia power-up with the DC block at 0 V and settle held high

.param vdd=1.8

* SUPPLY AND RESET
* The DC value serves the rest-level operating point and the PWL serves the ramp. settle
* follows the supply, as the reset of lm_trim holds it high from power-up.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vset settle 0 dc {vdd} pwl(0 0 10u {vdd})
vcode4 code4 0 dc {vdd} pwl(0 0 10u {vdd})
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* INPUT NETWORK
capd in 0 1.5p
lres in nl 250n
rlres nl ndc 9.1
cdc ndc 0 1u

* FRONT END WITH ITS LOAD
xbias vdd 0 ib_tia ib_pa1 ib_pa2 ib_arm ib_tcomp lm_bias
xtia vdd 0 in out ref settle ib_tia lm_tia
xpa1 vdd 0 out ref p1p p1n code4 code3 code2 code1 code0 ib_pa1 lm_pa1
cload1 p1p 0 40f
cload2 p1n 0 40f

.control
set num_threads=1

* REST LEVEL
op
let rest = v(in)
set rest = "$&rest"

* RAMP FROM A DISCHARGED DC BLOCK
* uic starts every node at 0 V, which is the power-up state of the DC block as well.
save v(in) v(ndc)
tran 0.5u 250u 0 0.5u uic
let late = time*(abs(v(in) - $rest) gt 5m)
let settle_us = (vecmax(late) - 10u)*1e6
meas tran in_150us_v find v(in) at=160u
let rest_v = $rest
echo "rest_v = $&rest_v"
echo "settle_us = $&settle_us"
.endc
.end
