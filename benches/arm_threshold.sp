Arm threshold against the 2 uA echo lobe and the noise at the comparator input

.param vdd=1.8 amp=2u depth=10m

* RECEIVER
vdd vdd 0 {vdd}
vlogic vdd_buf 0 {vdd}
vset settle 0 0
vtrim trim 0 0
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
iapd 0 in dc 0 ac 1 pwl(0 0 2n 0 3n {amp} 5n {amp} 6n 0)
capd in 0 1.5p
lres in nl 250n
rlres nl ndc 9.1
cdc ndc 0 1u
.include $ROOT/cells/lm_rx.spice
xrx vdd 0 in stop arm trim settle code4 code3 code2 code1 code0 lm_rx
xtdc stop 0 0 vdd_buf vdd_buf tdc_in sky130_fd_sc_hd__buf_4

* ARMING PATH
* lm_arm behind its own lm_pa2 and lm_bias, loaded by lm_tcomp. The lm_pa2 inputs see echo
* lobes of the lm_pa1 output's shape (2 uA, tt) at its common mode, through its loads.
vdda vdda 0 {vdd}
xbias vdda 0 ib_tia ib_pa1 ib_pa2 ib_arm ib_tcomp lm_bias
xdtia ib_tia ib_tia 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpa1 ib_pa1 ib_pa1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcmp cmp 0 {vdd-0.25}
vcmn cmn 0 {vdd-0.25}
vshape shape 0 pwl(0n 0 0.25n 0 0.5n -0.031 0.75n -0.117 1n -0.267
+ 1.25n -0.472 1.5n -0.687 1.75n -0.862 2n -0.969 2.25n -1.000
+ 2.5n -0.958 2.75n -0.858 3n -0.717 3.25n -0.550 3.5n -0.350
+ 3.75n -0.102 4n 0.193 4.25n 0.516 4.5n 0.819 4.75n 1.050
+ 5n 1.181 5.25n 1.208 5.5n 1.143 5.75n 1.005 6n 0.818
+ 6.25n 0.605 6.5n 0.389 6.75n 0.186 7n 0.011 7.25n -0.130
+ 7.5n -0.231 7.75n -0.293 8n -0.318 8.5n -0.282 9n -0.179
+ 9.5n -0.063 10n 0.029 10.5n 0.078 11n 0.087 11.5n 0.068
+ 12n 0.036 12.5n 0.005 13n -0.015 13.5n -0.024 14n -0.023 15n 0) td=2n
elobep lobep cmp shape 0 {depth/2}
eloben loben cmn shape 0 {-depth/2}
xrp1 lobep qp 0 sky130_fd_pr__res_high_po w=1.41 l=5.95
xrp2 lobep qp 0 sky130_fd_pr__res_high_po w=1.41 l=5.95
xrp3 lobep qp 0 sky130_fd_pr__res_high_po w=1.41 l=5.95
xrp4 lobep qp 0 sky130_fd_pr__res_high_po w=1.41 l=5.95
xrn1 loben qn 0 sky130_fd_pr__res_high_po w=1.41 l=5.95
xrn2 loben qn 0 sky130_fd_pr__res_high_po w=1.41 l=5.95
xrn3 loben qn 0 sky130_fd_pr__res_high_po w=1.41 l=5.95
xrn4 loben qn 0 sky130_fd_pr__res_high_po w=1.41 l=5.95
xband qp qn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
vtrimt trimt 0 0
xpa2 vdda 0 qp qn tp tn trimt ib_pa2 lm_pa2
xarm vdda 0 tp tn tarm ib_arm lm_arm
xtcomp vdda 0 tp tn tarm trimt tstop ib_tcomp lm_tcomp
cwtp tp 0 20f
cwtn tn 0 20f
cwarm tarm 0 10f

* A tight truncation-error tolerance takes short steps at the edges and long ones in the quiet
* stretches.
.option trtol=1

.control
set num_threads=1

* NOISE AT THE COMPARATOR INPUT, 10 MHZ TO 1 GHZ
noise v(xrx.p2p, xrx.p2n) iapd dec 100 10meg 1g
setplot noise2
let vn_mv = 1e3*onoise_total
set vn_mv = $&vn_mv

* 2 UA ECHO
* The lobe is read against the level before the echo, which holds the chain's untrimmed offset.
save v(vdd) v(xrx.p2p) v(xrx.p2n) v(arm)
tran 2p 80n 0 100p
let diff = v(xrx.p2p) - v(xrx.p2n)
let half = 0.5*v(vdd)[0]
meas tran base_2ua avg diff from=0 to=2n
meas tran low_2ua min diff from=2n to=7n
let lobe_2ua_mv = 1e3*(base_2ua - low_2ua)
set lobe_2ua_mv = $&lobe_2ua_mv
let half_low = base_2ua + 0.5*(low_2ua - base_2ua)
let t_arm = -1
let t_half = -1
let t_zero = -1
let t_fall = -1
meas tran t_arm when v(arm)=$&half rise=1 from=2n
meas tran t_half when diff=$&half_low fall=1 from=2n
set arm_lead_2ua_ps = -1e5
set arm_width_2ua_ns = 0
if t_arm > 0 & t_half > 0
  meas tran t_zero when diff=$&base_2ua rise=1 from=$&t_half
  meas tran t_fall when v(arm)=$&half fall=1 from=$&t_arm
  if t_zero > 0 & t_fall > 0
    let lead = 1e12*(t_zero - t_arm)
    let width = 1e9*(t_fall - t_arm)
    set arm_lead_2ua_ps = $&lead
    set arm_width_2ua_ns = $&width
  end
end
if $arm_lead_2ua_ps < 0
  echo "the 2 uA echo is not armed ahead of its crossing"
end

* THRESHOLD SEARCH
* depth is the first lobe at the lm_pa1 output level, bisected over 15 to 60 mV or so at the
* lm_pa2 output. Each run reads its own lobe there and whether tarm rose. Only the arming path
* changes between runs, so the sources are altered in place and no reset is needed. Against a
* 5 ps step at tt the threshold moved by 0.002 mV.
save v(vdda) v(tp) v(tn) v(tarm)
set low = 4e-3
set high = 16e-3
set lobe_fire = 0
set lobe_miss = 0
foreach step 1 2 3 4 5 6 7 8
  let middle = 0.5*($low + $high)
  set depth = $&middle
  let gain_p = 0.5*middle
  let gain_n = -0.5*middle
  alter elobep gain = $&gain_p
  alter eloben gain = $&gain_n
  tran 2p 9n 0 100p
  let lobe = v(tp) - v(tn)
  meas tran base avg lobe from=0 to=2n
  meas tran low_lobe min lobe from=2n to=7n
  meas tran arm_max max v(tarm) from=2n to=9n
  let lobe_mv = 1e3*(base - low_lobe)
  if arm_max > 0.5*v(vdda)[0]
    set high = $depth
    set lobe_fire = $&lobe_mv
  else
    set low = $depth
    set lobe_miss = $&lobe_mv
  end
end

* FIGURES
* A threshold outside the bracket is printed as 0 (every lobe armed) or 1000 mV (none did),
* which fails one row, rather than a number from nothing.
if $lobe_fire = 0
  echo "no lobe of the search armed"
  let threshold_mv = 1e3
else
  if $lobe_miss = 0
    echo "every lobe of the search armed"
    let threshold_mv = 0
  else
    let threshold_mv = 0.5*($lobe_fire + $lobe_miss)
  end
end
let lobe_2ua_mv = $lobe_2ua_mv
let vn_mv = $vn_mv
let lobe_ratio = threshold_mv/lobe_2ua_mv
let noise_ratio = threshold_mv/vn_mv
let arm_lead_2ua_ps = $arm_lead_2ua_ps
let arm_width_2ua_ns = $arm_width_2ua_ns
echo "threshold_mv = $&threshold_mv"
echo "lobe_2ua_mv = $&lobe_2ua_mv"
echo "vn_mv = $&vn_mv"
echo "lobe_ratio = $&lobe_ratio"
echo "noise_ratio = $&noise_ratio"
echo "arm_lead_2ua_ps = $&arm_lead_2ua_ps"
echo "arm_width_2ua_ns = $&arm_width_2ua_ns"
.endc
.end
