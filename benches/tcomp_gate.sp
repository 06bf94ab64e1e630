lm_tcomp gate and first-edge latch with the cmp edge stepped across the rising arm

.param vdd=1.8
.param period=20n
.include $ROOT/cells/lm_tcomp.spice

* SUPPLIES AND BIAS
vddt vddt 0 {vdd}
vddl vddl 0 {vdd}
iibt vddt ibt 20u

* ARM
* One arm pulse a window, 12 ns wide, through two logic inverters for a real edge.
varm arm_in 0 pulse(0 {vdd} 20.5n 50p 50p 12n {period})
xarm1 arm_in 0 0 vddl vddl arm_n0 sky130_fd_sc_hd__inv_2
xarm2 arm_n0 0 0 vddl vddl arm sky130_fd_sc_hd__inv_2
cwarm arm 0 30f

* COMPARATOR INPUT
* A ring of 6 ns period at +-30 mV: positive for 3 ns, negative for 3 ns, positive again.
* The first crossing moves by 50 ps a window, from 0.6 ns before the arm edge to 0.55 ns after.
* A periodic pulse source with a period of 20.05 ns stopped ngspice at ss_cold with a step of
* 2.5e-23 s at one of its own edges, so the windows are written out.
.param vcm={vdd-0.45}
vcm cm 0 {vcm}
vring ring cm pwl(0 -15m
+ 19.875n -15m 19.925n 15m 22.875n 15m 22.925n -15m 25.875n -15m 25.925n 15m 28.875n 15m 28.925n -15m
+ 39.925n -15m 39.975n 15m 42.925n 15m 42.975n -15m 45.925n -15m 45.975n 15m 48.925n 15m 48.975n -15m
+ 59.975n -15m 60.025n 15m 62.975n 15m 63.025n -15m 65.975n -15m 66.025n 15m 68.975n 15m 69.025n -15m
+ 80.025n -15m 80.075n 15m 83.025n 15m 83.075n -15m 86.025n -15m 86.075n 15m 89.025n 15m 89.075n -15m
+ 100.075n -15m 100.125n 15m 103.075n 15m 103.125n -15m 106.075n -15m 106.125n 15m 109.075n 15m 109.125n -15m
+ 120.125n -15m 120.175n 15m 123.125n 15m 123.175n -15m 126.125n -15m 126.175n 15m 129.125n 15m 129.175n -15m
+ 140.175n -15m 140.225n 15m 143.175n 15m 143.225n -15m 146.175n -15m 146.225n 15m 149.175n 15m 149.225n -15m
+ 160.225n -15m 160.275n 15m 163.225n 15m 163.275n -15m 166.225n -15m 166.275n 15m 169.225n 15m 169.275n -15m
+ 180.275n -15m 180.325n 15m 183.275n 15m 183.325n -15m 186.275n -15m 186.325n 15m 189.275n 15m 189.325n -15m
+ 200.325n -15m 200.375n 15m 203.325n 15m 203.375n -15m 206.325n -15m 206.375n 15m 209.325n 15m 209.375n -15m
+ 220.375n -15m 220.425n 15m 223.375n 15m 223.425n -15m 226.375n -15m 226.425n 15m 229.375n 15m 229.425n -15m
+ 240.425n -15m 240.475n 15m 243.425n 15m 243.475n -15m 246.425n -15m 246.475n 15m 249.425n 15m 249.475n -15m
+ 260.475n -15m 260.525n 15m 263.475n 15m 263.525n -15m 266.475n -15m 266.525n 15m 269.475n 15m 269.525n -15m
+ 280.525n -15m 280.575n 15m 283.525n 15m 283.575n -15m 286.525n -15m 286.575n 15m 289.525n 15m 289.575n -15m
+ 300.575n -15m 300.625n 15m 303.575n 15m 303.625n -15m 306.575n -15m 306.625n 15m 309.575n 15m 309.625n -15m
+ 320.625n -15m 320.675n 15m 323.625n 15m 323.675n -15m 326.625n -15m 326.675n 15m 329.625n 15m 329.675n -15m
+ 340.675n -15m 340.725n 15m 343.675n 15m 343.725n -15m 346.675n -15m 346.725n 15m 349.675n 15m 349.725n -15m
+ 360.725n -15m 360.775n 15m 363.725n 15m 363.775n -15m 366.725n -15m 366.775n 15m 369.725n 15m 369.775n -15m
+ 380.775n -15m 380.825n 15m 383.775n 15m 383.825n -15m 386.775n -15m 386.825n 15m 389.775n 15m 389.825n -15m
+ 400.825n -15m 400.875n 15m 403.825n 15m 403.875n -15m 406.825n -15m 406.875n 15m 409.825n 15m 409.875n -15m
+ 420.875n -15m 420.925n 15m 423.875n 15m 423.925n -15m 426.875n -15m 426.925n 15m 429.875n 15m 429.925n -15m
+ 440.925n -15m 440.975n 15m 443.925n 15m 443.975n -15m 446.925n -15m 446.975n 15m 449.925n 15m 449.975n -15m
+ 460.975n -15m 461.025n 15m 463.975n 15m 464.025n -15m 466.975n -15m 467.025n 15m 469.975n 15m 470.025n -15m
+ 481.025n -15m 481.075n 15m 484.025n 15m 484.075n -15m 487.025n -15m 487.075n 15m 490.025n 15m 490.075n -15m)
eneg neg cm ring cm -1
rsp ring inp 1k
rsn neg inn 1k
cwp inp 0 20f
cwn inn 0 20f

* DEVICE UNDER TEST
vtrim trim 0 0
xtcomp vddt 0 inp inn arm trim stop ibt lm_tcomp
xload stop 0 0 vddl vddl stop_load sky130_fd_sc_hd__buf_4

.control
set num_threads=1
save v(arm) v(xtcomp.cmp) v(stop) v(vddt) v(xtcomp.arm_buf) v(xtcomp.enable) v(xtcomp.arm_n)
tran 5p 500n 0 20p
let va = v(arm)
let vc = v(xtcomp.cmp)
let vs = v(stop)
let half = mean(v(vddt))/2

* GATE TIMING
* From the first arm edge to the flop's reset input, to enable and to the closing of the latch.
meas tran t_arm when v(arm)=$&half rise=1
meas tran t_reset when v(xtcomp.arm_buf)=$&half rise=1
meas tran t_enable when v(xtcomp.enable)=$&half rise=1
meas tran t_close when v(xtcomp.arm_n)=$&half fall=1
let reset_delay_ps = 1e12*(t_reset - t_arm)
let enable_delay_ps = 1e12*(t_enable - t_arm)
let close_delay_ps = 1e12*(t_close - t_arm)
print reset_delay_ps enable_delay_ps close_delay_ps

* EDGE SEARCH
* Window k runs from 20 ns + k*period, with its arm edge near 0.5 ns into it.
let windows = 24
let arm_rise = vector(windows)*0
let cmp_rise = vector(windows)*0
let stop_rise = vector(windows)*0
let stop_edges = vector(windows)*0
let n = length(time)
let i = 1
while i < n
  let t0 = time[i-1]
  let t1 = time[i]
  let k = floor((t1 - 20n)/20n)
  if k >= windows
    let k = -1
  end
  if k >= 0
    if va[i-1] < half
      if va[i] >= half
        if arm_rise[k] = 0
          let arm_rise[k] = t0 + (half - va[i-1])*(t1 - t0)/(va[i] - va[i-1])
        end
      end
    end
    if vc[i-1] < half
      if vc[i] >= half
        if cmp_rise[k] = 0
          let cmp_rise[k] = t0 + (half - vc[i-1])*(t1 - t0)/(vc[i] - vc[i-1])
        end
      end
    end
    if vs[i-1] < half
      if vs[i] >= half
        let stop_edges[k] = stop_edges[k] + 1
        if stop_rise[k] = 0
          let stop_rise[k] = t0 + (half - vs[i-1])*(t1 - t0)/(vs[i] - vs[i-1])
        end
      end
    end
  end
  let i = i + 1
end

* VERDICTS
* Taken: one stop edge within 1 ns of the first cmp edge. Blocked: no stop edge. Anything else,
* a later edge or a second one, is late. A window without its arm or cmp edge counts as late.
let gate_taken = 0
let gate_blocked = 0
let gate_late = 0
let skew_last_blocked_ps = -1e5
let skew_first_taken_ps = 1e5
let delay_min_ps = 1e5
let delay_max_ps = -1e5
let k = 0
while k < windows
  let skew = 1e12*(cmp_rise[k] - arm_rise[k])
  let delay = 1e12*(stop_rise[k] - cmp_rise[k])
  let found = arm_rise[k]*cmp_rise[k]
  if found = 0
    let gate_late = gate_late + 1
  else
    if stop_edges[k] = 0
      let gate_blocked = gate_blocked + 1
      if skew > skew_last_blocked_ps
        let skew_last_blocked_ps = skew
      end
    else
      if stop_edges[k] = 1 & delay < 1000
        let gate_taken = gate_taken + 1
        if skew < skew_first_taken_ps
          let skew_first_taken_ps = skew
        end
        if delay < delay_min_ps
          let delay_min_ps = delay
        end
        if delay > delay_max_ps
          let delay_max_ps = delay
        end
      else
        let gate_late = gate_late + 1
        let edges = stop_edges[k]
        echo "window $&k late: cmp at $&skew ps from arm, $&edges stop edges"
      end
    end
  end
  let k = k + 1
end
let gate_delay_excess_ps = delay_max_ps - delay_min_ps
print gate_late gate_taken gate_blocked
print skew_last_blocked_ps skew_first_taken_ps
print delay_min_ps gate_delay_excess_ps
.endc
.end
