Supply pushing at code 5 and VTUNE 0.6 V, VDD 5% above and below its corner value

.include benches/nartune_dut.inc

VBAND0 band0_src 0 {vddd}
VBAND1 band1_src 0 0
VBAND2 band2_src 0 {vddd}
VBAND3 band3_src 0 0
RBAND0 band0_src band0 100
RBAND1 band1_src band1 100
RBAND2 band2_src band2 100
RBAND3 band3_src band3 100
VEN en_src 0 {vdd}
REN en_src en 100
VTUNE vtune_src 0 0.6
VHOLD hold_src 0 0
RHOLD hold_src hold 100
IKICK tankp tankn pwl(0 0 0.1n 0 0.2n 4m 0.4n 4m 0.5n 0)

.option method=trap reltol=1e-3
.control
op
let supply = v(vdd)
set low = "$&supply"
let high_supply = 1.05 * supply
let low_supply = 0.95 * supply
set high = "$&high_supply"
set low = "$&low_supply"
destroy all
save v(tankp) v(tankn)

alter VDD dc = $high
tran 10p 20n 0 10p
let vd = v(tankp) - v(tankn)
meas tran period_high trig vd val=0 td=6n rise=1 targ vd val=0 td=6n rise=31
set period_high = "$&period_high"
destroy all

* reset, because a second transient starts from stale device charge
reset
alter VDD dc = $low
tran 10p 20n 0 10p
let vd = v(tankp) - v(tankn)
meas tran period_low trig vd val=0 td=6n rise=1 targ vd val=0 td=6n rise=31

* trapezoidal correction at the fixed 10 ps step
let h = 10e-12
let shown_high = 30 / $period_high
let shown_low = 30 / period_low
let f_high = tan(pi * shown_high * h) / (pi * h)
let f_low = tan(pi * shown_low * h) / (pi * h)
let mhz_per_v = abs(f_high - f_low) / 1e6 / ($high - $low)
echo f_high_mhz = $&f_high
echo mhz_per_v = $&mhz_per_v
.endc
.end
