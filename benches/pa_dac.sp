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
* last point is skipped.
option noopiter
let offsets = vector(32)
let chain_offsets = vector(32)
let high = @vdd[dc]
* Every dc run opens a plot of its own, so the search keeps its state in the constants plot.
let guess = 0
let start = 0
let count = 3
let tries = 0
let found = 0
let points = 0

* CODE SWEEP
* The offset a code adds is minus the input at which outp - outn crosses zero. Both outputs are
* linear over far more than a 2 mV step, so the crossings are read between the points of a
* grid from -16 to +16 mV in 2 mV steps. Every point costs a gmin stepping, so each code runs
* only the grid points around its crossings, starting from the line through the crossings of
* the last two codes. meas reads a crossing between the first two points of a sweep from the
* next two, so one more point is run below them.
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

  * Grid indices from -8 to 8 stand for -16 to +16 mV.
  if bits eq 1
    let const.guess = -const.offsets[0]/2
  end
  if bits gt 1
    let const.guess = -(2*const.offsets[bits - 1] - const.offsets[bits - 2])/2
  end
  let const.start = floor(const.guess) - 1
  let const.count = 3
  let const.found = 0
  let const.tries = 0
  while const.found eq 0
    if const.start lt -8
      let const.start = -8
    end
    if (const.start + const.count) gt 9
      let const.start = 9 - const.count
    end
    let const.tries = const.tries + 1
    if const.tries gt 10
      echo "Error: no crossing found at code $code"
      quit 1
    end
    let from = 2m*const.start
    let to = 2m*(const.start + const.count - 1)
    dc vdiff $&from $&to 2m
    let first = v(midp) - v(midn)
    let second = v(outp) - v(outn)
    let top = length(first) - 1
    let const.points = const.points + top + 1
    if top ne const.count - 1
      echo "Error: the sweep at code $code has $&top intervals"
      quit 1
    end
    let rises = (first[top] ge 0) & (second[top] ge 0)
    let clear = (first[0] lt 0) & (second[0] lt 0) & (first[1] lt 0) & (second[1] lt 0)
    let bottom = (const.start eq -8) & (first[0] lt 0) & (second[0] lt 0)
    if ((const.start eq -8) & (bottom eq 0)) | (((const.start + top) eq 8) & (rises eq 0))
      echo "Error: no crossing within -16 to +16 mV at code $code"
      quit 1
    end
    if rises & (clear | bottom)
      let const.found = 1
    else
      if (first[top] lt 0) & (second[top] lt 0)
        * Both below zero throughout: on to where the last two points put the crossing.
        let slope = (first[top] - first[top - 1])/2m
        let ahead = floor((to - first[top]/slope)/2m)
        if ahead lt (const.start + top)
          let ahead = (const.start + top)
        end
        let const.start = ahead - 1
        let const.count = 3
      else
        if (first[1] ge 0) & (second[1] ge 0) & (const.start gt -8)
          * Both above zero from the second point on: back to where the first two put it.
          let slope = (first[1] - first[0])/2m
          let behind = floor((from - first[0]/slope)/2m)
          if behind gt const.start
            let behind = const.start
          end
          let const.start = behind - 1
          let const.count = 3
        else
          * One output crosses in the sweep and the other outside it, or an end is held.
          if rises eq 0
            let const.count = const.count + 1
          end
          if (clear eq 0) & (const.start gt -8)
            let const.start = const.start - 1
            let const.count = const.count + 1
          end
        end
      end
    end
  end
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
echo "dc points = $&points"
.endc
.end
