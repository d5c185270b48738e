VTUNE pin impedance of the whole IP, 10 kHz to 1 GHz, at VTUNE 0.3, 0.6 and 0.9 V

* The benches' loop filter would sit in parallel with the pin, so this deck has its own
* supply and loads and drives the pin alone through the charge pump's 100 ohm.
.include cells/nartune_vco.spice

VDD vdd 0 {vdd}
IREF vdd iref 100u
RIREF vdd iref 1meg
XLP clkp_load clkp vdd 0 sg13g2_inv_1
XLN clkn_load clkn vdd 0 sg13g2_inv_1
CLP clkp_load 0 5f
CLN clkn_load 0 5f

XDUT vdd 0 iref en hold vtune band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail4 clkref amp_high
+ clkp clkn tankp tankn vco_front
XFIRSTP clkp vdd 0 prescaler_dummy
XFIRSTN clkn vdd 0 prescaler_dummy

* code 7, the code the search picks at tt, enabled, reset open
.param code = 7
.param vtune = 0.6
.include benches/nartune_code.inc
VEN en_src 0 {vdd}
REN en_src en 100
RCP vtune_src vtune 100
IKICK tankp tankn pwl(0 0 0.1n 0 0.2n 4m 0.4n 4m 0.5n 0)

.option method=trap reltol=1e-3

.control
foreach tune 30 60 90
  let volts = $tune / 100
  let upper = volts + 0.02
  set lower = "$&volts"
  set upper = "$&upper"

  * small signal at the operating point, without swing
  reset
  alter @VTUNE[acmag] = 1
  alter VTUNE dc = $lower
  ac dec 20 10k 1.1g

  * impedance as capacitance in series with resistance
  let current = (v(vtune_src) - v(vtune)) / 100
  let z = v(vtune) / current
  let omega = 2 * pi * real(frequency)
  let c_pf = -1e12 / (omega * imag(z))
  let r_ohm = real(z)
  foreach point 10k 100k 1meg 10meg 100meg 1g
    let c_at = 0
    let r_at = -1
    meas ac c_at find c_pf at=$point
    meas ac r_at find r_ohm at=$point
    if r_at lt 0
      echo error: no impedance at $point Hz, VTUNE 0.$tune V
      quit 1
    end
    echo c_v{$tune}_{$point}_pf = $&c_at
    echo r_v{$tune}_{$point}_ohm = $&r_at
  end
  let r_series = -1
  meas ac r_series find r_ohm at=10meg
  set r_series = "$&r_series"

  * corner where the resistance equals the reactance, looked for above 1 MHz
  let balance = r_ohm + imag(z)
  let corner = -1
  meas ac corner when balance=0 from=1meg to=1g
  if corner lt 0
    echo error: no corner between 1 MHz and 1 GHz at VTUNE 0.$tune V
    quit 1
  end
  let corner_mhz = corner / 1e6
  echo corner_v{$tune}_mhz = $&corner_mhz
  destroy all

  * Capacitance under oscillation, which the ac run cannot see. The source steps by 20 mV
  * at 20 ns with a 1 ns edge, and the charge that passes the 100 ohm until 50 ns, over the
  * change of the pin's average across whole periods, gives the capacitance that a step of
  * tens of ns meets.
  reset
  alter @VTUNE[pwl] = [ 0 $lower 20n $lower 21n $upper ]
  save v(tankp) v(tankn) v(vtune) v(vtune_src)
  tran 10p 50n 0 10p
  let vd = v(tankp) - v(tankn)
  let pin = v(vtune)
  let charge = integ((v(vtune_src) - v(vtune)) / 100)
  compose opens values 10e-9 40e-9
  let edges = vector(4)
  let k = 0
  while k lt 2
    let opening = opens[k]
    let first = -1
    let last = -1
    meas tran first when vd=0 rise=1 td=$&opening
    meas tran last when vd=0 rise=21 td=$&opening
    if first le 0 or last le first
      echo error: no 20 periods after $&opening s at VTUNE 0.$tune V
      quit 1
    end
    let edges[2 * k] = first
    let edges[2 * k + 1] = last
    let k = k + 1
  end
  if edges[1] gt 20e-9 or edges[3] gt 50e-9
    echo error: a window at VTUNE 0.$tune V runs past its end
    quit 1
  end
  let open_before = edges[0]
  let close_before = edges[1]
  let open_after = edges[2]
  let close_after = edges[3]
  let before = -1
  let after = -1
  let q_start = 1
  let q_end = 1
  meas tran before avg pin from=$&open_before to=$&close_before
  meas tran after avg pin from=$&open_after to=$&close_after
  meas tran q_start find charge at=$&close_before
  meas tran q_end find charge at=$&close_after
  if before lt 0 or after lt 0 or q_start gt 0.5 or q_end gt 0.5
    echo error: a pin reading failed at VTUNE 0.$tune V
    quit 1
  end
  let c_osc_pf = 1e12 * (q_end - q_start) / (after - before)
  echo c_osc_v{$tune}_pf = $&c_osc_pf

  * corner with the series resistance of the ac run at 10 MHz
  let corner_osc_mhz = 1e6 / (2 * pi * $r_series * c_osc_pf)
  echo corner_osc_v{$tune}_mhz = $&corner_osc_mhz
  destroy all
end
.endc
.end
