lm_pa1 and lm_pa2 gain, bandwidth, trim-mode band limit and limiting recovery

.param vdd=1.8
.include $ROOT/cells/lm_pa1.spice
.include $ROOT/cells/lm_pa2.spice

* COMPARATOR INPUT STAND-INS
* One pair each for lm_arm (8/1, about 45 fF a side) and lm_tcomp (8/0.5, about 25 fF a side).
.subckt comparator_inputs vdd vss inp inn
xarmp vdd inp tail_arm vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xarmn vdd inn tail_arm vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
iarm tail_arm vss 100u
xtcompp vdd inp tail_tcomp vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtcompn vdd inn tail_tcomp vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
itcomp tail_tcomp vss 100u
.ends comparator_inputs

* CHAIN UNDER TEST
* Each block gets its own supply pin so that its current can be read.
.subckt chain vdd_pa1 vdd_pa2 vdd vss inp inn midp midn outp outn code4 trim
iib1 vdd_pa1 ib1 20u
iib2 vdd_pa2 ib2 20u
xpa1 vdd_pa1 vss inp inn midp midn code4 vss vss vss vss ib1 lm_pa1
xpa2 vdd_pa2 vss midp midn outp outn trim ib2 lm_pa2
xload vdd vss outp outn comparator_inputs
.ends chain

* SUPPLY
vdd vdd 0 {vdd}
vsup1 vdd vdd_pa1 0
vsup2 vdd vdd_pa2 0
vhigh high 0 {vdd}

* TIA OUTPUT LEVEL
* The TIA's input device as a diode at its bias current, so the level follows the corner.
itia vdd level 3.5m
xlevel level level 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=32 ad=17.4 as=18 pd=148 ps=153
vshift cm level 0

* SMALL SIGNAL, NORMAL AND TRIM MODE
vpa inpa cm dc 0 ac 0.5
vna inna cm dc 0 ac -0.5
xa vdd_pa1 vdd_pa2 vdd 0 inpa inna mida_p mida_n outa_p outa_n high 0 chain
vc4b code4b 0 pulse({vdd} 0 20n 100p 100p 1u 2u)
xb vdd vdd vdd 0 inpa inna midb_p midb_n outb_p outb_n code4b high chain

* STEP FROM -10 MV AND FROM -400 MV TO +10 MV
* Only inp moves, as the TIA's out does against its slow ref.
vpc inpc cm pulse(-10m 10m 5n 20p 20p 30n 60n)
vnc innc cm 0
xc vdd vdd vdd 0 inpc innc midc_p midc_n outc_p outc_n high 0 chain
vpd inpd cm pulse(-400m 10m 5n 20p 20p 30n 60n)
vnd innd cm 0
xd vdd vdd vdd 0 inpd innd midd_p midd_n outd_p outd_n high 0 chain

.control
set num_threads=1

* SUPPLY CURRENT AND OUTPUT LEVELS
op
let idd_pa1_ma = 1000*(i(vsup1) + 20u)
let idd_pa2_ma = 1000*(i(vsup2) + 20u)
let out_cm_pa1_below_vdd_mv = 1000*(v(vdd) - 0.5*(v(mida_p) + v(mida_n)))
let out_cm_pa2_below_vdd_mv = 1000*(v(vdd) - 0.5*(v(outa_p) + v(outa_n)))
print idd_pa1_ma idd_pa2_ma out_cm_pa1_below_vdd_mv out_cm_pa2_below_vdd_mv

* GAIN AND BANDWIDTH
ac dec 40 100k 20g
let pa1 = db(v(mida_p) - v(mida_n))
let pa2 = db(v(outa_p) - v(outa_n)) - pa1
let both = db(v(outa_p) - v(outa_n))
let narrow = db(v(outb_p) - v(outb_n))
meas ac gain_pa1_db find pa1 at=1meg
meas ac gain_pa2_db find pa2 at=1meg
meas ac gain_chain_db find both at=1meg
meas ac gain_trim_db find narrow at=100k
let corner_pa1 = gain_pa1_db - 3
let corner_pa2 = gain_pa2_db - 3
let corner_chain = gain_chain_db - 3
let corner_trim = gain_trim_db - 3
meas ac bw_pa1 when pa1=corner_pa1 fall=1
meas ac bw_pa2 when pa2=corner_pa2 fall=1
meas ac bw_chain when both=corner_chain fall=1
meas ac bw_trim when narrow=corner_trim fall=1
let bw_pa1_mhz = bw_pa1/1e6
let bw_pa2_mhz = bw_pa2/1e6
let bw_chain_mhz = bw_chain/1e6
let bw_trim_mhz = bw_trim/1e6
print gain_pa1_db gain_pa2_db gain_chain_db bw_pa1_mhz bw_pa2_mhz bw_chain_mhz bw_trim_mhz

* NOISE REFERRED TO THE LM_PA1 INPUT
noise v(outa_p, outa_n) vpa dec 20 10meg 1g
setplot noise1
* Twenty points a decade from 10 MHz, so index 20 is 100 MHz.
let noise_rti_nv = 1e9*inoise_spectrum[20]
let noise_rti_uv = 1e6*noise2.inoise_total
print noise_rti_nv noise_rti_uv

* INPUT COMMON MODE
* Lowest lm_pa1 input level at which its gain is within 5 % of its gain 0.15 V above the
* TIA output level, and the margin from there to that level.
dc vshift -0.3 0.2 5m
let gain_cm = (v(midc_p) - v(midc_n))/(-10m)
let gain_rel = gain_cm/gain_cm[90]
meas dc cm_min_v find v(cm) when gain_rel=0.95 rise=1
meas dc cm_v find v(cm) at=0
let cm_margin_mv = 1000*(cm_v - cm_min_v)
print cm_v cm_min_v cm_margin_mv

* LIMITING RECOVERY
tran 2p 12n
let small_pa1 = v(midc_p) - v(midc_n)
let small = v(outc_p) - v(outc_n)
let limit_pa1 = v(midd_p) - v(midd_n)
let limit = v(outd_p) - v(outd_n)
meas tran swing_v find limit at=4n
meas tran t_small_pa1 when small_pa1=0 cross=1
meas tran t_small when small=0 cross=1
meas tran t_limit_pa1 when limit_pa1=0 cross=1
meas tran t_limit when limit=0 cross=1
let swing_mv = -1000*swing_v
let delay_small_ps = 1e12*(t_small - 5.01n)
let delay_limit_ps = 1e12*(t_limit - (5n + 20p*400/410))
let recovery_pa1_ps = 1e12*((t_limit_pa1 - (5n + 20p*400/410)) - (t_small_pa1 - 5.01n))
let recovery_ps = delay_limit_ps - delay_small_ps
print swing_mv delay_small_ps delay_limit_ps recovery_pa1_ps recovery_ps

* TRIM-MODE SETTLING
* The MSB is cleared at 20 ns, a step of -8 mV at the lm_pa1 input.
tran 50p 150n
let settle = v(outb_p) - v(outb_n)
meas tran settle_start find settle at=19n
meas tran settle_end find settle at=150n
let settled = (settle - settle_start)/(settle_end - settle_start)
meas tran t_settled when settled=0.99 cross=last
let settle_trim_ns = 1e9*(t_settled - 20n)
print settle_trim_ns
.endc
.end
