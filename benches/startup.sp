Start-up from EN rising: time to 300 mV peak differential and to the first DIV8 edge

.include benches/nartune_dut.inc
.include benches/nartune_code.inc

* enable, 100 ps edge through 100 ohm
VEN en_src 0 pwl(0 0 5n 0 5.1n {vdd})
REN en_src en 100

* The only kick is the tank's own thermal noise, a seeded gaussian current whose
* sigma is set from the .noise density below.
.param kick_sigma = 1u
IKICK tankp tankn dc 0 ac 1 trrandom(2 10p 0 {kick_sigma} 0)

.option method=gear reltol=1e-3
.control
* kick size from the tank noise, core still off
op
noise v(tankp,tankn) IKICK lin 3 2.3e9 2.5e9 1
setplot noise1
let density = inoise_spectrum[1]
let sigma = density * sqrt(1 / (2 * 10e-12))
echo kick_density_pa = $&density
set kick = "$&sigma"
setplot const
alterparam kick_sigma = $kick
reset

* from the DC state with EN low
save v(tankp) v(tankn) v(div8) i(VDD)
tran 7p 80n 0 7p
let vd = v(tankp) - v(tankn)
let envelope = abs(vd)
meas tran t300 when envelope=0.3 cross=1
meas tran tdiv when v(div8)=0.6 td=5.05n rise=1
* tail on: supply current 90% of the way from its EN-low value to its final average
let idd = -i(VDD)
meas tran idd_off avg idd from=1n to=5n
meas tran idd_on avg idd from=70n to=80n
let i90 = idd_off + 0.9 * (idd_on - idd_off)
meas tran t90 when idd=i90 rise=1
let t_start_ns = (t300 - 5.05e-9) * 1e9
let t_div_ns = (tdiv - 5.05e-9) * 1e9
let t_tail_ns = (t90 - 5.05e-9) * 1e9
echo t_start_ns = $&t_start_ns
echo t_div_ns = $&t_div_ns
echo t_tail_ns = $&t_tail_ns
.endc
.end
