Whole receiver noise at the timing-comparator input in normal mode

.param vdd=1.8
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"

* SUPPLY AND CONTROLS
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
iapd 0 in dc 0 ac 1
capd in 0 1.5p
lres in nl 250n
rlres nl ndc 9.1
cdc ndc 0 1u

* RECEIVER
.include "@RECEIVER@"
xrx vdd 0 in stop arm trim settle code4 code3 code2 code1 code0 lm_rx
xtdc stop 0 0 vdd_buf vdd_buf tdc_in sky130_fd_sc_hd__buf_4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* SPECTRUM
* arm_noise injects at in a seeded current with the input-referred density of this run over
* its band, which gives the rms that this run finds at the comparator input.
noise v(xrx.p2p, xrx.p2n) iapd dec 50 100k 10g
setplot noise1
wrdata spectrum.txt onoise_spectrum inoise_spectrum
echo "spectrum written"
.endc
.end
