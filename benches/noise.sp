Noise at the timing-comparator input and single-shot jitter at 2 uA

.param vdd=1.8 amp=2u

vdd vdd 0 {vdd}
vlogic vdd_buf 0 {vdd}
vset settle 0 0
vtrim trim 0 0
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* APD AND INPUT NETWORK
iapd 0 in dc 0 ac 1 pwl(0 0 2n 0 3n {amp} 5n {amp} 6n 0)
capd in 0 1.5p
lres in nl 250n
rlres nl ndc 9.1
cdc ndc 0 1u

.include $ROOT/cells/lm_rx.spice
xrx vdd 0 in stop arm trim settle code4 code3 code2 code1 code0 lm_rx
xtdc stop 0 0 vdd_buf vdd_buf tdc_in sky130_fd_sc_hd__buf_4

.control
set num_threads=1

* NOISE, 10 MHz TO 1 GHZ
noise v(xrx.p2p, xrx.p2n) iapd dec 100 10meg 1g
* The density is written into the run's folder for the datasheet.
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let vn_rms = onoise_total

* 2 UA ECHO
* A largest step of 10 ps gave the peak, slope and jitter of a run at 2 ps throughout within
* 0.01 % at tt, in a quarter of the time.
tran 2p 20n 0 10p
let diff = v(xrx.p2p) - v(xrx.p2n)
meas tran peak_low min diff from=2n to=12n
meas tran peak_high max diff from=2n to=12n
let peak = abs(peak_low)
if peak_high > peak
  let peak = peak_high
end
let half = 0.5*peak_low
meas tran t_half when diff=$&half fall=1 from=2n
meas tran t_zero when diff=0 rise=1 td=$&t_half
let slope_v = deriv(diff)
meas tran slope find slope_v at=$&t_zero

let zt_peak = peak/2u
let noise_in_na = noise2.vn_rms/zt_peak*1e9
let jitter_ps = noise2.vn_rms/slope*1e12
let vn_mv = noise2.vn_rms*1e3
let zt_peak_kohm = zt_peak/1e3
let slope_mv_per_ns = slope*1e-6
echo "vn_mv = $&vn_mv"
echo "zt_peak_kohm = $&zt_peak_kohm"
echo "slope_mv_per_ns = $&slope_mv_per_ns"
echo "noise_in_na = $&noise_in_na"
echo "jitter_ps = $&jitter_ps"
.endc
.end
