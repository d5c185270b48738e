Supply current from VDD while oscillating, codes 0 and 15

.include benches/nartune_dut.inc

VDDD vddd_ref 0 {vddd}
VBAND0 band0_src 0 0
VBAND1 band1_src 0 0
VBAND2 band2_src 0 0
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
let logic_high = v(vddd_ref)
set logic_level = "$&logic_high"
destroy all
save i(VDD) v(tankp) v(tankn)

* code 0
tran 10p 40n 0 10p
meas tran idd avg i(VDD) from=25n to=40n
let idd_ma = -idd * 1000
echo idd_ma = $&idd_ma
echo idd_code0_ma = $&idd_ma
destroy all

* code 15, after a reset because a second transient starts from stale device charge
reset
alter VBAND0 dc = $logic_level
alter VBAND1 dc = $logic_level
alter VBAND2 dc = $logic_level
alter VBAND3 dc = $logic_level
tran 10p 40n 0 10p
meas tran idd avg i(VDD) from=25n to=40n
let idd_ma = -idd * 1000
echo idd_ma = $&idd_ma
echo idd_code15_ma = $&idd_ma
.endc
.end
