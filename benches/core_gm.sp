Core negative conductance across the tank at 2.4 GHz, tail on at the reset code

* supply and reference current
VDD vdd 0 {vdd}
IREF vdd iref 100u
RIREF vdd iref 1meg

* device under test, IVB into a load near the varactor replica's VB
XCORE tankp tankn iref ivb enp enn t0 t1 t2 t3 t4 vdd 0 core
RIVB ivb 0 8k

* enable and the reset code 11, through 100 ohm
.param tail = 11
.param tbit0 = {tail - 2*floor(tail/2)}
.param tbit1 = {floor(tail/2) - 2*floor(tail/4)}
.param tbit2 = {floor(tail/4) - 2*floor(tail/8)}
.param tbit3 = {floor(tail/8) - 2*floor(tail/16)}
.param tbit4 = {floor(tail/16)}
VENP enp_src 0 {vdd}
RENP enp_src enp 100
VENN enn_src 0 0
RENN enn_src enn 100
VT0 t0 0 {tbit0 * vdd}
VT1 t1 0 {tbit1 * vdd}
VT2 t2 0 {tbit2 * vdd}
VT3 t3 0 {tbit3 * vdd}
VT4 t4 0 {tbit4 * vdd}

* differential drive around VDD, as the coil's centre tap holds the tank
VP tankp vdd dc 0 ac 0.5
VN tankn vdd dc 0 ac 0.5 180

.control
* the reset code last, so that the AC run below is at it
set reset_code = 11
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
