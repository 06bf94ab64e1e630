* TRIP SWEEPS
* The including deck sets level (the supply), sweep_source, span and coarse (in the units of
* that source), halvings, input_p and input_n (the nodes of the lm_pa1 input), output_p and
* output_n (the comparator input), and has the sources vcode4 to vcode0.
* Every point is written as the lm_pa1 input difference, v(stop) and the code.
*
* With lm_pa1 driving lm_pa2, Newton from the last point fails at nearly every DC point, even
* far from the trip and with a larger iteration limit, so every point costs one gmin stepping,
* whether in a sweep or alone. noopiter goes to the stepping at once (the same trip points to
* the last digit, in 60 % of the time), and few points keep a code short. The first code takes
* one coarse sweep, then the step that holds the trip halved with single-point sweeps. That
* gives the comparator input at the trip, which the chain reaches linearly, so every later code
* finds its trip by Newton steps on the comparator input from the line through the last two
* trips, and two points half a resolution either side of it bracket the trip as the halvings
* would. Only those two are written, since a Newton point can lie within the print precision
* of one of them. A code whose Newton steps or bracket fail takes the coarse sweep and halvings too. Old
* plots are destroyed after each point, so a sweep that fails leaves nothing to write.
.control
option noopiter
set wr_singlescale
set appendwrite
let half_level = 0.5*$level
let span = $span
let coarse = $coarse
let resolution = coarse
let halving = 0
while halving < $halvings
  let resolution = resolution/2
  let halving = halving + 1
end
let trips = vector(32)
let found_codes = vector(32)*0
let trip_output = 0
let gain = 0
let known = 0
let order = 0

while order < 32
  * Codes 16 up to 31, then 15 down to 0, so that each code follows two found neighbours.
  let code = 16 + order
  let direction = 1
  if order > 15
    let code = 31 - order
    let direction = -1
  end
  let rest = code
  let bit4 = floor(rest/16)
  let rest = rest - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  let level4 = $level*bit4
  let level3 = $level*bit3
  let level2 = $level*bit2
  let level1 = $level*bit1
  let level0 = $level*bit0
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  set code_text = "$&code"
  let need_full = 1

  * NEWTON STEPS
  if known > 0
    let last = code - direction
    let guess = trips[last]
    if found_codes[code - 2*direction] > 0
      let guess = 2*trips[last] - trips[code - 2*direction]
    end
    let converged = 0
    let newton = 0
    while newton < 6
      dc $sweep_source $&guess $&guess $&coarse
      let output_now = v($output_p) - v($output_n)
      set output_text = "$&output_now"
      destroy all
      let output_here = $output_text
      let next = guess - (output_here - trip_output)/gain
      let moved = abs(next - guess)
      let guess = next
      let newton = newton + 1
      if moved < 0.5*resolution
        let converged = 1
        let newton = 6
      end
    end

    * BRACKET
    * Widened a resolution at a time while both points lie on one side.
    if converged & (abs(guess) < span)
      let low = guess - 0.5*resolution
      let high = guess + 0.5*resolution
      let low_risen = -1
      let high_risen = -1
      let widen = 0
      while widen < 8
        if low_risen < 0
          dc $sweep_source $&low $&low $&coarse
          let input = v($input_p) - v($input_n)
          setscale input
          let code_tag = 0*v(stop) + $code_text
          wrdata sweeps.txt v(stop) code_tag
          let risen = v(stop) ge half_level
          set risen_text = "$&risen"
          destroy all
          let low_risen = $risen_text
        end
        if high_risen < 0
          dc $sweep_source $&high $&high $&coarse
          let input = v($input_p) - v($input_n)
          setscale input
          let code_tag = 0*v(stop) + $code_text
          wrdata sweeps.txt v(stop) code_tag
          let risen = v(stop) ge half_level
          set risen_text = "$&risen"
          destroy all
          let high_risen = $risen_text
        end
        if (low_risen = 0) & (high_risen = 1)
          let need_full = 0
          let trips[code] = 0.5*(low + high)
          let widen = 8
        else
          if low_risen = 1
            let high = low
            let high_risen = 1
            let low = low - resolution
            let low_risen = -1
          else
            let low = high
            let low_risen = 0
            let high = high + resolution
            let high_risen = -1
          end
          let widen = widen + 1
        end
      end
    end
  end

  * COARSE SWEEP AND HALVINGS
  if need_full
    let low = -span
    let high = span
    dc $sweep_source $&low $&high $&coarse
    let input = v($input_p) - v($input_n)
    setscale input
    let code_tag = 0*v(stop) + $code_text
    wrdata sweeps.txt v(stop) code_tag
    let below = mean(v(stop) lt half_level)*length(v(stop))
    let found = (below gt 0)*(below lt length(v(stop)))
    let bracket_low = low + coarse*(below - 1)
    set found = "$&found"
    set bracket_low = "$&bracket_low"
    let coarse_gain = 0
    if found
      let output_all = v($output_p) - v($output_n)
      let coarse_gain = (output_all[below] - output_all[below - 1])/coarse
    end
    set coarse_gain = "$&coarse_gain"
    destroy all

    if $found
      let low = $bracket_low
      let high = low + coarse
      let low_output = 0
      let high_output = 0
      let low_set = 0
      let high_set = 0
      let halving = 0
      while halving < $halvings
        let middle = 0.5*(low + high)
        dc $sweep_source $&middle $&middle $&coarse
        let input = v($input_p) - v($input_n)
        setscale input
        let code_tag = 0*v(stop) + $code_text
        wrdata sweeps.txt v(stop) code_tag
        let risen = v(stop) ge half_level
        let output_now = v($output_p) - v($output_n)
        set risen = "$&risen"
        set output_text = "$&output_now"
        destroy all
        if $risen
          let high = middle
          let high_output = $output_text
          let high_set = 1
        else
          let low = middle
          let low_output = $output_text
          let low_set = 1
        end
        let halving = halving + 1
      end
      let trips[code] = 0.5*(low + high)
      let found_codes[code] = 1
      * The first code found sets the comparator input at the trip, and the slope of its coarse
      * step serves every Newton step, since differences over a few uV are lost in the solver's
      * tolerance.
      if known = 0 & low_set & high_set
        let trip_output = 0.5*(low_output + high_output)
        let gain = $coarse_gain
        let known = 1
      end
    end
  else
    let found_codes[code] = 1
  end
  let order = order + 1
end
echo sweeps written
.endc
