Varactor gate precharge: gate against its bias 20 us after IREF turns on, EN low

.include benches/nartune_front.inc
.include benches/nartune_tail.inc

* IREF from zero with every node discharged, EN and hold low. The supply's own 100 uA
* source is turned off in the control block.
IREFON vdd iref dc 100u pwl(0 0 10n 0 20n 100u)
VBAND0 band0 0 0
VBAND1 band1 0 0
VBAND2 band2 0 0
VBAND3 band3 0 0
VEN en 0 0
VHOLD hold 0 0
VTUNE vtune_src 0 0.6

* no frequency is measured here, so gear integration is used for its damping
.option method=gear reltol=1e-3
.control
alter IREF dc = 0

* final bias with IREF on
op
let gate_final = v(xdut.xtank.xvar.gatep)
let bias_final = v(xdut.xtank.ivb)
set gate_final = "$&gate_final"
set bias_final = "$&bias_final"

* power-up; with the core off the step may be long
save v(xdut.xtank.xvar.gatep) v(xdut.xtank.ivb)
tran 1n 20u 0 5n
meas tran gate_at_en find v(xdut.xtank.xvar.gatep) at=20u
let gate_error_mv = 1000 * abs(gate_at_en - $gate_final)
let bias_v = $bias_final
echo bias_v = $&bias_v
echo gate_error_mv = $&gate_error_mv
.endc
.end
