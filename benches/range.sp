Band range: frequency of all 16 codes at VTUNE 0.3, 0.6 and 0.9 V

.include benches/nartune_dut.inc

* band code, set per run from the control loop
VBAND0 band0_src 0 0
VBAND1 band1_src 0 0
VBAND2 band2_src 0 0
VBAND3 band3_src 0 0
RBAND0 band0_src band0 100
RBAND1 band1_src band1 100
RBAND2 band2_src band2 100
RBAND3 band3_src band3 100
VDDD vddd_ref 0 {vddd}
VEN en_src 0 {vdd}
REN en_src en 100

* VTUNE steps from the PLL's loop filter
VTUNE vtune_src 0 pwl(0 0.3 31n 0.3 32n 0.6 51n 0.6 52n 0.9)
RTUNE vtune_src vtune 100
CTUNE vtune 0 20p

* A short current pulse starts the oscillation quickly. Start-up itself is judged in
* another bench.
IKICK tankp tankn pwl(0 0 0.1n 0 0.2n 100u 0.3n 0)

.option method=gear reltol=1e-3
.control
op
let logic_high = v(vddd_ref)
set logic_level = "$&logic_high"
destroy all
save v(tankp) v(tankn)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * A second transient in one run starts from stale device charge, so we reset first.
  reset
  let bits = $code
  let bit0 = bits - 2 * floor(bits / 2)
  let bit1 = floor(bits / 2) - 2 * floor(bits / 4)
  let bit2 = floor(bits / 4) - 2 * floor(bits / 8)
  let bit3 = floor(bits / 8)
  let level0 = bit0 * $logic_level
  let level1 = bit1 * $logic_level
  let level2 = bit2 * $logic_level
  let level3 = bit3 * $logic_level
  alter VBAND0 dc = $&level0
  alter VBAND1 dc = $&level1
  alter VBAND2 dc = $&level2
  alter VBAND3 dc = $&level3
  tran 7p 72n 0 7p
  let vd = v(tankp) - v(tankn)
  meas tran p30 trig vd val=0 td=20n rise=1 targ vd val=0 td=20n rise=21
  meas tran p60 trig vd val=0 td=41n rise=1 targ vd val=0 td=41n rise=21
  meas tran p90 trig vd val=0 td=62n rise=1 targ vd val=0 td=62n rise=21
  meas tran a30 max vd from=20n to=30n
  let f30 = 20 / p30 / 1e6
  let f60 = 20 / p60 / 1e6
  let f90 = 20 / p90 / 1e6
  let a30_mv = a30 * 1000
  echo f_c{$code}_v30_mhz = $&f30
  echo f_c{$code}_v60_mhz = $&f60
  echo f_c{$code}_v90_mhz = $&f90
  echo amp_c{$code}_v30_mv = $&a30_mv
  destroy all
end
.endc
.end
