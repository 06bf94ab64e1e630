lm_arm and lm_tcomp on echo-shaped pulses at threshold, 2 uA and clipping level

.param vdd=1.8
.param vcm={vdd-0.45}
* A residual offset of +2 mV after trim leaves cmp high at rest, so the first lobe
* must pull it low before arm rises.
.param base=2m
* lm_pa2 output levels: a 2 uA echo peaks near -85 mV at tt, and lm_arm fires on an echo lobe
* from about -31 mV (an echo near 0.73 uA) at every corner, so the first pulse is 1.3 times that.
.param athresh=0.04
.param asmall=0.09
.param alarge=0.5
.include $ROOT/cells/lm_arm.spice
.include $ROOT/cells/lm_tcomp.spice

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddt vddt 0 {vdd}
vddl vddl 0 {vdd}
iiba vdda iba 20u
iibt vddt ibt 20u

* INPUT PULSES
* Each side stacks the common mode and three pulses, 120 ns apart, and reaches the comparators
* through the output resistance of the post-amplifier. The first zero crossing is near 3 ns after onset.
vcmp cmp0 0 {vcm+base/2}
vp1 cmp1 cmp0 pwl(0 0 1n {-athresh/2} 1.5n {-athresh/2} 3n 0 4.5n {0.4*athresh} 5n {0.4*athresh} 6.5n 0 7.5n {-0.075*athresh} 8.5n 0 9.5n {0.025*athresh} 10.5n 0) td=20n
vp2 cmp2 cmp1 pwl(0 0 1n {-asmall/2} 1.5n {-asmall/2} 3n 0 4.5n {0.4*asmall} 5n {0.4*asmall} 6.5n 0 7.5n {-0.075*asmall} 8.5n 0 9.5n {0.025*asmall} 10.5n 0) td=140n
vp3 cmp3 cmp2 pwl(0 0 0.3n {-alarge/2} 2.7n {-alarge/2} 3n 0 3.3n {alarge/2} 5.5n {alarge/2} 5.8n 0 6.3n {-alarge/4} 7.6n {-alarge/4} 8n 0 8.7n {alarge/20} 9.4n 0) td=260n
vsweep cmp4 cmp3 0
rsp cmp4 inp 1k
vcmn cmn0 0 {vcm-base/2}
vn1 cmn1 cmn0 pwl(0 0 1n {athresh/2} 1.5n {athresh/2} 3n 0 4.5n {-0.4*athresh} 5n {-0.4*athresh} 6.5n 0 7.5n {0.075*athresh} 8.5n 0 9.5n {-0.025*athresh} 10.5n 0) td=20n
vn2 cmn2 cmn1 pwl(0 0 1n {asmall/2} 1.5n {asmall/2} 3n 0 4.5n {-0.4*asmall} 5n {-0.4*asmall} 6.5n 0 7.5n {0.075*asmall} 8.5n 0 9.5n {-0.025*asmall} 10.5n 0) td=140n
vn3 cmn3 cmn2 pwl(0 0 0.3n {alarge/2} 2.7n {alarge/2} 3n 0 3.3n {-alarge/2} 5.5n {-alarge/2} 5.8n 0 6.3n {alarge/4} 7.6n {alarge/4} 8n 0 8.7n {-alarge/20} 9.4n 0) td=260n
rsn cmn3 inn 1k
cwp inp 0 20f
cwn inn 0 20f

* DEVICES UNDER TEST
vtrim trim 0 0
xarm vdda 0 inp inn arm iba lm_arm
xtcomp vddt 0 inp inn arm trim stop ibt lm_tcomp
cwarm arm 0 30f
xload stop 0 0 vddl vddl stop_load sky130_fd_sc_hd__buf_4

.control
set num_threads=1

* DC TRIP POINT
* vsweep adds a DC step on the inp side. The PWL pulses are zero at DC. lm_arm sees its input
* through coupling capacitors, so it has no DC threshold; its threshold shows in the pulses.
dc vsweep 0.01 -0.15 -0.0002
let vdc = v(inp) - v(inn)
let cdc = v(xtcomp.cmp)
let half = v(vdda)[0]/2
let tcomp_offset_mv = 1e3
let n = length(vdc)
let i = 1
while i < n
  if cdc[i-1] >= half
    if cdc[i] < half
      if tcomp_offset_mv = 1e3
        let tcomp_offset_mv = 1e3*(vdc[i-1] + (cdc[i-1] - half)*(vdc[i] - vdc[i-1])/(cdc[i-1] - cdc[i]))
      end
    end
  end
  let i = i + 1
end
print tcomp_offset_mv

* PULSES
tran 5p 380n 0 10p
linearize v(inp) v(inn) v(arm) v(stop) v(vdda) i(vdda) i(vddt)
let idd_arm_ua = -1e6*mean(i(vdda)[2000,3600])
let idd_tcomp_ua = -1e6*mean(i(vddt)[2000,3600])
let vd = v(inp) - v(inn)
let va = v(arm)
let vs = v(stop)
let half = mean(v(vdda))/2

* EDGE SEARCH
* One pass over the run. Window k holds the pulse that starts at 20n + k*120n.
let arm_rise = vector(3)*0
let arm_fall = vector(3)*0
let zero_cross = vector(3)*0
let stop_rise = vector(3)*0
let stop_edges = vector(3)*0
let n = length(time)
let i = 1
while i < n
  let t0 = time[i-1]
  let t1 = time[i]
  let k = floor((t1 - 10n)/120n)
  if k > 2
    let k = -1
  end
  if k >= 0
    let onset = 20n + k*120n
    let a0 = va[i-1]
    let a1 = va[i]
    if a0 < half
      if a1 >= half
        if arm_rise[k] = 0
          let arm_rise[k] = t0 + (half - a0)*(t1 - t0)/(a1 - a0)
        end
      end
    end
    if a0 >= half
      if a1 < half
        if arm_rise[k] > 0
          if arm_fall[k] = 0
            let arm_fall[k] = t0 + (a0 - half)*(t1 - t0)/(a0 - a1)
          end
        end
      end
    end
    let d0 = vd[i-1]
    let d1 = vd[i]
    if d0 < 0
      if d1 >= 0
        if t1 > onset + 1.5n
          if zero_cross[k] = 0
            let zero_cross[k] = t0 - d0*(t1 - t0)/(d1 - d0)
          end
        end
      end
    end
    let s0 = vs[i-1]
    let s1 = vs[i]
    if s0 < half
      if s1 >= half
        let stop_edges[k] = stop_edges[k] + 1
        if stop_rise[k] = 0
          let stop_rise[k] = t0 + (half - s0)*(t1 - t0)/(s1 - s0)
        end
      end
    end
  end
  let i = i + 1
end

* FIGURES
* A missing edge gives a value far outside any limit rather than a number computed from nothing.
let arm_lead_ps = 1e12*(zero_cross - arm_rise)
let arm_width_ns = 1e9*(arm_fall - arm_rise)
let tcomp_delay_ps = 1e12*(stop_rise - zero_cross)
let k = 0
while k < 3
  if arm_rise[k] = 0
    let arm_lead_ps[k] = -1e5
    let arm_width_ns[k] = 0
  end
  if arm_fall[k] = 0
    let arm_width_ns[k] = 1e3
  end
  if stop_rise[k] = 0
    let tcomp_delay_ps[k] = 1e5
  end
  if zero_cross[k] = 0
    let arm_lead_ps[k] = -1e5
    let tcomp_delay_ps[k] = 1e5
  end
  let k = k + 1
end
let arm_lead_thresh_ps = arm_lead_ps[0]
let arm_lead_small_ps = arm_lead_ps[1]
let arm_lead_large_ps = arm_lead_ps[2]
let arm_width_thresh_ns = arm_width_ns[0]
let arm_width_small_ns = arm_width_ns[1]
let arm_width_large_ns = arm_width_ns[2]
let tcomp_delay_thresh_ps = tcomp_delay_ps[0]
let tcomp_delay_small_ps = tcomp_delay_ps[1]
let tcomp_delay_large_ps = tcomp_delay_ps[2]
let tcomp_walk_ps = vecmax(tcomp_delay_ps) - vecmin(tcomp_delay_ps)
let stop_edges_thresh = stop_edges[0]
let stop_edges_small = stop_edges[1]
let stop_edges_large = stop_edges[2]
print arm_lead_thresh_ps arm_lead_small_ps arm_lead_large_ps
print arm_width_thresh_ns arm_width_small_ns arm_width_large_ns
print tcomp_delay_thresh_ps tcomp_delay_small_ps tcomp_delay_large_ps tcomp_walk_ps
print stop_edges_thresh stop_edges_small stop_edges_large
print idd_arm_ua idd_tcomp_ua
.endc
.end
