Tuning gain of the AC-coupled varactor gates at VTUNE 0.3, 0.6 and 0.9 V: doublet and gain after a step

.include benches/nartune_front.inc

* code 7, the code the search picks at tt
.param code = 7
.param vtune = 0.6
.include benches/nartune_code.inc
VEN en_src 0 {vdd}
REN en_src en 100
IKICK tankp tankn pwl(0 0 0.1n 0 0.2n 4m 0.4n 4m 0.5n 0)

.option method=trap reltol=1e-3
.control
let step = 10e-12
set step = "$&step"

* Doublet, from the small-signal transfer of the VTUNE pin to the varactors' gate-to-channel
* voltage. The transfer is 1 well below the doublet, where Rb holds the gates at VB, and falls
* to a plateau above it, where the coupling capacitors hold them and they follow a share of
* VTUNE through the varactors. The plateau is taken at the phase's first maximum after its
* first dip, because the gates' charge sharing with X through Ra makes a second, smaller
* doublet higher up. The midpoint of the two levels in dB lies at the geometric mean of the
* pole and zero.
foreach tune 30 60 90
  let volts = $tune / 100
  alterparam vtune = $&volts
  reset
  alter @VTUNE[acmag] = 1
  ac dec 40 100 100meg
  let gates = (v(xdut.xtank.xvar.gatep) + v(xdut.xtank.xvar.gaten)) / 2
  let ratio = (gates - v(xdut.xtank.xvar.vt)) / v(vtune)
  let level = mag(ratio)
  let phase = 180 / pi * cph(ratio)
  let hertz = real(frequency)
  let n = length(hertz)
  let dip = 1
  while dip lt n - 1
    if phase[dip] lt phase[dip - 1] and phase[dip] le phase[dip + 1]
      break
    end
    let dip = dip + 1
  end
  let plateau = dip + 1
  while plateau lt n - 1
    if phase[plateau] ge phase[plateau - 1] and phase[plateau] gt phase[plateau + 1]
      break
    end
    let plateau = plateau + 1
  end
  if dip ge n - 2 or plateau ge n - 1
    echo error: no doublet between 100 Hz and 100 MHz at VTUNE 0.$tune V
    quit 1
  end
  if phase[0] lt 0.2 * phase[dip]
    echo error: 100 Hz is not below the doublet at VTUNE 0.$tune V
    quit 1
  end
  let low = level[0]
  let high = level[plateau]
  let ratio_high = high / low
  let middle = sqrt(low * high)
  let f_plateau = hertz[plateau]
  let f_middle = -1
  meas ac f_middle when level=$&middle fall=1 from=100 to=$&f_plateau
  if f_middle lt 0
    echo error: the gain does not fall through the doublet at VTUNE 0.$tune V
    quit 1
  end
  let f_pole_khz = f_middle * sqrt(ratio_high) / 1e3
  let f_zero_khz = f_middle / sqrt(ratio_high) / 1e3
  let tail_us = 1e3 / (2 * pi * f_pole_khz)
  let f_plateau_khz = f_plateau / 1e3
  echo ac_ratio_v{$tune} = $&ratio_high
  echo pole_v{$tune}_khz = $&f_pole_khz
  echo zero_v{$tune}_khz = $&f_zero_khz
  echo tail_v{$tune}_us = $&tail_us
  echo plateau_v{$tune}_khz = $&f_plateau_khz
  destroy all
end

* Gain under oscillation. A settled run at the upper VTUNE gives the static gain, and a run
* that steps the loop filter's source from the lower to the upper VTUNE at 24 ns gives the
* gain after the step, both against the pin's own average over the same periods. The reading
* after the step opens 50 ns after it, once the loop filter has brought the pin within a
* fraction of a percent and X has shared the gates' charge through Ra, and is over within
* 1% of the gates' tail.
foreach tune 30 60 90
  let lower = $tune / 100 - 0.015
  let upper = $tune / 100 + 0.015
  set lower = "$&lower"
  set upper = "$&upper"

  * settled at the upper VTUNE
  alterparam vtune = $upper
  reset
  save v(tankp) v(tankn) v(vtune)
  tran $step 24n 0 $step
  let vd = v(tankp) - v(tankn)
  let pin = v(vtune)
  let first = -1
  let last = -1
  meas tran first when vd=0 rise=1 td=12n
  meas tran last when vd=0 rise=21 td=12n
  if first le 0 or last le first
    echo error: no 20 periods after 12 ns at VTUNE $upper V
    quit 1
  end
  let pin_settled = -1
  meas tran pin_settled avg pin from=$&first to=$&last
  let shown = 20 / (last - first)
  let f_settled = tan(pi * shown * $step) / (pi * $step)
  set f_settled = "$&f_settled"
  set pin_settled = "$&pin_settled"
  destroy all

  * step from the lower VTUNE
  alterparam vtune = $lower
  reset
  alter @VTUNE[pwl] = [ 0 $lower 24n $lower 25n $upper ]
  save v(tankp) v(tankn) v(vtune)
  tran $step 88n 0 $step
  let vd = v(tankp) - v(tankn)
  let pin = v(vtune)
  compose opens values 12e-9 75e-9
  compose closes values 24e-9 88e-9
  let freqs = vector(2)
  let pins = vector(2)
  let k = 0
  while k lt 2
    let opening = opens[k]
    let first = -1
    let last = -1
    meas tran first when vd=0 rise=1 td=$&opening
    meas tran last when vd=0 rise=21 td=$&opening
    if first le 0 or last le first or last gt closes[k]
      echo error: no 20 periods between $&opening s and the end of its window at VTUNE $lower V
      quit 1
    end
    let level = -1
    meas tran level avg pin from=$&first to=$&last
    let shown = 20 / (last - first)
    let freqs[k] = tan(pi * shown * $step) / (pi * $step)
    let pins[k] = level
    let k = k + 1
  end
  let kv_static = ($f_settled - freqs[0]) / ($pin_settled - pins[0]) / 1e6
  let kv_step = (freqs[1] - freqs[0]) / (pins[1] - pins[0]) / 1e6
  let step_ratio = kv_step / kv_static
  echo kv_static_v{$tune}_mhz_per_v = $&kv_static
  echo kv_step_v{$tune}_mhz_per_v = $&kv_step
  echo step_ratio_v{$tune} = $&step_ratio
  destroy all
end
.endc
.end
