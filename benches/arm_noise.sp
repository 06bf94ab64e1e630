Whole receiver in normal mode with seeded noise at in and a 2 uA echo

.param vdd=1.8
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"
.param t_echo=@ECHO@ amp=@AMP@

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
* Echo of 1 ns rise, 2 ns top and 1 ns fall.
iapd 0 in pwl(0 0 {t_echo} 0 {t_echo+1n} {amp} {t_echo+3n} {amp} {t_echo+4n} 0)
capd in 0 1.5p
lres in nl 250n
rlres nl ndc 9.1
cdc ndc 0 1u
.include "@NOISE@"

* RECEIVER
.include "@RECEIVER@"
xrx vdd 0 in stop arm trim settle code4 code3 code2 code1 code0 lm_rx
xtdc stop 0 0 vdd_buf vdd_buf tdc_in sky130_fd_sc_hd__buf_4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(stop) v(arm) v(xrx.p2p) v(xrx.p2n) v(xrx.xtcomp.cmp)
tran 10p @STOP@ 0 @MAX_STEP@
wrdata trace.txt v(stop) v(arm) v(xrx.p2p) v(xrx.p2n) v(xrx.xtcomp.cmp)
echo "arm noise run done"
.endc
.end
