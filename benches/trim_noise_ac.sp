Whole receiver noise at the timing-comparator input in trim mode

.param vdd=1.8
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"
.csparam check_stop=@CHECK_STOP@

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vset settle 0 0
vtrim trim 0 {vdd}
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
.include "@NOISE@"

* RECEIVER
.include "@RECEIVER@"
xrx vdd 0 in stop arm trim settle code4 code3 code2 code1 code0 lm_rx
xtdc stop 0 0 vdd vdd tdc_in sky130_fd_sc_hd__buf_4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* SPECTRUM
* trim_noise injects at in a seeded current with the input-referred density of this run from
* 10 kHz to 50 MHz, which gives the rms that this run finds at the comparator input over that
* band (7.6 mV at tt). Nine tenths of that power lies between 0.3 and 10 MHz.
noise v(xrx.p2p, xrx.p2n) iapd dec 50 10k 1g
setplot noise1
wrdata spectrum.txt onoise_spectrum inoise_spectrum
echo "spectrum written"

* INJECTED NOISE
* Only the level check runs this, with the seeded source at in, the code held and the step
* limit of the trim runs.
if check_stop > 0
  save v(xrx.p2p) v(xrx.p2n)
  tran 5n $&check_stop 0 10n
  wrdata check.txt v(xrx.p2p) v(xrx.p2n)
  echo "check written"
end
.endc
.end
