lm_arm on echo-shaped lobes, threshold, delay and width of arm for the model

.param vdd=1.8 common=@COMMON@ depth=0.05
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib vdd ib 20u

* INPUT
* The first lobe of an echo at the lm_pa2 output: down to -depth over 2 ns from 2 ns, back
* through zero at 5.5 ns, and a second lobe of 80 % after it.
vcm cm 0 {common}
vd d 0 ac 1 pwl(0 0 2n 0 4n {-depth} 4.5n {-depth} 5.5n 0 7n {0.8*depth} 7.5n {0.8*depth} 9n 0)
ep inp cm d 0 0.5
en inn cm d 0 -0.5
cwp inp 0 20f
cwn inn 0 20f

xarm vdd 0 inp inn arm ib lm_arm
cwarm arm 0 30f

.control
set num_threads=1
save v(arm) v(d) v(vdd)
* Each depth is echoed with the times at which arm rises and falls, -1 where it does not.
foreach depth @DEPTHS@
  alterparam depth = $depth
  reset
  tran 10p @LENGTH@ 0 50p
  let half = 0.5*v(vdd)[0]
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(arm)=half rise=1
  if t_rise > 0
    meas tran t_fall when v(arm)=half fall=1
  end
  echo "point $depth $&t_rise $&t_fall"
end

* COUPLING
* Columns: frequency, magnitude of the coupled gate difference over the input difference.
ac dec 20 1e4 1e9
let coupled = mag(v(xarm.ga) - v(xarm.gb))
wrdata @WORK@/arm_coupling.txt coupled
echo "points written"
.endc
.end
