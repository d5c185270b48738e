Band search on transistors: 2.4 GHz margin inside VTUNE 0.3 to 0.9 V after calibration

.include cells/nartune_vco.spice

* supply, and the reference current turning on from zero with the gates discharged
VDD vdd 0 {vdd}
IREF vdd iref pwl(0 0 10n 0 20n 100u)
RIREF vdd iref 1meg

* device under test
XDUT vdd 0 iref en vtune band0 band1 band2 band3 clkp clkn div8 tankp tankn nartune_vco
XLP clkp_load clkp vdd 0 sg13g2_inv_1
XLN clkn_load clkn vdd 0 sg13g2_inv_1
CLP clkp_load 0 5f
CLN clkn_load 0 5f

* enable once the varactor gates are precharged, 1 us after IREF
VEN en_src 0 pwl(0 0 1000n 0 1000.1n {vdd})
REN en_src en 100

* 50 MHz reference, reset, start and the PLL's ready
VREF ref_src 0 pulse(0 {vddd} 5n 100p 100p 9.9n 20n)
RREF ref_src ref_a 100
VRST rst_src 0 pwl(0 0 40n 0 40.1n {vddd})
RRST rst_src rst_a 100
VSTART start_src 0 pwl(0 0 1026n 0 1026.1n {vddd} 1066n {vddd} 1066.1n 0)
RSTART start_src start_a 100
VREADY ready_src 0 pwl(0 0 1106n 0 1106.1n {vddd})
RREADY ready_src ready_a 100

* band search logic, input vector's top bit first
AIN [ref_a div8 rst_a start_a ready_a] [clk_ref clk_div rst_n start ready] to_logic
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
ACAL [clk_ref clk_div rst_n start ready]
+ [band3_d band2_d band1_d band0_d hold_d done_d count7 count6 count5 count4 count3 count2 count1 count0] cal_logic
.model cal_logic d_cosim(simulation="$ROOT/build/cosim/nartune_cal_cosim.so" delay=10p)
AOUT [band3_d band2_d band1_d band0_d hold_d done_d] [band3_l band2_l band1_l band0_l hold_a done_a] to_pins
.model to_pins dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p)
RB0 band0_l band0 100
RB1 band1_l band1 100
RB2 band2_l band2 100
RB3 band3_l band3 100
CDL div8 0 5f

* PLL model: VTUNE at 0 V until hold, 0.6 V while searching, then 0.3 V for 60 ns and
* 0.9 V after done. The timer is 1 uA into 1 pF, one volt a microsecond.
GTIMER 0 timer cur = {v(done_a) > vddd/2 ? 1u : 0}
CTIMER timer 0 1p
RTIMER timer 0 1g
BPLL pll 0 V = v(done_a) > vddd/2 ? (v(timer) < 0.06 ? 0.3 : 0.9) : (v(hold_a) > vddd/2 ? 0.6 : 0)
RLOOP pll vtune 500
CLOOP vtune 0 10p

.option method=gear reltol=1e-3
.control
save v(xdut.xtank.xvar.gatep) v(xdut.xtank.ivb) v(tankp) v(tankn) v(done_a) v(hold_a) v(band0) v(band1) v(band2) v(band3) v(timer) v(vtune)
stop when v(timer) gt 0.125
tran 7p 4u 0 7p
let vd = v(tankp) - v(tankn)
let precharge = v(xdut.xtank.xvar.gatep) - v(xdut.xtank.ivb)
meas tran gate_error find precharge at=999n
meas tran t_done when v(done_a)=0.6 rise=1
let t30 = t_done + 25n
let t90 = t_done + 85n
meas tran p30 trig vd val=0 td=$&t30 rise=1 targ vd val=0 td=$&t30 rise=61
meas tran p90 trig vd val=0 td=$&t90 rise=1 targ vd val=0 td=$&t90 rise=61
let t_code = t_done + 5n
meas tran b0 find v(band0) at=$&t_code
meas tran b1 find v(band1) at=$&t_code
meas tran b2 find v(band2) at=$&t_code
meas tran b3 find v(band3) at=$&t_code
let band = (b0 gt 0.6) + 2 * (b1 gt 0.6) + 4 * (b2 gt 0.6) + 8 * (b3 gt 0.6)
let f30 = 60 / p30 / 1e6
let f90 = 60 / p90 / 1e6
let margin_mhz = min(2400 - f30, f90 - 2400)
let done_us = t_done * 1e6
let gate_error_mv = abs(gate_error) * 1000
echo gate_error_mv = $&gate_error_mv
echo band = $&band
echo done_us = $&done_us
echo f30_mhz = $&f30
echo f90_mhz = $&f90
echo margin_mhz = $&margin_mhz
.endc
.end
