lm_pa1 trim DAC offset against code, referred to the lm_pa1 input

.param vdd=1.8
.include $ROOT/cells/lm_pa1.spice
.include $ROOT/cells/lm_pa2.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib1 vdd ib1 20u
iib2 vdd ib2 20u

* TIA OUTPUT LEVEL
* The TIA's input device as a diode at its bias current, so the level follows the corner.
itia vdd level 3.5m
xlevel level level 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=32 ad=17.4 as=18 pd=148 ps=153
vshift cm level 0

* INPUT
vdiff inp inn 0
einn inn cm inp cm -1

* CODE
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

xpa1 vdd 0 inp inn midp midn code4 code3 code2 code1 code0 ib1 lm_pa1
xpa2 vdd 0 midp midn outp outn 0 ib2 lm_pa2

.control
set num_threads=1
* lm_pa1 driving lm_pa2 needs a gmin stepping at nearly every DC point, so Newton from the
* last point is skipped. The offsets are the same to the last digit, in 60 % of the time.
option noopiter
let offsets = vector(32)
let chain_offsets = vector(32)
let high = @vdd[dc]

* CODE SWEEP
* The offset a code adds is minus the input at which outp - outn crosses zero.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bits = $code
  let b4 = floor(bits/16)
  let b3 = floor((bits - 16*b4)/8)
  let b2 = floor((bits - 16*b4 - 8*b3)/4)
  let b1 = floor((bits - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = bits - 16*b4 - 8*b3 - 4*b2 - 2*b1
  let level4 = high*b4
  let level3 = high*b3
  let level2 = high*b2
  let level1 = high*b1
  let level0 = high*b0
  alter vc4 dc = $&level4
  alter vc3 dc = $&level3
  alter vc2 dc = $&level2
  alter vc1 dc = $&level1
  alter vc0 dc = $&level0
  * Both outputs are linear over far more than a 2 mV step, so the crossings are read between
  * points.
  dc vdiff -16m 16m 2m
  let first = v(midp) - v(midn)
  let second = v(outp) - v(outn)
  meas dc trip when first=0 cross=1
  meas dc trip_chain when second=0 cross=1
  let const.offsets[$code] = -1000*trip
  let const.chain_offsets[$code] = -1000*trip_chain
end
setplot const

* SUMMARY
let step_mv = (offsets[31] - offsets[0])/31
let zero_mv = offsets[16]
let zero_chain_mv = chain_offsets[16]
let range_lo_mv = offsets[0]
let range_hi_mv = offsets[31]
let steps = offsets[1,31] - offsets[0,30]
let dnl_lsb = vecmax(abs(steps/step_mv - 1))
let step_min_mv = vecmin(steps)
print offsets
print step_mv zero_mv zero_chain_mv range_lo_mv range_hi_mv dnl_lsb step_min_mv
.endc
.end
