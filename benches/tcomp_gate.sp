lm_tcomp gate and first-edge latch with the cmp edge stepped across the rising arm

.param vdd=1.8
.param period=20n
.param fine=0
.param lead=0
.include $ROOT/cells/lm_tcomp.spice

* SUPPLIES AND BIAS
vddt vddt 0 {vdd}
vddl vddl 0 {vdd}
iibt vddt ibt 20u

* ARM
* One arm pulse a window, 12 ns wide, through two logic inverters for a real edge. varmfine adds
* the single arm edge of a fine window at 0.4 ns and is zero in the coarse run.
varm arm_coarse 0 pulse(0 {vdd} 20.5n 50p 50p 12n {period})
varmfine arm_in arm_coarse pwl(0 0 0.4n 0 0.45n {fine*vdd})
xarm1 arm_in 0 0 vddl vddl arm_n0 sky130_fd_sc_hd__inv_2
xarm2 arm_n0 0 0 vddl vddl arm sky130_fd_sc_hd__inv_2
cwarm arm 0 30f

* COMPARATOR INPUT
* A ring of 6 ns period at +-30 mV: positive for 3 ns, negative for 3 ns, positive again.
* The first crossing moves by 50 ps a window, from 0.6 ns before the arm edge to 0.55 ns after.
* A periodic pulse source with a period of 20.05 ns stopped ngspice at ss_cold with a step of
* 2.5e-23 s at one of its own edges, so the windows are written out. vringfine adds the crossing
* of a fine window, lead after the middle of its arm edge, and is zero in the coarse run.
.param vcm={vdd-0.45}
vcm cm 0 {vcm}
vring ring_coarse cm pwl(0 -15m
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
vringfine ring ring_coarse pwl(0 0 {0.425n+lead-25p} 0 {0.425n+lead+25p} {fine*30m})
eneg neg cm ring cm -1
rsp ring inp 1k
rsn neg inn 1k
cwp inp 0 20f
cwn inn 0 20f

* DEVICE UNDER TEST
vtrim trim 0 0
xtcomp vddt 0 inp inn arm trim stop ibt lm_tcomp
xload stop 0 0 vddl vddl stop_load sky130_fd_sc_hd__buf_4

* STEP CONTROL
* At the default trtol of 7 the coarse run stopped at ss_hot with a step of 2.5e-23 s at the end
* of a falling ring edge, as the earlier cell did at the same edge. A tighter trtol steps
* through it and adds under 1 % of points.
.option trtol=1

.control
set num_threads=1
save v(arm) v(xtcomp.cmp) v(stop) v(vddt) v(xtcomp.arm_buf) v(xtcomp.enable) v(xtcomp.arm_n)

* RESULTS OF EVERY WINDOW
* Windows 0 to 23 are the coarse sweep and the rest the fine windows. These vectors are made
* before the first run so that they outlive its plot.
let coarse = 24
let halvings = 6
let fines = 7
let fine_step_ps = 0.5
let windows = coarse + fines
let arm_rise = vector(windows)*0
let cmp_rise = vector(windows)*0
let stop_rise = vector(windows)*0
let stop_edges = vector(windows)*0
let window_lead = vector(windows)*0
let reset_delay_ps = 0
let enable_delay_ps = 0
let close_delay_ps = 0
let half = 0
let lead_blocked = 0
let lead_taken = 0
let boundary_found = 0
let window = 0
let w_start = 0
let w_end = 0

* COARSE RUN
tran 5p 500n 0 20p
let half = mean(v(vddt))/2

* GATE TIMING
* From the first arm edge to arm_buf, which releases the hit latch, to enable and to the closing
* of the block latch.
meas tran t_arm when v(arm)=$&half rise=1
meas tran t_reset when v(xtcomp.arm_buf)=$&half rise=1
meas tran t_enable when v(xtcomp.enable)=$&half rise=1
meas tran t_close when v(xtcomp.arm_n)=$&half fall=1
let reset_delay_ps = 1e12*(t_reset - t_arm)
let enable_delay_ps = 1e12*(t_enable - t_arm)
let close_delay_ps = 1e12*(t_close - t_arm)

* EDGE SEARCH
* Window k runs from 20 ns + k*period, with its arm edge near 0.5 ns into it. Each rising
* crossing is interpolated between the two points around it; a window without one keeps zero.
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let a0 = v(arm)[0,n-2]
let a1 = v(arm)[1,n-1]
let c0 = v(xtcomp.cmp)[0,n-2]
let c1 = v(xtcomp.cmp)[1,n-1]
let s0 = v(stop)[0,n-2]
let s1 = v(stop)[1,n-1]
let arm_up = (a0 lt half)*(a1 ge half)
let cmp_up = (c0 lt half)*(c1 ge half)
let stop_up = (s0 lt half)*(s1 ge half)
let arm_at = t0 + (half - a0)*(t1 - t0)/((a1 - a0)*arm_up + 1 - arm_up)
let cmp_at = t0 + (half - c0)*(t1 - t0)/((c1 - c0)*cmp_up + 1 - cmp_up)
let stop_at = t0 + (half - s0)*(t1 - t0)/((s1 - s0)*stop_up + 1 - stop_up)
let k = 0
while k < coarse
  let w_start = 20n + k*20n
  let w_end = w_start + 20n
  let inside = (t1 ge w_start)*(t1 lt w_end)
  let found = arm_up*inside
  let first = vecmin(arm_at*found + 1 - found)
  if first < 1
    let arm_rise[k] = first
  end
  let found = cmp_up*inside
  let first = vecmin(cmp_at*found + 1 - found)
  if first < 1
    let cmp_rise[k] = first
  end
  let found = stop_up*inside
  let first = vecmin(stop_at*found + 1 - found)
  if first < 1
    let stop_rise[k] = first
  end
  let stop_edges[k] = floor(mean(found)*length(found) + 0.5)
  let window_lead[k] = -0.625n + k*50p
  let k = k + 1
end

* COARSE BOUNDARY
* The fine windows go into the gap between the last blocked and the first taken coarse window.
* Without one blocked window followed at once by one taken window, nothing is placed and the
* deck counts one late window, so that a moved boundary cannot pass unseen.
let k = 1
while k < coarse
  let before = stop_edges[k-1]
  let after = stop_edges[k]
  if before = 0 & after = 1
    if boundary_found = 0
      let lead_blocked = window_lead[k-1]
      let lead_taken = window_lead[k]
    end
    let boundary_found = boundary_found + 1
  end
  let k = k + 1
end
destroy all

* HALVINGS
* A single edge from rest crosses the boundary a few ps away from the coarse windows, whose ring
* has a history, so the gap is first widened by 5 ps on each side. Six runs of one arm edge and
* one crossing then halve it to 0.9 ps. They only place the fine windows: a run with any stop
* edge within 1.5 ns of the crossing counts as taken.
let lead_blocked = lead_blocked - 5p
let lead_taken = lead_taken + 5p
let j = 0
while j < halvings
  if boundary_found = 1
    let lead_now = (lead_blocked + lead_taken)/2
    let tstop = 0.425n + lead_now + 1.5n
    alterparam fine = 1
    alterparam lead = $&lead_now
    reset
    tran 2p $&tstop 0 2p
    if vecmax(v(stop)) < half
      let lead_blocked = lead_now
    else
      let lead_taken = lead_now
    end
    destroy all
  end
  let j = j + 1
end

* FINE WINDOWS
* Seven windows step by 0.5 ps across the halved gap, each its own run with a largest step of
* 2 ps to 3.5 ns after the crossing.
let j = 0
while j < fines
  if boundary_found = 1
    let window = coarse + j
    let window_lead[window] = (lead_blocked + lead_taken)/2 + (j - (fines - 1)/2)*fine_step_ps*1p
    let lead_now = window_lead[window]
    let tstop = 0.425n + lead_now + 3.5n
    alterparam fine = 1
    alterparam lead = $&lead_now
    reset
    tran 2p $&tstop 0 2p
    let n = length(time)
    let t0 = time[0,n-2]
    let t1 = time[1,n-1]
    let a0 = v(arm)[0,n-2]
    let a1 = v(arm)[1,n-1]
    let c0 = v(xtcomp.cmp)[0,n-2]
    let c1 = v(xtcomp.cmp)[1,n-1]
    let s0 = v(stop)[0,n-2]
    let s1 = v(stop)[1,n-1]
    let found = (a0 lt half)*(a1 ge half)
    let first = vecmin((t0 + (half - a0)*(t1 - t0)/((a1 - a0)*found + 1 - found))*found + 1 - found)
    if first < 1
      let arm_rise[window] = first
    end
    let found = (c0 lt half)*(c1 ge half)
    let first = vecmin((t0 + (half - c0)*(t1 - t0)/((c1 - c0)*found + 1 - found))*found + 1 - found)
    if first < 1
      let cmp_rise[window] = first
    end
    let found = (s0 lt half)*(s1 ge half)
    let first = vecmin((t0 + (half - s0)*(t1 - t0)/((s1 - s0)*found + 1 - found))*found + 1 - found)
    if first < 1
      let stop_rise[window] = first
    end
    let stop_edges[window] = floor(mean(found)*length(found) + 0.5)
    destroy all
  end
  let j = j + 1
end

* VERDICTS
* Taken: one stop edge within 1 ns of the first cmp edge. Blocked: no stop edge. Anything else,
* a later edge or a second one, is late. A window without its arm or cmp edge counts as late,
* and so do fine windows that are all blocked or all marked, since they missed the boundary.
let gate_taken = 0
let gate_blocked = 0
let gate_late = 0
let fine_blocked = 0
let fine_marked = 0
let skew_last_blocked_ps = -1e5
let skew_first_taken_ps = 1e5
let delay_min_ps = 1e5
let delay_max_ps = -1e5
if boundary_found = 1
  let last = windows
else
  let last = coarse
  let gate_late = 1
  echo "no single blocked-to-taken step in the coarse sweep, fine windows not placed"
end
let k = 0
while k < last
  let skew = 1e12*(cmp_rise[k] - arm_rise[k])
  let delay = 1e12*(stop_rise[k] - cmp_rise[k])
  let found = arm_rise[k]*cmp_rise[k]
  if found = 0
    let gate_late = gate_late + 1
  else
    if k >= coarse
      if stop_edges[k] = 0
        let fine_blocked = fine_blocked + 1
      else
        let fine_marked = fine_marked + 1
      end
    end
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
if boundary_found = 1
  if fine_blocked = 0 | fine_marked = 0
    let gate_late = gate_late + 1
    echo "the fine windows do not straddle the boundary"
  end
end
let gate_delay_excess_ps = delay_max_ps - delay_min_ps
let boundary_gap_ps = skew_first_taken_ps - skew_last_blocked_ps
print reset_delay_ps enable_delay_ps close_delay_ps
print gate_late gate_taken gate_blocked
print skew_last_blocked_ps skew_first_taken_ps boundary_gap_ps
print delay_min_ps gate_delay_excess_ps
.endc
.end
