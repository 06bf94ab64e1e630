Whole receiver delay against echo amplitude at the trimmed code

.param vdd=1.8
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"
.include "@SHARED@"

.control
set num_threads=1
save v(stop) v(vdd)
alterparam bit4 = @BIT4@
alterparam bit3 = @BIT3@
alterparam bit2 = @BIT2@
alterparam bit1 = @BIT1@
alterparam bit0 = @BIT0@
reset

* DRAW CHECK
* stop at zero input in trim mode tells on which side of zero the trip lies, so the script
* can see that this run drew the same sample as the trip sweeps.
op
let stop_at_zero = v(stop)
echo "stop_at_zero = $&stop_at_zero"
destroy all

* ECHOES
alterparam trim_level = 0
foreach level 2000n 63000n 200000n 630000n 2000000n
  alterparam amp = $level
  reset
  tran 2p 9n 0 10p
  let vhalf = 0.5*v(vdd)[0]
  let t_stop = -1
  meas tran t_stop when v(stop)=$&vhalf rise=1
  if t_stop > 0
    let delay = (t_stop - 2n)*1e12
    echo "delay_ps_$level = $&delay"
  else
    echo "delay_ps_$level = none"
  end
  destroy all
end
echo echoes done
.endc
.end
