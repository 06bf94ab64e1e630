Whole receiver through reset and trim by lm_trim in d_cosim, then an echo

.param vdd=1.8
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"
.param vdd_start=@VDD_START@ t_ramp=@RAMP@ t_release=@RELEASE@ t_clock=@CLOCK@
+ t_trim=@TRIM@ t_trim_end=@TRIM_END@ t_echo=@ECHO@ amp=@AMP@

* SUPPLY
vdd vdd 0 pwl(0 {vdd_start} {t_ramp} {vdd})

* TESTER
* The clock starts at the reset release. lm_trim holds every flop in reset before it, and its
* edges would otherwise keep the step short over the whole reset.
vclk clk 0 pulse(0 {vdd} {t_clock} 1n 1n 49n 100n)

* rst_n falls once at 100 ns, because the flops of lm_trim take the reset on that edge in
* Icarus. Held low from time zero, it left the code unknown through the reset, which the bridges
* pass on as 00000, and the run at ss_cold then took over 30 CPU minutes. At 1 ns the edge met
* the rejected first steps of the ramp, and d_cosim reported a time reversal at ss_hot.
vrst rst_n 0 pwl(0 {vdd} 100n {vdd} 101n 0 {t_release} 0 {t_release+1n} {vdd})
vtrim trim 0 pwl(0 0 {t_trim} 0 {t_trim+1n} {vdd} {t_trim_end} {vdd} {t_trim_end+1n} 0)
vload load 0 0
vcode_in code_in 0 0

* APD AND INPUT NETWORK
* Echo of 1 ns rise, 2 ns top and 1 ns fall. A run without one sets t_echo past its end.
iapd 0 in pwl(0 0 {t_echo} 0 {t_echo+1n} {amp} {t_echo+3n} {amp} {t_echo+4n} 0)
capd in 0 1.5p
lres in nl 250n
rlres nl ndc 9.1
cdc ndc 0 1u
.include "@NOISE@"

* RECEIVER
.include "@RECEIVER@"
xrx vdd 0 in stop arm trim settle code4 code3 code2 code1 code0 lm_rx
xtdc stop 0 0 vdd vdd tdc_in sky130_fd_sc_hd__buf_4

* TRIM LOGIC
ain [clk rst_n trim load code_in code_in code_in code_in code_in stop]
+ [clk_d rst_n_d trim_d load_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d stop_d] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
atrim [clk_d rst_n_d trim_d load_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d stop_d]
+ [code4_d code3_d code2_d code1_d code0_d done_d settle_d] lm_trim_icarus
.model lm_trim_icarus d_cosim simulation="ivlng" sim_args=["@LOGIC@"] delay=100p
aout [code4_d code3_d code2_d code1_d code0_d done_d settle_d]
+ [code4_l code3_l code2_l code1_l code0_l done settle_l] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* LOGIC OUTPUT DRIVERS
* Standard cells on vdd, so that settle and the code follow the supply as it ramps.
xdrive4 code4_l 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_4
xdrive3 code3_l 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_4
xdrive2 code2_l 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_4
xdrive1 code1_l 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_4
xdrive0 code0_l 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_4
xdrives settle_l 0 0 vdd vdd settle sky130_fd_sc_hd__buf_4

* STEP CONTROL
* Silent sources whose breakpoints hold the step to 10 ns from the reset release on and to
* 100 ps from 20 ns before the echo. A pulse with no flat top sets no breakpoints in ngspice,
* so rise, top and fall are each one step long. ngspice cuts the step after every breakpoint,
* so a finer grid costs several steps a point: at 2 ns the run took 45 % longer for the same code.
vgrid_trim grid_trim 0 pulse(0 0 {t_release} 10n 10n 10n 40n)
rgrid_trim grid_trim 0 1k
vgrid_echo grid_echo 0 pulse(0 0 {t_echo-20n} 100p 100p 100p 400p)
rgrid_echo grid_echo 0 1k

.control
set num_threads=1
save v(clk) v(trim) v(settle) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(stop) v(arm) v(in) v(xrx.out) v(xrx.ref) v(vdd)
tran @STEP@ @STOP@ 0 @MAX_STEP@ @UIC@
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata trace.txt v(clk) v(trim) v(settle) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(stop) v(arm) v(in) v(xrx.out) v(xrx.ref) v(vdd)
echo "trim sequence done"
.endc
.end
