* Whole receiver for the trimmed walk. Both of its decks include exactly this netlist, so a
* mismatch sample draws the same devices in both.

.param amp=2u trim_level={vdd} bit4=1 bit3=0 bit2=0 bit1=0 bit0=0

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vlogic vdd_buf 0 {vdd}
vset settle 0 0
vtrim trim 0 {trim_level}
vcode4 code4 0 {bit4*vdd}
vcode3 code3 0 {bit3*vdd}
vcode2 code2 0 {bit2*vdd}
vcode1 code1 0 {bit1*vdd}
vcode0 code0 0 {bit0*vdd}

* APD AND INPUT NETWORK
* Echo: 1 ns rise, 2 ns top, 1 ns fall, starting at 2 ns.
iapd 0 in pwl(0 0 2n 0 3n {amp} 5n {amp} 6n 0)
capd in 0 1.5p
lres in nl 250n
rlres nl ndc 9.1
cdc ndc 0 1u

* RECEIVER
.include @RECEIVER@
xrx vdd 0 in stop arm trim settle code4 code3 code2 code1 code0 lm_rx
xtdc stop 0 0 vdd_buf vdd_buf tdc_in sky130_fd_sc_hd__buf_4

* TRIP DRIVE
* A DC current drawn from ref moves the lm_pa1 input difference out - ref through the
* 200 ns low-pass resistor, about 11 mV a 0.1 uA at tt.
idrive xrx.ref 0 dc 0
