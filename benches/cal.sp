Amplitude and band search on transistors: 2.4 GHz margin inside VTUNE 0.3 to 0.9 V after calibration

.include benches/nartune_dut.inc

* Trapezoidal integration at 12 ps slows a 2.4 GHz tank by 0.27%. The reference period is
* stretched by the same factor so that the count is exact at 2.4 GHz and within 0.05% from
* 2.2 to 2.6 GHz, where the search decides.
.param step = 12p
.param lag = {(2 * 3.14159265 * 2.4e9 * step)^2 / 12}
.param tref = {20n * (1 + lag)}

* measurement runs after the search force the chosen codes and VTUNE
.param force = 0 forced_vtune = 0.3 forced0 = 0 forced1 = 0 forced2 = 0 forced3 = 0
.param tail_forced0 = 0 tail_forced1 = 0 tail_forced2 = 0 tail_forced3 = 0 tail_forced4 = 0

* enable 2 ns after the precharged DC state
VEN en_src 0 pwl(0 0 2n 0 2.1n {vdd})
REN en_src en 100

* 50 MHz reference, reset, start and the PLL's ready, 150 ns after hold rises
VREF ref_src 0 pulse(0 {vddd} 5n 100p 100p {tref / 2 - 100p} {tref})
RREF ref_src ref_a 100
VRST rst_src 0 pwl(0 0 10n 0 10.1n {vddd * (1 - force)})
RRST rst_src rst_a 100
VSTART start_src 0 pwl(0 0 36n 0 36.1n {vddd * (1 - force)} 76n {vddd * (1 - force)} 76.1n 0)
RSTART start_src start_a 100
VREADY ready_src 0 pwl(0 0 196n 0 196.1n {vddd})
RREADY ready_src ready_a 100

* The comparator's clock is the reference as the logic sees it.
RCLKREF ref_a clkref 100

* amplitude and band search logic, input vector's top bit first
AIN [ref_a div8 rst_a start_a ready_a amp_high] [clk_ref clk_div rst_n start ready amp_d] to_logic
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
ACAL [clk_ref clk_div rst_n start ready amp_d]
+ [band3_d band2_d band1_d band0_d tail4_d tail3_d tail2_d tail1_d tail0_d hold_d done_d
+ count7 count6 count5 count4 count3 count2 count1 count0] cal_logic
.model cal_logic d_cosim(simulation="$ROOT/build/cosim/nartune_cal_cosim.so" delay=10p)
AOUT [band3_d band2_d band1_d band0_d tail4_d tail3_d tail2_d tail1_d tail0_d hold_d done_d count6]
+ [band3_l band2_l band1_l band0_l tail4_l tail3_l tail2_l tail1_l tail0_l hold_l done_a count6_l] to_pins
.model to_pins dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p)

* code pins, from the logic or forced, through 100 ohm
BB0 band0_x 0 V = {force > 0.5 ? forced0 * vddd : v(band0_l)}
BB1 band1_x 0 V = {force > 0.5 ? forced1 * vddd : v(band1_l)}
BB2 band2_x 0 V = {force > 0.5 ? forced2 * vddd : v(band2_l)}
BB3 band3_x 0 V = {force > 0.5 ? forced3 * vddd : v(band3_l)}
RB0 band0_x band0 100
RB1 band1_x band1 100
RB2 band2_x band2 100
RB3 band3_x band3 100
RH hold_l hold 100
BT0 tail0_x 0 V = {force > 0.5 ? tail_forced0 * vddd : v(tail0_l)}
BT1 tail1_x 0 V = {force > 0.5 ? tail_forced1 * vddd : v(tail1_l)}
BT2 tail2_x 0 V = {force > 0.5 ? tail_forced2 * vddd : v(tail2_l)}
BT3 tail3_x 0 V = {force > 0.5 ? tail_forced3 * vddd : v(tail3_l)}
BT4 tail4_x 0 V = {force > 0.5 ? tail_forced4 * vddd : v(tail4_l)}
RT0 tail0_x tail0 100
RT1 tail1_x tail1 100
RT2 tail2_x tail2 100
RT3 tail3_x tail3 100
RT4 tail4_x tail4 100

* PLL model: VTUNE at 0 V until hold, forced to 0.6 V while hold is high
BPLL vtune_src 0 V = {force > 0.5 ? forced_vtune : (v(hold_l) > vddd / 2 ? 0.6 : 0)}

* The run stops 2.5 ns after done, once the flag has charged, so the final code is on the pins.
GFIN 0 finished cur = {v(done_a) > 0.6 ? 0.2m : 0}
CFIN finished 0 1p
RFIN finished 0 1e12

* measurement runs start the tank with a 1 pC kick
IKICK tankp tankn pwl(0 0 2.1n 0 2.2n {4m * force} 2.4n {4m * force} 2.5n 0)

.option method=trap reltol=1e-3
.control
let h = 12e-12
save v(tankp) v(tankn) v(done_a) v(hold_l) v(band0) v(band1) v(band2) v(band3)
+ v(tail0) v(tail1) v(tail2) v(tail3) v(tail4) v(count6_l)
+ v(xdut.xfront.xtank.xvar.gatep) v(xdut.xfront.xtank.ivb) v(finished)
stop when v(finished) gt 0.5
tran $&h 3u 0 $&h

* The final code reaches the pins on the same reference edge as done, so it is read 2 ns
* after done rises. Before that the pins still hold the last trial.
meas tran t_done when v(done_a)=0.6 rise=1
let t_code = t_done + 2n
meas tran b0 find v(band0) at=$&t_code
meas tran b1 find v(band1) at=$&t_code
meas tran b2 find v(band2) at=$&t_code
meas tran b3 find v(band3) at=$&t_code
let bit0 = b0 gt 0.6
let bit1 = b1 gt 0.6
let bit2 = b2 gt 0.6
let bit3 = b3 gt 0.6
let band = bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3
meas tran s0 find v(tail0) at=$&t_code
meas tran s1 find v(tail1) at=$&t_code
meas tran s2 find v(tail2) at=$&t_code
meas tran s3 find v(tail3) at=$&t_code
meas tran s4 find v(tail4) at=$&t_code
let tbit0 = s0 gt 0.6
let tbit1 = s1 gt 0.6
let tbit2 = s2 gt 0.6
let tbit3 = s3 gt 0.6
let tbit4 = s4 gt 0.6
let tail_code = tbit0 + 2 * tbit1 + 4 * tbit2 + 8 * tbit3 + 16 * tbit4

* Gate at the first band window against VB just before hold. The VTUNE step at hold pushes
* charge into VB through the reset switches, so VB at the window is no reference. The first
* window is found from the first count the logic reads (its bit 6 rises at any count from 64
* to 127), which comes 2 reference cycles after the 16-cycle window closes.
let vd = v(tankp) - v(tankn)
let gate = v(xdut.xfront.xtank.xvar.gatep)
let t_hold = -1
meas tran t_hold when v(hold_l)=0.5 rise=1
if t_hold < 0
  echo error: hold never rose
  quit 1
end
let t_before = t_hold - 1n
meas tran bias_before find v(xdut.xfront.xtank.ivb) at=$&t_before
let t_read = -1
meas tran t_read when v(count6_l)=0.5 rise=1
if t_read < 0
  echo error: no count of 64 or more was read
  quit 1
end
let period_ref = 20e-9 * (1 + (2 * pi * 2.4e9 * h)^2 / 12)
let t_window = t_read - 18 * period_ref
meas tran t_first when vd=0 rise=1 td=$&t_window
meas tran t_last when vd=0 rise=21 td=$&t_window
meas tran gate_window avg gate from=$&t_first to=$&t_last
let window_offset_mv = 1000 * abs(gate_window - bias_before)
let done_us = t_done * 1e6
let window_us = t_window * 1e6
set band_found = "$&band"
set tail_found = "$&tail_code"
set window_found = "$&window_us"
set done_found = "$&done_us"
set offset_found = "$&window_offset_mv"

* chosen code at 0.3 and 0.9 V, each from its own DC state
alterparam force = 1
alterparam forced0 = $&bit0
alterparam forced1 = $&bit1
alterparam forced2 = $&bit2
alterparam forced3 = $&bit3
alterparam tail_forced0 = $&tbit0
alterparam tail_forced1 = $&tbit1
alterparam tail_forced2 = $&tbit2
alterparam tail_forced3 = $&tbit3
alterparam tail_forced4 = $&tbit4
alterparam forced_vtune = 0.3
reset
save v(tankp) v(tankn)
tran 12p 10n 0 12p
let vd = v(tankp) - v(tankn)
meas tran p30 trig vd val=0 td=4n rise=1 targ vd val=0 td=4n rise=11
let h = 12e-12
let shown = 10 / p30
let f30 = tan(pi * shown * h) / (pi * h) / 1e6
set f30_found = "$&f30"
destroy all
alterparam forced_vtune = 0.9
reset
save v(tankp) v(tankn)
tran 12p 10n 0 12p
let vd = v(tankp) - v(tankn)
meas tran p90 trig vd val=0 td=4n rise=1 targ vd val=0 td=4n rise=11
let shown = 10 / p90
let h = 12e-12
let f90 = tan(pi * shown * h) / (pi * h) / 1e6
let f30 = $f30_found
let margin_mhz = min(2400 - f30, f90 - 2400)
echo band = $band_found
echo tail_code = $tail_found
echo first_window_us = $window_found
echo done_us = $done_found
echo window_offset_mv = $offset_found
echo f30_mhz = $&f30
echo f90_mhz = $&f90
echo margin_mhz = $&margin_mhz
.endc
.end
