* TRIP SWEEPS
* The including deck sets level (the supply), sweep_source, span and coarse (in the units of
* that source), halvings, input_p and input_n (the nodes of the lm_pa1 input), and has the
* sources vcode4 to vcode0.
* Every point is written as the lm_pa1 input difference, v(stop) and the code.
*
* With lm_pa1 driving lm_pa2, Newton from the last point fails at nearly every DC point, even
* far from the trip and with a larger iteration limit, so every point costs one gmin stepping,
* whether in a sweep or alone. noopiter goes to the stepping at once (the same trip points to
* the last digit, in 60 % of the time), and few points keep a code short: one coarse sweep, then
* the step that holds the trip halved with single-point sweeps. Old plots are destroyed first,
* so a sweep that fails leaves nothing to write.
.control
option noopiter
set wr_singlescale
set appendwrite
let half_level = 0.5*$level
let span = $span
let coarse = $coarse
let code = 0

while code < 32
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
  destroy all

  if $found
    let low = $bracket_low
    let high = low + coarse
    let halving = 0
    while halving < $halvings
      let middle = 0.5*(low + high)
      dc $sweep_source $&middle $&middle $&coarse
      let input = v($input_p) - v($input_n)
      setscale input
      let code_tag = 0*v(stop) + $code_text
      wrdata sweeps.txt v(stop) code_tag
      let risen = v(stop) ge half_level
      set risen = "$&risen"
      destroy all
      if $risen
        let high = middle
      else
        let low = middle
      end
      let halving = halving + 1
    end
  end
  let code = code + 1
end
echo sweeps written
.endc
