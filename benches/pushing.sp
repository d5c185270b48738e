Supply pushing at code 5 and VTUNE 0.6 V, settled and across a VDD step with the tank running, at the searched tail code

.include benches/nartune_dut.inc

.param code = 8
.param vtune = 0.6
.include benches/nartune_code.inc
VEN en_src 0 {vdd}
REN en_src en 100
IKICK tankp tankn pwl(0 0 0.1n 0 0.2n 4m 0.4n 4m 0.5n 0)

* Trapezoidal integration at a fixed 10 ps step, undone exactly by f = tan(pi f' h) / (pi h)
.option method=trap reltol=1e-3
.control
* tail code by the search's rule: code 8 at 0.6 V, each trial from its own DC state, the bit
* kept while the comparator reads the swing under its threshold
save v(amp_high)
set kept = 0
foreach bit 16 8 4 2 1
  let trial = $kept + $bit
  alterparam tail = $&trial
  reset
  tran 12p 18n 0 12p
  let decision = -1
  meas tran decision find v(amp_high) at=17.5n
  if decision < -0.5
    echo error: no comparator decision at tail code $&trial
    quit 1
  end
  if decision < 0.6
    set kept = "$&trial"
  end
  destroy all
end
let tail_code = $kept
echo tail_code = $&tail_code
alterparam tail = $kept
alterparam code = 5

let step = 10e-12
set step = "$&step"
let nominal = @vdd[dc]
let high = 1.05 * nominal
let low = 0.95 * nominal
let upper = 1.025 * nominal
let lower = 0.975 * nominal
set high = "$&high"
set low = "$&low"
set upper = "$&upper"
set lower = "$&lower"
save v(tankp) v(tankn)

* static: VB holds the gates, settled at VDD 5% above and below
set levels = ( $high $low )
set index = 1
while $index le 2
  set supply = $levels[$index]
  reset
  alter VDD dc = $supply
  tran $step 20n 0 $step
  let vd = v(tankp) - v(tankn)
  let period = -1
  meas tran period trig vd val=0 td=6n rise=1 targ vd val=0 td=6n rise=31
  if period le 0
    echo error: no 30 periods after 6 ns at VDD $supply
    quit 1
  end
  let shown = 30 / period
  let freq = tan(pi * shown * $step) / (pi * $step) / 1e6
  if $index eq 1
    set f_static_high = "$&freq"
  else
    set f_static_low = "$&freq"
  end
  destroy all
  let next = $index + 1
  set index = "$&next"
end
let f_static_high_mhz = $f_static_high
let f_static_low_mhz = $f_static_low
echo f_static_high_mhz = $&f_static_high_mhz
echo f_static_low_mhz = $&f_static_low_mhz
let static_mhz_per_v = abs(f_static_high_mhz - f_static_low_mhz) / ($high - $low)
echo static_mhz_per_v = $&static_mhz_per_v
set static = "$&static_mhz_per_v"
destroy all

* dynamic: VDD steps by 5% of its corner value, centred on it, up at 30 ns and back down at
* 75 ns, with 1 ns edges. The gates jump with the tank through the coupling capacitors and
* then share charge with X through Ra (time constant near 7 ns), while VB and the gates'
* path through Rb take microseconds. Each reading therefore opens 35 ns after an edge, once
* the charge sharing has settled to a fraction of a percent of the step's effect, and is
* over 45 ns after it. The first reading, before the up edge, opens at 20 ns, after the
* kick's start-up and the loop filter's recovery from it.
reset
alter @VDD[pwl] = [ 0 $lower 30n $lower 31n $upper 75n $upper 76n $lower ]
tran $step 122n 0 $step
let vd = v(tankp) - v(tankn)
compose opens values 20e-9 66e-9 111e-9
compose closes values 30e-9 75e-9 122e-9
let freqs = vector(3)
set windows = ( before up down )
let k = 0
while k lt 3
  let opening = opens[k]
  let first = -1
  let last = -1
  meas tran first when vd=0 rise=1 td=$&opening
  meas tran last when vd=0 rise=21 td=$&opening
  if first le 0
    echo error: no rising crossing after $&opening s in the VDD step run
    quit 1
  end
  if last le first
    echo error: no 20 periods after $&opening s in the VDD step run
    quit 1
  end
  if last gt closes[k]
    echo error: the 20 periods after $&opening s run past the next VDD edge
    quit 1
  end
  let shown = 20 / (last - first)
  let freqs[k] = tan(pi * shown * $step) / (pi * $step) / 1e6
  let k = k + 1
end
let f_before_mhz = freqs[0]
let f_up_mhz = freqs[1]
let f_down_mhz = freqs[2]
echo f_before_mhz = $&f_before_mhz
echo f_up_mhz = $&f_up_mhz
echo f_down_mhz = $&f_down_mhz
let up_mhz_per_v = abs(f_up_mhz - f_before_mhz) / ($upper - $lower)
let down_mhz_per_v = abs(f_down_mhz - f_up_mhz) / ($upper - $lower)
echo up_mhz_per_v = $&up_mhz_per_v
echo down_mhz_per_v = $&down_mhz_per_v
let dynamic_mhz_per_v = up_mhz_per_v
if down_mhz_per_v gt up_mhz_per_v
  let dynamic_mhz_per_v = down_mhz_per_v
end
echo dynamic_mhz_per_v = $&dynamic_mhz_per_v

* the worse of the two
let mhz_per_v = $static
if dynamic_mhz_per_v gt mhz_per_v
  let mhz_per_v = dynamic_mhz_per_v
end
echo mhz_per_v = $&mhz_per_v
.endc
.end
