lm_bias output currents into 0.6 V and supply current

.param vdd=1.8
.include $ROOT/cells/lm_bias.spice

* SUPPLY
vdd vdd 0 {vdd}

* LOADS AT 0.6 V
vtia ib_tia 0 0.6
vpa1 ib_pa1 0 0.6
vpa2 ib_pa2 0 0.6
varm ib_arm 0 0.6
vtcomp ib_tcomp 0 0.6

xdut vdd 0 ib_tia ib_pa1 ib_pa2 ib_arm ib_tcomp lm_bias

.control
set num_threads=1
op
let ib_tia_ua = 1e6*i(vtia)
let ib_pa1_ua = 1e6*i(vpa1)
let ib_pa2_ua = 1e6*i(vpa2)
let ib_arm_ua = 1e6*i(varm)
let ib_tcomp_ua = 1e6*i(vtcomp)
let bias_idd_ua = -1e6*i(vdd)
let kick_mv = 1e3*v(xdut.kick)
print ib_tia_ua ib_pa1_ua ib_pa2_ua ib_arm_ua ib_tcomp_ua bias_idd_ua kick_mv
.endc
.end
