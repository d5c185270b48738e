Varactor gate shift: steady-state offset of the gate's average against VB under oscillation

.include benches/nartune_front.inc
.param code = 8 vtune = 0.6
.include benches/nartune_code.inc

* enable after the DC state, in which the reset switch holds X at VB
VEN en_src 0 pwl(0 0 1n 0 1.1n {vdd})
REN en_src en 100

* 1 pC kick for the tail search's short runs only
.param kick = 4m
IKICK tankp tankn pwl(0 0 1.2n 0 1.3n {kick} 1.5n {kick} 1.6n 0)

* The gates settle through Rb with a time constant of 6 to 12 us, far beyond a transient we
* can afford. Each gate's drift is close to linear in its offset from VB, so we read offset and
* drift in a first window (60 to 105 ns), add 250 fC to each gate, and read them again once Ra
* has shared the charge with X (170 to 215 ns). The line through the two readings crosses zero
* drift at the gate's steady-state offset, and its slope gives the time constant. The start-up
* leaves the gates below their steady state, so the added charge brings the second reading to
* the other side of it and the line interpolates. Both gates get the same charge, because
* opposite charges unbalance the two sides' swings, which moved the result by 4 mV at ff_cold.
IPUSHP 0 xdut.xtank.xvar.gatep pwl(0 0 106n 0 106.1n 50u 111n 50u 111.1n 0)
IPUSHN 0 xdut.xtank.xvar.gaten pwl(0 0 106n 0 106.1n 50u 111n 50u 111.1n 0)

* Each gate is read through two 1 ns poles, which leave about 3 mV of its 600 mV swing, so
* that the window averages do not depend on where the window edges fall between time steps.
EFP1 fp1_in 0 xdut.xtank.xvar.gatep 0 1
RFP1 fp1_in fp1 1k
CFP1 fp1 0 1p
EFP2 fp2_in 0 fp1 0 1
RFP2 fp2_in fp2 1k
CFP2 fp2 0 1p
EFN1 fn1_in 0 xdut.xtank.xvar.gaten 0 1
RFN1 fn1_in fn1 1k
CFN1 fn1 0 1p
EFN2 fn2_in 0 fn1 0 1
RFN2 fn2_in fn2 1k
CFN2 fn2 0 1p

* With reltol 1e-3 the Newton error leaves charge on the gate nodes, a false drift of 1 to 2.5
* mV/us, as large as the real one, and 1e-5 still leaves a few uV of jitter at ss_cold. trtol
* is set high so that the truncation error never cuts the 12 ps step.
.option method=trap reltol=1e-6 trtol=70000
.control
* Tail code by the search's rule, at a looser reltol because only a comparator decision is read.
* The search's rule: code 8 at 0.6 V, each trial from its own DC state, the bit
* kept while the comparator reads the swing under its threshold.
option reltol=1e-3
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
alterparam kick = 0
option reltol=1e-6

* Cases: code 0 at 0.9 V, the largest swing, code 0 at 0.6 V, where the search decides, and
* code 0 at 0.3 V, where the gate sits furthest above the channel and tunnels most. Any other
* code adds bank capacitance and loss to code 0, so its swing, and with it the gate current,
* is below that of code 0 at the same VTUNE.
set codes = ( 0 0 0 )
set tunes = ( 0.9 0.6 0.3 )
set names = ( c0_v90 c0_v60 c0_v30 )
set worst = 0
set index = 1
while $index <= 3
  set code = $codes[$index]
  set tune = $tunes[$index]
  set name = $names[$index]
  alterparam code = $code
  alterparam vtune = $tune
  reset
  save v(tankp) v(tankn) v(fp2) v(fn2) v(xdut.xtank.ivb)
  tran 12p 216n 0 12p

  * window edges on whole periods
  let vd = v(tankp) - v(tankn)
  let edges = vector(6)
  compose starts values 60e-9 82.5e-9 105e-9 170e-9 192.5e-9 215e-9
  let k = 0
  while k < 6
    let start = starts[k]
    let found = -1
    meas tran found when vd=0 rise=1 td=$&start
    if found < 0
      echo error: the tank does not oscillate at $name
      quit 1
    end
    let edges[k] = found
    let k = k + 1
  end
  let opening = edges[0]
  let closing = edges[5]
  let peak = -1
  meas tran peak max vd from=$&opening to=$&closing
  if peak < 0
    echo error: no swing at $name
    quit 1
  end
  let swing_mv = 1e3 * peak
  echo swing_{$name}_mv = $&swing_mv

  * Window averages come from running integrals read between time steps. meas returns 7
  * digits, so each integral is taken from VB's DC value to keep it small.
  let bias = v(xdut.xtank.ivb)
  let base = bias[0]
  let area_b = integ(bias - base)
  foreach side p n
    let area_g = integ(v(f{$side}2) - base)
    let levels_g = vector(6)
    let levels_b = vector(6)
    let k = 0
    while k < 6
      let edge = edges[k]
      let level_g = 1
      let level_b = 1
      meas tran level_g find area_g at=$&edge
      meas tran level_b find area_b at=$&edge
      if level_g > 0.5 or level_b > 0.5
        echo error: a window integral failed at $name
        quit 1
      end
      let levels_g[k] = level_g
      let levels_b[k] = level_b
      let k = k + 1
    end

    * Offset at each window's centre, drift between its halves' centres. The drift is the
    * gate's own, not its offset's, because VB itself still moves after the reset opens.
    let offsets = vector(2)
    let drifts = vector(2)
    let w = 0
    while w < 2
      let a = 3 * w
      let first = (levels_g[a + 1] - levels_g[a]) / (edges[a + 1] - edges[a])
      let second = (levels_g[a + 2] - levels_g[a + 1]) / (edges[a + 2] - edges[a + 1])
      let whole = (levels_g[a + 2] - levels_g[a]) - (levels_b[a + 2] - levels_b[a])
      let offsets[w] = whole / (edges[a + 2] - edges[a])
      let drifts[w] = 2 * (second - first) / (edges[a + 2] - edges[a])
      let w = w + 1
    end

    * zero drift on the line through both windows
    let slope = (drifts[1] - drifts[0]) / (offsets[1] - offsets[0])
    if slope >= 0
      echo error: the drift of gate {$side} at $name does not fall with its offset
      quit 1
    end
    let shift = offsets[0] - drifts[0] / slope
    if shift < offsets[0]
      echo error: gate {$side} at $name settles below the first window, where the line would understate the shift
      quit 1
    end
    let shift_mv = 1e3 * shift
    let tau_us = -1e6 / slope
    echo shift_{$name}_{$side}_mv = $&shift_mv
    echo tau_{$name}_{$side}_us = $&tau_us
    let size = abs(shift_mv)
    if size > $worst
      set worst = "$&size"
    end
  end
  let next = $index + 1
  set index = "$&next"
end
let gate_shift_mv = $worst
echo gate_shift_mv = $&gate_shift_mv
.endc
.end
