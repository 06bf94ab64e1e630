lm_tcomp on ramps through zero, delay of stop against depth and slope for the model

.param vdd=1.8 common=@COMMON@ depth=0.1 slope=1e9
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib vdd ib 20u

* INPUT
* The difference sits at -depth, then ramps at slope through zero at 10 ns to +depth.
vcm cm 0 {common}
vd d 0 pwl(0 {-depth} {10n-depth/slope} {-depth} {10n+depth/slope} {depth})
ep inp cm d 0 0.5
en inn cm d 0 -0.5

* COMPARATOR
* arm rises 5 ns ahead of the crossing, as after the first lobe of an echo, and falls at 12 ns.
varm arm 0 pwl(0 0 5n 0 5.1n {vdd} 12n {vdd} 12.1n 0)
vtrim trim 0 0
xtcomp vdd 0 inp inn arm trim stop ib lm_tcomp
xload stop 0 0 vdd vdd stop_buffered sky130_fd_sc_hd__buf_4

.control
set num_threads=1
save v(stop) v(d) v(vdd)
* Each point is echoed as depth, slope, the delay of stop after the crossing and the delay of
* its fall after arm's, in SI units.
foreach depth @DEPTHS@
  foreach slope @SLOPES@
    alterparam depth = $depth
    alterparam slope = $slope
    reset
    tran 2p 14n 0 5p
    let half = 0.5*v(vdd)[0]
    let t_stop = -1
    meas tran t_stop when v(stop)=half rise=1
    if t_stop < 10n
      echo "no stop edge after the crossing at depth $depth slope $slope"
    else
      let delay = t_stop - 10n
      let t_clear = -1
      meas tran t_clear when v(stop)=half fall=1
      let clear = t_clear - 12n
      echo "point $depth $slope $&delay $&clear"
    end
  end
end
echo "points written"
.endc
.end
