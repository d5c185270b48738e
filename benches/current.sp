Supply current from VDD while oscillating, codes 0 and 15, at the searched tail code

.include benches/nartune_dut.inc

.param code = 8
.param vtune = 0.6
.include benches/nartune_code.inc
VEN en_src 0 {vdd}
REN en_src en 100
IKICK tankp tankn pwl(0 0 0.1n 0 0.2n 4m 0.4n 4m 0.5n 0)

.option method=trap reltol=1e-3
.control
* tail code by the search's rule: code 8 at 0.6 V, each trial from its own DC state, the bit
* kept while the comparator reads the swing under its threshold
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

* codes 0 and 15, each after a reset because a second transient starts from stale device charge
save i(VDD) v(tankp) v(tankn)
foreach code 0 15
  alterparam code = $code
  reset
  tran 10p 40n 0 10p
  let idd = 1
  meas tran idd avg i(VDD) from=25n to=40n
  if idd > 0
    echo error: no supply current at code $code
    quit 1
  end
  let idd_ma = -idd * 1000
  echo idd_ma = $&idd_ma
  echo idd_code{$code}_ma = $&idd_ma
  destroy all
end
.endc
.end
