Bank step: capacitance across the tank at codes 0 and 15 at 2.4 GHz, and the bank's Q at code 15

* supply; the tank nodes sit at VDD as they do on the coil's centre tap
VDD vdd 0 {vdd}

* device under test
XBANK tankp tankn b0 b1 b2 b3 vdd 0 bank

* band code through 100 ohm, all units off to start
VB0 b0_src 0 0
VB1 b1_src 0 0
VB2 b2_src 0 0
VB3 b3_src 0 0
RB0 b0_src b0 100
RB1 b1_src b1 100
RB2 b2_src b2 100
RB3 b3_src b3 100

* differential drive, 1 V across the tank
VP tankp vdd dc 0 ac 0.5
VN tankn vdd dc 0 ac 0.5 180

.control
op
let supply = v(vdd)
set high = "$&supply"

* Y across the tank is the current into TANKP per volt of differential drive.
ac lin 1 2.4e9 2.4e9
let omega = 2 * pi * 2.4e9
let c_off_ff = 1e15 * imag(-i(VP)) / omega
set off_ff = "$&c_off_ff"

alter VB0 dc = $high
alter VB1 dc = $high
alter VB2 dc = $high
alter VB3 dc = $high

* Each ac run opens a new plot, so omega and the code 0 figure are set again.
ac lin 1 2.4e9 2.4e9
let omega = 2 * pi * 2.4e9
let c_off_ff = $off_ff
let c_on_ff = 1e15 * imag(-i(VP)) / omega
let step_ff = (c_on_ff - c_off_ff) / 15
let q_code15 = imag(-i(VP)) / real(-i(VP))
echo c_off_ff = $&c_off_ff
echo c_on_ff = $&c_on_ff
echo step_ff = $&step_ff
echo q_code15 = $&q_code15
.endc
.end
