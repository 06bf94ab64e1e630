lm_bias and lm_arm reference start-up from a 10 us supply ramp against their own operating point

.param vdd=1.8
.include $ROOT/cells/lm_bias.spice
.include $ROOT/cells/lm_arm.spice

* SUPPLY
* The DC value serves the reference operating point and the PWL serves the ramp.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* BLOCK DIODES
* Each output feeds the bias diode of its block, drawn as in that block's cell. lm_arm is there
* whole, because its offset reference is self-biased and has a start-up of its own.
vstia ib_tia dtia 0
vspa1 ib_pa1 dpa1 0
vspa2 ib_pa2 dpa2 0
vsarm ib_arm darm 0
vstcomp ib_tcomp dtcomp 0
xdtia dtia dtia 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpa1 dpa1 dpa1 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xdpa2 dpa2 dpa2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xarm vdd 0 armin armin arm darm lm_arm
varmin armin 0 dc {vdd-0.45} pwl(0 0 10u {vdd-0.45})   $ the lm_pa2 output level
xdtcomp dtcomp dtcomp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdut vdd 0 ib_tia ib_pa1 ib_pa2 ib_arm ib_tcomp lm_bias

.control
set num_threads=1
save i(vstia) i(vspa1) i(vspa2) i(vsarm) i(vstcomp) @m.xdut.xmsi.msky130_fd_pr__nfet_01v8[id] v(xarm.tap_a) v(xarm.tap_b)

* REFERENCE OPERATING POINT
op
let ref = vector(5)
let ref[0] = i(vstia)
let ref[1] = i(vspa1)
let ref[2] = i(vspa2)
let ref[3] = i(vsarm)
let ref[4] = i(vstcomp)
let kick_ref = @m.xdut.xmsi.msky130_fd_pr__nfet_01v8[id]
let arm_offset_ref = v(xarm.tap_a) - v(xarm.tap_b)
set refplot = $curplot

* RAMP
tran 2n 14u 0 10n
let kick = @m.xdut.xmsi.msky130_fd_pr__nfet_01v8[id]
let arm_offset = v(xarm.tap_a) - v(xarm.tap_b)
linearize i(vstia) i(vspa1) i(vspa2) i(vsarm) i(vstcomp) kick arm_offset
let at10 = 5000
let at12 = 6000
let ramp = vector(5)
let ramp[0] = i(vstia)[at12]
let ramp[1] = i(vspa1)[at12]
let ramp[2] = i(vspa2)[at12]
let ramp[3] = i(vsarm)[at12]
let ramp[4] = i(vstcomp)[at12]

* WORST ERROR
* A dead core also settles, at zero, so either state below 5 uA fails outright.
let reference = {$refplot}.ref
let error = 100*abs(ramp - reference)/abs(reference)
let settle_error_pct = vecmax(error)
let live_min_ua = 1e6*vecmin(ramp)
let ref_min_ua = 1e6*vecmin(reference)
if live_min_ua < 5
  let settle_error_pct = 100
end
if ref_min_ua < 5
  let settle_error_pct = 100
end

* ARM REFERENCE
* The gate offset of lm_arm at 12 us against its operating point; a dead reference gives no
* offset, so either state below 10 mV fails outright.
let arm_offset_mv = 1e3*arm_offset[at12]
let arm_offset_ref_mv = 1e3*{$refplot}.arm_offset_ref
let arm_reference_error_pct = 100*abs(arm_offset_mv - arm_offset_ref_mv)/abs(arm_offset_ref_mv)
if arm_offset_mv < 10
  let arm_reference_error_pct = 100
end
if arm_offset_ref_mv < 10
  let arm_reference_error_pct = 100
end
print arm_offset_ref_mv arm_offset_mv arm_reference_error_pct

* KICK CURRENT
* The start-up device must be off once the core runs, at the end of the ramp and in the
* operating point. Its peak during the ramp shows that the probe reads the device.
let kick_current_na = 1e9*abs(kick[at10])
let kick_ref_na = 1e9*abs({$refplot}.kick_ref)
let kick_peak_na = 1e9*vecmax(abs(kick))
print ref_min_ua live_min_ua settle_error_pct kick_current_na kick_ref_na kick_peak_na
.endc
.end
