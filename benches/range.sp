Band range: frequency and swing of all 16 codes at VTUNE 0.3, 0.6 and 0.9 V, at the searched tail code

.include benches/nartune_front.inc

* band code, tail code and VTUNE, set for each point from the control loop
.param code = 8
.param vtune = 0.6
.include benches/nartune_code.inc
VEN en_src 0 {vdd}
REN en_src en 100

* A 1 pC kick starts the tank near its final swing. Start-up is judged in another bench.
IKICK tankp tankn pwl(0 0 0.1n 0 0.2n 4m 0.4n 4m 0.5n 0)

* Trapezoidal integration at a fixed 12 ps step slows the tank by (2 pi f h)^2 / 12, which is
* undone exactly by f = tan(pi f' h) / (pi h), so the step can be twice the one that would
* hold the raw error to 0.1%.
.option method=trap reltol=1e-3
.control
let step = 12e-12

* tail code by the search's rule: code 8 at 0.6 V, each trial from its own DC state, the bit
* kept while the comparator reads the swing under its threshold
save v(amp_high)
set kept = 0
foreach bit 16 8 4 2 1
  let trial = $kept + $bit
  alterparam tail = $&trial
  reset
  tran $&step 18n 0 $&step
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

save v(tankp) v(tankn)
set swing_most = 0
set swing_least = 10
foreach tune 30 60 90
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    * A second transient starts from stale device charge, so every point is reset.
    let volts = $tune / 100
    alterparam code = $code
    alterparam vtune = $&volts
    reset
    tran $&step 10n 0 $&step
    let vd = v(tankp) - v(tankn)
    let period = -1
    let swing = -1
    meas tran period trig vd val=0 td=4n rise=1 targ vd val=0 td=4n rise=11
    meas tran swing max vd from=6n to=10n
    if period < 0 or swing < 0
      echo error: no oscillation at code $code, VTUNE $&volts V
      quit 1
    end
    let shown = 10 / period
    let freq_mhz = tan(pi * shown * step) / (pi * step) / 1e6
    let swing_mv = swing * 1000
    echo f_c{$code}_v{$tune}_mhz = $&freq_mhz
    echo amp_c{$code}_v{$tune}_mv = $&swing_mv

    * swing rows at the ends of the band and of the window
    if ($code = 0 or $code = 15) and ($tune = 30 or $tune = 90)
      if swing > $swing_most
        set swing_most = "$&swing"
      end
      if swing < $swing_least
        set swing_least = "$&swing"
      end
    end
    destroy all
  end
end
let swing_max_v = $swing_most
let swing_min_v = $swing_least
echo swing_max_v = $&swing_max_v
echo swing_min_v = $&swing_min_v
.endc
.end
