Whole receiver with one large echo, voltages on the devices at in and out

.param vdd=1.8
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"
.param amp=@AMP@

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
* Echo of 1 ns rise, 2 ns top and 1 ns fall, from 0.5 ns, as in the walk bench.
iapd 0 in pwl(0 0 0.5n 0 1.5n {amp} 3.5n {amp} 4.5n 0)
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
save @VECTORS@
tran 10p @STOP@ 0 @MAX_STEP@
wrdata trace.txt @VECTORS@
echo "overload run done"
.endc
.end
