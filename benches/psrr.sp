Supply rejection of the whole receiver, vdd to the comparator input, trim code 10000

.param vdd=1.8

vdd vdd 0 dc {vdd} ac 1
vlogic vdd_buf 0 {vdd}
vset settle 0 0
vtrim trim 0 0
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* QUIET INPUT NETWORK
capd in 0 1.5p
lres in nl 250n
rlres nl ndc 9.1
cdc ndc 0 1u

.include $ROOT/cells/lm_rx.spice
xrx vdd 0 in stop arm trim settle code4 code3 code2 code1 code0 lm_rx
xtdc stop 0 0 vdd_buf vdd_buf tdc_in sky130_fd_sc_hd__buf_4

.control
set num_threads=1
save vdd xrx.p2p xrx.p2n xrx.out xrx.ref in

* OPERATING POINT
op
let offset_mv = 1000*(v(xrx.p2p) - v(xrx.p2n))
let in_v = v(in)
echo "offset_mv = $&offset_mv"
echo "in_v = $&in_v"

* GAIN FROM VDD, 1 TO 300 MHZ
* The sweep starts below the band and runs a little past it, because a decade sweep need not
* land on its end point. The worst gain is taken within the band.
ac dec 50 100k 320meg
let gain = db(v(xrx.p2p) - v(xrx.p2n))
let tia = db(v(xrx.out) - v(xrx.ref))
let in_band = (real(frequency) >= 0.999e6) & (real(frequency) <= 300.001e6)
let psrr_gain_db = vecmax(in_band*gain - (1 - in_band)*1e3)
let at_peak = in_band*(gain >= psrr_gain_db - 1e-9)
let psrr_freq_mhz = vecmax(at_peak*real(frequency))/1e6
echo "psrr_gain_db = $&psrr_gain_db"
echo "psrr_freq_mhz = $&psrr_freq_mhz"
meas ac gain_100khz_db find gain at=100k
meas ac gain_1mhz_db find gain at=1meg
meas ac gain_10mhz_db find gain at=10meg
meas ac gain_100mhz_db find gain at=100meg
meas ac gain_300mhz_db find gain at=300meg
meas ac tia_10mhz_db find tia at=10meg
.endc
.end
