Tail step: settled swing at the code the search finds and one code above, band code 8, VTUNE 0.6 V

.include benches/nartune_front.inc

.param code = 8
.param vtune = 0.6
.include benches/nartune_code.inc
VEN en_src 0 {vdd}
REN en_src en 100

* 1 pC kick at 0.1 ns, as in range.sp
IKICK tankp tankn pwl(0 0 0.1n 0 0.2n 4m 0.4n 4m 0.5n 0)

.option method=trap reltol=1e-3
.control
let step = 12e-12
save v(tankp) v(tankn) v(amp_high) v(vdd)

* Successive approximation as the logic does it: each bit is kept while the swing
* stays under the threshold. Each trial runs from the DC state to 2 ns past the
* comparator's first edge at 15 ns.
let kept = 0
foreach bit 16 8 4 2 1
  let trial = kept + $bit
  alterparam tail = $&trial
  reset
  tran $&step 17n 0 $&step
  let last = length(v(amp_high)) - 1
  let decided = v(amp_high)[last] / v(vdd)[last]
  echo trial $&trial: AMP_HIGH at $&decided of VDD
  if decided < 0.5
    let kept = trial
  end
  destroy all
end

* settled swing at the code found and at the next code up
let swings = vector(2)
let index = 0
foreach offset 0 1
  let code = kept + $offset
  alterparam tail = $&code
  reset
  tran $&step 30n 0 $&step
  let vd = v(tankp) - v(tankn)
  let swings[index] = vecmax(vd * (time ge 20e-9))
  let index = index + 1
  destroy all
end
let found_swing = swings[0]
let step_pct = 100 * (swings[1] / swings[0] - 1)
echo tail_code = $&kept
echo swing_v = $&found_swing
echo step_pct = $&step_pct
.endc
.end
