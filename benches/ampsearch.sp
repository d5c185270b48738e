Tail search on AMP_HIGH at band code 8, VTUNE 0.6 V, then the settled swing at the code found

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

* Settled swing at the code found. The swing holds within 0.1% from 8 ns to 30 ns after
* the kick, so the last 8 ns of a 20 ns run stand for it.
alterparam tail = $&kept
reset
tran $&step 20n 0 $&step
let vd = v(tankp) - v(tankn)
let swing_v = vecmax(vd * (time ge 12e-9))
echo tail_code = $&kept
echo swing_v = $&swing_v
.endc
.end
