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

* Run until both events have happened and 10 ns more, or to 110 ns. Each flag is a
* capacitor charged while its condition holds, so it stays set. The DIV8 edge counts only
* once the tank has reached 300 mV, because at ss_hot the prescaler's latches settle from
* their DC state and raise DIV8 about 3 ns after EN with the tank still at a few mV.
GARM 0 armed cur = {(v(swung) > 0.5 && v(div8) < 0.3) ? 1m : 0}
CARM armed 0 1p
GDIV 0 divided cur = {(v(armed) > 0.5 && v(div8) > 0.9) ? 1m : 0}
CDIV divided 0 1p
GSWING 0 swung cur = {abs(v(tankp) - v(tankn)) > 0.3 ? 1m : 0}
CSWING swung 0 1p
GEND 0 finished cur = {(v(divided) > 0.5 && v(swung) > 0.5) ? 50u : 0}
CEND finished 0 1p
RARM armed 0 1e12
RDIV divided 0 1e12
RSWING swung 0 1e12
REND finished 0 1e12

.option method=trap reltol=1e-3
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
save v(tankp) v(tankn) v(div8) i(VDD) v(finished)
stop when v(finished) > 0.5
tran 10p 110n 0 10p
let vd = v(tankp) - v(tankn)
let envelope = abs(vd)
meas tran t300 when envelope=0.3 cross=1
meas tran tdiv when v(div8)=0.6 td=$&t300 rise=1

* tail on: supply current 90% of the way from its EN-low value to its average over the last 3 ns
let idd = -i(VDD)
let t_end = time[length(time) - 1]
let t_settled = t_end - 3n
meas tran idd_off avg idd from=1n to=5n
meas tran idd_on avg idd from=$&t_settled to=$&t_end
let i90 = idd_off + 0.9 * (idd_on - idd_off)
meas tran t90 when idd=i90 rise=1
let t_start_ns = (t300 - 5.05e-9) * 1e9
let t_div_ns = (tdiv - 5.05e-9) * 1e9
let t_tail_ns = (t90 - 5.05e-9) * 1e9
let t_end_ns = t_end * 1e9
echo t_start_ns = $&t_start_ns
echo t_div_ns = $&t_div_ns
echo t_tail_ns = $&t_tail_ns
echo t_end_ns = $&t_end_ns

* sampled trace for the datasheet, peaks over each 0.25 ns from 4 ns, time from EN
* A sample line carries no '=', so it is not a figure. A window whose measure fails is
* printed as failed, not skipped, so that the plot can refuse a gap.
let window = 0.25n
let k = 0
let t_from = 4n
while t_from + window <= t_end
  let t_to = t_from + window
  let envelope_peak = -1
  let div8_peak = -1e3
  meas tran envelope_peak max envelope from=$&t_from to=$&t_to
  meas tran div8_peak max v(div8) from=$&t_from to=$&t_to
  let t_sample_ns = (t_from + window / 2 - 5.05e-9) * 1e9
  if envelope_peak < 0 or div8_peak < -1e2
    echo startup_sample_failed $&t_sample_ns
  else
    echo startup_sample $&t_sample_ns $&envelope_peak $&div8_peak
  end
  let k = k + 1
  let t_from = 4n + k * window
end
.endc
.end
