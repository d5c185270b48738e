Core negative conductance across the tank at 2.4 GHz, tail on

* supply and reference current
VDD vdd 0 {vdd}
IREF vdd iref 100u
RIREF vdd iref 1meg

* device under test, IVB into a load near the varactor replica's VB
XCORE tankp tankn en iref ivb vdd 0 core
RIVB ivb 0 8k

* enable through 100 ohm
VEN en_src 0 {vdd}
REN en_src en 100

* differential drive around VDD, as the coil's centre tap holds the tank
VP tankp vdd dc 0 ac 0.5
VN tankn vdd dc 0 ac 0.5 180

.control
op
let tail_ma = -1000 * i(VP) - 1000 * i(VN)
echo tail_ma = $&tail_ma

* Y across the tank is the current into TANKP per volt of differential drive.
ac lin 1 2.4e9 2.4e9
let g_neg_ms = -1000 * real(-i(VP))
let c_core_ff = 1e15 * imag(-i(VP)) / (2 * pi * 2.4e9)
echo g_neg_ms = $&g_neg_ms
echo c_core_ff = $&c_core_ff
.endc
.end
