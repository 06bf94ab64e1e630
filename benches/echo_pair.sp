A 2 uA echo after a large echo, against the 2 uA echo alone, trim code 10000

.param vdd=1.8 first=20m second=2u spacing=1200n
.param onset1=2n onset2={onset1 + spacing}
.csparam onset1={onset1}
.csparam onset2={onset2}
.csparam spacing={spacing}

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
* Each echo: 1 ns rise, 2 ns top, 1 ns fall.
iecho1 0 in pwl(0 0 {onset1} 0 {onset1 + 1n} {first} {onset1 + 3n} {first} {onset1 + 4n} 0)
iecho2 0 in pwl(0 0 {onset2} 0 {onset2 + 1n} {second} {onset2 + 3n} {second} {onset2 + 4n} 0)
capd in 0 1.5p
lres in nl 250n
rlres nl ndc 9.1
cdc ndc 0 1u

.include $ROOT/cells/lm_rx.spice
xrx vdd 0 in stop arm trim settle code4 code3 code2 code1 code0 lm_rx
xtdc stop 0 0 vdd_buf vdd_buf tdc_in sky130_fd_sc_hd__buf_4

* STEP CONTROL
* The largest step is 1 ns, for the quiet stretch between the echoes. While each silent source
* below runs, its corners put a breakpoint every 19 ps (3.9 ps for vgrid3), and ngspice restarts
* after each breakpoint at a fraction of its last step, so the step stays under 10 ps (2 ps around
* the mark of the 2 uA echo). A pulse with no width gives breakpoints in its first period only.
* Without a first echo, vgrid1 starts after the run ends, so that the 2 uA echo alone takes the
* same steps as in the pair.
.param fine=19p edge=3.9p
vgrid1 grid1 0 pulse(0 0 {first > 0 ? onset1 : 1} {fine} {fine} {fine} {3*fine} 395)   $ 22.5 ns
vgrid2 grid2 0 pulse(0 0 {onset2} {fine} {fine} {fine} {3*fine} 53)                    $ 3 ns
vgrid3 grid3 0 pulse(0 0 {onset2 + 3n} {edge} {edge} {edge} {3*edge} 342)              $ 4 ns
vgrid4 grid4 0 pulse(0 0 {onset2 + 7n} {fine} {fine} {fine} {3*fine} 53)               $ 3 ns
rgrid1 grid1 0 1k
rgrid2 grid2 0 1k
rgrid3 grid3 0 1k
rgrid4 grid4 0 1k

.control
set num_threads=1
save v(stop) v(arm) v(vdd) v(xrx.p2p) v(xrx.p2n)
let t_end = onset2 + 10n
let t_first_window = onset1 + 10n
let t_window = onset2 + 10n
set t_end = $&t_end
set t_first_window = $&t_first_window
set t_window = $&t_window
set t_onset1 = $&onset1
set t_onset2 = $&onset2

let spacing_ns = spacing*1e9
echo "spacing_ns = $&spacing_ns"

* PAIR
tran 2p $t_end 0 1n
let vhalf = 0.5*v(vdd)[0]
let diff = v(xrx.p2p) - v(xrx.p2n)
meas tran base_pair find diff at=$t_onset2
set base_pair = $&base_pair

* Sentinels stand where a measure finds no edge.
let t_first = -1
let t_between = -1
let t_mark = -1
let t_second_mark = -1
let t_arm_fall = -1
meas tran t_first when v(stop)=$&vhalf rise=1 from=$t_onset1 to=$t_first_window
meas tran t_between when v(stop)=$&vhalf rise=1 from=$t_first_window to=$t_onset2
meas tran t_mark when v(stop)=$&vhalf rise=1 from=$t_onset2 to=$t_window
meas tran t_second_mark when v(stop)=$&vhalf rise=2 from=$t_onset2 to=$t_window
meas tran t_arm_fall when v(arm)=$&vhalf fall=1 from=$t_onset1 to=$t_onset2

* A when-measure keeps seven digits, 1 ps at 1.2 us, so delays are measured from the onset.
set marked = 0
if t_between < 0 & t_mark > 0 & t_second_mark < 0
  set marked = 1
  meas tran pair_delay trig at=$t_onset2 targ v(stop) val=$&vhalf rise=1 td=$t_onset2
  let delay = pair_delay*1e12
  set delay_pair = $&delay
end
if t_first > 0
  let delay_first = (t_first - onset1)*1e12
  echo "first_delay_ps = $&delay_first"
else
  echo "first echo not marked within 10 ns"
end
if t_arm_fall > 0
  let arm_fall_ns = (t_arm_fall - onset1)*1e9
  echo "arm_fall_ns = $&arm_fall_ns"
else
  echo "arm did not fall between the echoes"
end
echo "stop edges: first $&t_first between $&t_between mark $&t_mark second $&t_second_mark"

* 2 UA ECHO ALONE
alterparam first = 0
reset
tran 2p $t_end 0 1n
let vhalf = 0.5*v(vdd)[0]
let diff = v(xrx.p2p) - v(xrx.p2n)
meas tran base_alone find diff at=$t_onset2
let t_alone = -1
let t_alone_second = -1
meas tran t_alone when v(stop)=$&vhalf rise=1 from=$t_onset2 to=$t_window
meas tran t_alone_second when v(stop)=$&vhalf rise=2 from=$t_onset2 to=$t_window
if t_alone < 0 | t_alone_second > 0
  echo "the 2 uA echo alone is not marked once: $&t_alone $&t_alone_second"
else
  meas tran alone_delay trig at=$t_onset2 targ v(stop) val=$&vhalf rise=1 td=$t_onset2
  let delay_alone_ps = alone_delay*1e12
  echo "delay_alone_ps = $&delay_alone_ps"
  if $marked = 1
    let delay_pair_ps = $delay_pair
    let delay_change_ps = delay_pair_ps - delay_alone_ps
    let shift_ps = abs(delay_change_ps)
    echo "delay_pair_ps = $&delay_pair_ps"
    echo "delay_change_ps = $&delay_change_ps"
    echo "shift_ps = $&shift_ps"
  end
end

* Baseline left at the comparator input by the first echo, at the onset of the second.
let baseline_mv = 1000*($base_pair - base_alone)
echo "baseline_mv = $&baseline_mv"
echo "marked = $marked"
.endc
.end
