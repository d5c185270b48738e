Phase margin of the buffer's self-bias loop, Middlebrook double injection

.option reltol=1e-4

VDD vdd 0 {vdd}

* tank side held at VDD through 100 Ohm
RT vdd tank 100

* one buffer side, loaded by the prescaler's first stage
X1 tank gate fb clk vdd 0 buffer_side
XD clk vdd 0 prescaler_dummy

* The loop is broken between the feedback resistor (fb) and the inverter gate, where both
* sides are high impedance, so a voltage and a current injection are combined.
VI gate fb dc 0 ac 1
II 0 gate dc 0 ac 0

* intact buffer beside it, to show that the probe leaves the bias point alone
RTP vdd tankp 100
RTN vdd tankn 100
X2 tankp tankn clkp clkn vdd 0 buffer
XDP clkp vdd 0 prescaler_dummy
XDN clkn vdd 0 prescaler_dummy

.control
op
let bias_v = v(gate)
let bias_shift_mv = 1000 * abs(v(gate) - v(x2.gatep))
echo bias_v = $&bias_v
echo bias_shift_mv = $&bias_shift_mv

ac dec 50 1e3 1e11
alter @VI[acmag] = 0
alter @II[acmag] = 1
ac dec 50 1e3 1e11

* T = (Tv Ti - 1) / (Tv + Ti + 2), positive at low frequency for negative feedback
let tv = -ac1.v(fb) / ac1.v(gate)
let ti = ac2.i(VI) / (1 - ac2.i(VI))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain_db = loop_db[0]
echo loop_dc_gain_db = $&dc_gain_db

let f_cross = 0
meas ac f_cross when loop_db=0 fall=1
let phase_cross = 0
meas ac phase_cross find loop_deg at=$&f_cross
let phase_margin_deg = 180 + phase_cross
let f_cross_mhz = f_cross / 1e6
echo f_cross_mhz = $&f_cross_mhz
echo phase_margin_deg = $&phase_margin_deg
.endc
.end
