Varactor gate precharge: gate against its bias 90 us after IREF turns on, when EN may rise

* Only the blocks on the bias path: the coil holds the tank at VDD, the core's reference and
* copy feed VB, and the varactor's gates charge through its reset switches. With EN low the
* bank, detector and clock path sit still on the tank and take no part, so they are left out,
* because the 90 us run of the whole front end costs about ten times as much.
.include benches/supply.inc
XL tankp tankn vdd 0 coil
XCORE tankp tankn iref ivb enp enn tail0 tail1 tail2 tail3 tail4 vdd 0 core
XVAR tankp tankn vtune ivb resetb vdd 0 varactor
XEP enp en vdd 0 sg13g2_buf_1
XEN enn en vdd 0 sg13g2_inv_1
XRST resetb hold en vdd 0 sg13g2_nor2b_1

* wire loads as in vco_tank and vco_front
CTP tankp 0 60f
CTN tankn 0 60f
CW1 ivb 0 5f
CW2 enp 0 5f
CW3 enn 0 5f
CW4 iref 0 5f
CW5 vtune 0 5f
CW6 resetb 0 5f

* IREF from zero with every node discharged, EN and hold low at the reset tail code 11. The
* supply's own 100 uA source is turned off in the control block.
IREFON vdd iref dc 100u pwl(0 0 10n 0 20n 100u)
VEN en 0 0
VHOLD hold 0 0
VTAIL0 tail0 0 {vddd}
VTAIL1 tail1 0 {vddd}
VTAIL2 tail2 0 0
VTAIL3 tail3 0 {vddd}
VTAIL4 tail4 0 0
VTUNE vtune_src 0 0.6

* no frequency is measured here, so gear integration is used for its damping
.option method=gear reltol=1e-3
.control
alter IREF dc = 0

* final bias with IREF on
op
let gate_final = v(xvar.gatep)
let bias_final = v(ivb)
set gate_final = "$&gate_final"
set bias_final = "$&bias_final"

* Power-up to the earliest EN, which waits for the tail's gate filter. With the core off
* nothing here is faster than the filters, so the step may be long.
save v(xvar.gatep) v(ivb)
tran 5n 90u 0 20n
let gate_at_en = -1
meas tran gate_at_en find v(xvar.gatep) at=90u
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
