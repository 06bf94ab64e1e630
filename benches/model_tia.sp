lm_tia with in and out forced, currents at DC and at speed for the model's input network

.param vdd=1.8 level=0.76 rest_in=0.76 rest_out=0.76 swing=0.6 detach=1e12
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vset settle 0 0
xbias vdd 0 ib_tia ib_pa1 ib_pa2 ib_arm ib_tcomp lm_bias
vib_pa1 ib_pa1 0 0.6
vib_pa2 ib_pa2 0 0.6
vib_arm ib_arm 0 0.6
vib_tcomp ib_tcomp 0 0.6

* FORCED NODES
* out steps to its level 20 ns before in ramps out and back at 50 mV/ns. The clamp gates then
* follow out through their coupling capacitors, as during an echo, and not through their
* diodes, which settle over microseconds. Each level and sign is its own transient from rest,
* because a large excursion leaves the slow nodes disturbed for longer than a ramp.
vforce in_forced 0 pwl(0 {rest_in} 30n {rest_in} {30n+abs(swing)/5e7} {rest_in+swing} {30n+2*abs(swing)/5e7} {rest_in})
rforce in_forced in {detach}
vout out_forced 0 pwl(0 {rest_out} 9n {rest_out} 10n {level})
rout out_forced out {detach}
xtia vdd 0 in out ref settle ib_tia lm_tia

.control
set num_threads=1
set wr_singlescale

* REST
* With both nodes detached, in and out settle where RF carries no current.
op
let rest_in = v(in)
let rest_out = v(out)
echo "rest_in = $&rest_in"
echo "rest_out = $&rest_out"
alterparam rest_in = $&rest_in
alterparam rest_out = $&rest_out
alterparam detach = 1e-3
reset

* STATIC CURRENTS
* Columns: in, current into in, current into out, with out stepped in the outer loop.
let fine_low = rest_in - @FINE_SPAN@
let fine_high = rest_in + @FINE_SPAN@
dc vforce $&fine_low $&fine_high @FINE_STEP@ vout @LEVELS_DC@
let current_in = -i(vforce)
let current_out = -i(vout)
wrdata @WORK@/static_fine.txt current_in current_out
dc vforce @WIDE@ vout @LEVELS_DC@
let current_in = -i(vforce)
let current_out = -i(vout)
wrdata @WORK@/static_wide.txt current_in current_out

* RASTER
set appendwrite
* Columns: time, in, current into in, current into out, out. Runs follow each other in the file.
foreach level @LEVELS@
  foreach swing @SWINGS@
    alterparam level = $level
    alterparam swing = $swing
    reset
    tran 20p 55n 30n 20p
    let current_in = -i(vforce)
    let current_out = -i(vout)
    linearize v(in) current_in current_out v(out)
    wrdata @WORK@/raster.txt v(in) current_in current_out v(out)
  end
end
echo "raster written"
.endc
.end
