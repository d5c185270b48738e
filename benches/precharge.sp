Varactor gate precharge: gate against its bias 90 us after IREF turns on, when EN may rise

.include benches/nartune_front.inc
.include benches/nartune_tail.inc

* The comparator's clock is held low, because its edges would set the time step for 90 us
* and nothing here depends on its decisions.
.param clocked = 0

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

* Power-up to the earliest EN, which waits for the tail's gate filter. With the core off
* nothing here is faster than the filters, so the step may be long.
save v(xdut.xtank.xvar.gatep) v(xdut.xtank.ivb)
tran 5n 90u 0 20n
let gate_at_en = -1
meas tran gate_at_en find v(xdut.xtank.xvar.gatep) at=90u
if gate_at_en < 0
  echo error: no gate voltage at 90 us
  quit 1
end
let gate_error_mv = 1000 * abs(gate_at_en - $gate_final)
let bias_v = $bias_final
echo bias_v = $&bias_v
echo gate_error_mv = $&gate_error_mv
.endc
.end
