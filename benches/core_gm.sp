Core negative conductance across the tank at 2.4 GHz, tail on at the reset code

* supply and reference current
VDD vdd 0 {vdd}
IREF vdd iref 100u
RIREF vdd iref 1meg

* device under test, IVB into a load near the varactor replica's VB
XCORE tankp tankn iref ivb enp enn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n vdd 0 core
RIVB ivb 0 8k

* enable and the reset code 12, through 100 ohm
.param tail = 12
.param tbit0 = {tail - 2*floor(tail/2)}
.param tbit1 = {floor(tail/2) - 2*floor(tail/4)}
.param tbit2 = {floor(tail/4) - 2*floor(tail/8)}
.param tbit3 = {floor(tail/8) - 2*floor(tail/16)}
.param tbit4 = {floor(tail/16)}
VENP enp_src 0 {vdd}
RENP enp_src enp 100
VENN enn_src 0 0
RENN enn_src enn 100
B0P t0p 0 V = {tbit0 * vdd}
B0N t0n 0 V = {(1 - tbit0) * vdd}
B1P t1p 0 V = {tbit1 * vdd}
B1N t1n 0 V = {(1 - tbit1) * vdd}
B2P t2p 0 V = {tbit2 * vdd}
B2N t2n 0 V = {(1 - tbit2) * vdd}
B3P t3p 0 V = {tbit3 * vdd}
B3N t3n 0 V = {(1 - tbit3) * vdd}
B4P t4p 0 V = {tbit4 * vdd}
B4N t4n 0 V = {(1 - tbit4) * vdd}

* differential drive around VDD, as the coil's centre tap holds the tank
VP tankp vdd dc 0 ac 0.5
VN tankn vdd dc 0 ac 0.5 180

.control
* the reset code last, so that the AC run below is at it
set reset_code = 12
foreach code 0 31 $reset_code
  alterparam tail = $code
  reset
  op
  let tail_ma = -1000 * i(VP) - 1000 * i(VN)
  echo tail_c{$code}_ma = $&tail_ma
end

* Y across the tank is the current into TANKP per volt of differential drive.
ac lin 1 2.4e9 2.4e9
let g_neg_ms = -1000 * real(-i(VP))
let c_core_ff = 1e15 * imag(-i(VP)) / (2 * pi * 2.4e9)
echo g_neg_ms = $&g_neg_ms
echo c_core_ff = $&c_core_ff
echo tail_code = $reset_code
.endc
.end
