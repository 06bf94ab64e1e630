Whole receiver: trim by lm_trim, then echoes of 2 mA, 63 uA and 2 uA

.param vdd=1.8

* SUPPLIES AND TESTER
vdd vdd 0 {vdd}
vlogic vdd_buf 0 {vdd}
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 1u 0 1.001u {vdd})
* trim rises 2 us after the reset release, which the release's step at out needs to settle.
vtrim trim 0 pwl(0 0 3u 0 3.001u {vdd} 4.1u {vdd} 4.101u 0)
vload load 0 0
vcode_in code_in 0 0

* APD AND INPUT NETWORK
* Echoes in falling order, 400 ns apart, each 1 ns rise, 2 ns top, 1 ns fall.
iapd 0 in pwl(0 0 4.5u 0 4.501u 2m 4.503u 2m 4.504u 0
+ 4.9u 0 4.901u 63u 4.903u 63u 4.904u 0
+ 5.3u 0 5.301u 2u 5.303u 2u 5.304u 0)
capd in 0 1.5p
lres in nl 250n
rlres nl ndc 9.1
cdc ndc 0 1u

* RECEIVER
.include $ROOT/cells/lm_rx.spice
xrx vdd 0 in stop arm trim settle code4 code3 code2 code1 code0 lm_rx
xtdc stop 0 0 vdd_buf vdd_buf tdc_in sky130_fd_sc_hd__buf_4

* TRIM LOGIC
ain [clk rst_n trim load code_in code_in code_in code_in code_in stop]
+ [clk_d rst_n_d trim_d load_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d stop_d] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
atrim [clk_d rst_n_d trim_d load_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d stop_d]
+ [code4_d code3_d code2_d code1_d code0_d done_d settle_d] lm_trim_icarus
.model lm_trim_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/lm_trim.vvp"] delay=100p
aout [code4_d code3_d code2_d code1_d code0_d done_d settle_d]
+ [code4 code3 code2 code1 code0 done settle] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* STEP CONTROL
* Edges are only counted here. The largest step is 1 ns, and the corners of each silent source
* hold it to 200 ps from 2 ns before an echo to 20 ns after. Against 200 ps throughout, the trim
* picked the same code at tt and ss_cold and each mark moved by at most 17 ps, in a third of the
* time (200 ps had been checked against 20 ps at tt: same code, marks within 8 ps).
.param fine=200p
vgrid1 grid1 0 pulse(0 0 {4.5u - 2n} {fine} {fine} {fine} {4*fine} 28)
vgrid2 grid2 0 pulse(0 0 {4.9u - 2n} {fine} {fine} {fine} {4*fine} 28)
vgrid3 grid3 0 pulse(0 0 {5.3u - 2n} {fine} {fine} {fine} {4*fine} 28)
rgrid1 grid1 0 1k
rgrid2 grid2 0 1k
rgrid3 grid3 0 1k

.control
set num_threads=1
save v(stop) v(arm) v(done) v(vdd) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20p 5.7u 0 1n
let vhalf = 0.5*v(vdd)[0]
let code_now = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/v(vdd)
meas tran code_trim find code_now at=4.4u
meas tran done_trim find v(done) at=4.4u

* EDGES PER ECHO
* An echo is marked when stop rises once within 10 ns of its onset, and not in the 300 ns
* before or after. The sentinels stand where a measure finds no edge.
let marked = 0
foreach onset 4.5u 4.9u 5.3u
  let t_before = -1
  let t_first = -1
  let t_second = -1
  let t_after = -1
  let t_on = $onset
  let t_early = t_on - 300n
  let t_window = t_on + 10n
  let t_late = t_on + 300n
  meas tran t_before when v(stop)=$&vhalf rise=1 from=$&t_early to=$&t_on
  meas tran t_first when v(stop)=$&vhalf rise=1 from=$&t_on to=$&t_window
  meas tran t_second when v(stop)=$&vhalf rise=2 from=$&t_on to=$&t_window
  meas tran t_after when v(stop)=$&vhalf rise=1 from=$&t_window to=$&t_late
  if t_before < 0 & t_first > 0 & t_second < 0 & t_after < 0
    let marked = marked + 1
    let delay_ns = (t_first - t_on)*1e9
    echo "echo at $onset marked, $&delay_ns ns after onset"
  else
    echo "echo at $onset not marked: before $&t_before first $&t_first second $&t_second after $&t_after"
  end
end
echo "code_trim = $&code_trim"
echo "marked = $&marked"
.endc
.end
