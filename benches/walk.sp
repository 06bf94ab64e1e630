Zero-crossing walk of the whole receiver, 2 uA to 20 mA, trim code 10000

.param vdd=1.8 amp=2u capd=1.5p top=2n per_decade=4
.csparam supply={vdd}
.csparam per_decade={per_decade}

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
* Echo: 1 ns rise, 2 ns top, 1 ns fall. It starts at 0.5 ns, because the run is quiet until
* then and still costs the full step. The top is shortened for the other pulse widths.
iapd 0 in pwl(0 0 0.5n 0 1.5n {amp} {1.5n+top} {amp} {2.5n+top} 0)
capd in 0 {capd}
lres in nl 250n
rlres nl ndc 9.1
cdc ndc 0 1u

.include $ROOT/cells/lm_rx.spice
xrx vdd 0 in stop arm trim settle code4 code3 code2 code1 code0 lm_rx
xtdc stop 0 0 vdd_buf vdd_buf tdc_in sky130_fd_sc_hd__buf_4


.control
set num_threads=1
save v(stop)
let level_half = 0.5*supply
let level_high = 0.9*supply
set half = $&level_half
set high = $&level_high

* Each transient makes a new plot, so results carry over in variables. Levels are in nA
* so that each figure name stays a plain word.
set count = 0
set unmarked = 0
set unmarked_wide = 0
set narrow_min = 1e9
set narrow_max = -1e9
set wide_min = 1e9
set wide_max = -1e9
* Four levels a decade, each its own transient from the operating point, or twelve a decade
* for the recorded runs. A run stops once its mark has risen, and its window reaches 11 ns
* past the onset, over 5 ns past the latest normal mark (5.6 ns at ss_cold).
set levels = ( "2000n" "3557n" "6325n" "11247n" "20000n" "35566n" "63246n" "112468n" "200000n" "355656n" "632456n" "1124683n" "2000000n" "3556559n" "6324555n" "11246827n" "20000000n" )
set narrow = 13
if per_decade = 12
  set levels = ( "2000n" "2423n" "2936n" "3557n" "4309n" "5220n" "6325n" "7662n" "9283n" "11247n" "13626n" "16508n" "20000n" "24231n" "29356n" "35566n" "43089n" "52203n" "63246n" "76624n" "92832n" "112468n" "136258n" "165081n" "200000n" "242306n" "293560n" "355656n" "430887n" "522031n" "632456n" "766237n" "928318n" "1124683n" "1362584n" "1650808n" "2000000n" "2423055n" "2935599n" "3556559n" "4308869n" "5220314n" "6324555n" "7662374n" "9283178n" "11246827n" "13625841n" "16508084n" "20000000n" )
  set narrow = 37
end
foreach level $levels
  alterparam amp = $level
  reset
  stop when v(stop) > $high
  * The largest step is 10 ps throughout. ngspice changes its step limit within a run only at
  * breakpoints, after each of which it cuts the step to a tenth, so a 2 ps stretch from the
  * comparator edge to the mark took 1.7 times the time points, and it must be placed by a run
  * of its own.
  tran 2p 11.5n 0 10p
  let t_stop = -1
  meas tran t_stop when v(stop)=$half rise=1
  let count = $count + 1
  set count = $&count
  let narrow_count = $narrow
  if t_stop > 0
    let delay = (t_stop - 0.5n)*1e12
    echo "delay_ps_$level = $&delay"
    let low = $wide_min
    let high_delay = $wide_max
    if delay < low
      set wide_min = $&delay
    end
    if delay > high_delay
      set wide_max = $&delay
    end
    if count <= narrow_count
      let low = $narrow_min
      let high_delay = $narrow_max
      if delay < low
        set narrow_min = $&delay
      end
      if delay > high_delay
        set narrow_max = $&delay
      end
    end
  else
    echo "no stop edge at $level"
    if count <= narrow_count
      let unmarked = $unmarked + 1
      set unmarked = $&unmarked
    else
      let unmarked_wide = $unmarked_wide + 1
      set unmarked_wide = $&unmarked_wide
    end
  end
end

* A walk over a missing edge means nothing, so it is not printed. The levels above 2 mA
* count only for the wide range.
echo "unmarked = $unmarked"
echo "unmarked_wide = $unmarked_wide"
let missing = $unmarked
let missing_wide = $unmarked + $unmarked_wide
if missing = 0
  let walk_pp_ps = $narrow_max - $narrow_min
  echo "walk_pp_ps = $&walk_pp_ps"
end
if missing_wide = 0
  let walk_wide_pp_ps = $wide_max - $wide_min
  echo "walk_wide_pp_ps = $&walk_wide_pp_ps"
end
.endc
.end
