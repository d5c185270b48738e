Band range: frequency of all 16 codes at VTUNE 0.3, 0.6 and 0.9 V

.include benches/nartune_front.inc

* band code and VTUNE, set for each point from the control loop
.param code = 0
.param vtune = 0.3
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
save v(tankp) v(tankn)
foreach tune 30 60 90
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    * A second transient starts from stale device charge, so every point is reset.
    let volts = $tune / 100
    alterparam code = $code
    alterparam vtune = $&volts
    reset
    tran $&step 10n 0 $&step
    let vd = v(tankp) - v(tankn)
    meas tran period trig vd val=0 td=4n rise=1 targ vd val=0 td=4n rise=11
    meas tran swing max vd from=4n to=10n
    let shown = 10 / period
    let freq_mhz = tan(pi * shown * step) / (pi * step) / 1e6
    let swing_mv = swing * 1000
    echo f_c{$code}_v{$tune}_mhz = $&freq_mhz
    echo amp_c{$code}_v{$tune}_mv = $&swing_mv
    destroy all
  end
end
.endc
.end
