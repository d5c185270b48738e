Varactor bias noise: phase noise at 1 MHz that the gate bias network's noise gives through the varactor

.include cells/nartune_vco.spice
.param code = 8 vtune = 0.6 push = 0
.include benches/nartune_code.inc

* Own supply and a quiet VTUNE, because the loop filter's noise belongs to the PLL. The
* prescaler's first stages are left off the clocks: their latches stop the noise analysis's
* operating point.
VDD vdd 0 {vdd}
IREF vdd iref 100u
RIREF vdd iref 1meg
VEN en_src 0 {vdd}
REN en_src en 100
RTUNE vtune_src vtune 100
XDUT vdd 0 iref en hold vtune band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail4 clkref amp_high
+ clkp clkn tankp tankn vco_front

* mean of the two gates, the voltage that moves the frequency
EMEAN mean 0 value = {(v(xdut.xtank.xvar.gatep) + v(xdut.xtank.xvar.gaten)) / 2}

* DC current into each gate, 20 nA moves the gates by about 4 mV through Ra and Rb
ISHIFTP 0 xdut.xtank.xvar.gatep dc {push}
ISHIFTN 0 xdut.xtank.xvar.gaten dc {push}

* 1 pC kick to start the tank, and the noise analysis's input
IKICK tankp tankn dc 0 ac 1 pwl(0 0 0.1n 0 0.2n 4m 0.4n 4m 0.5n 0)

.option method=trap reltol=1e-4
* KLU breaks .noise
.option sparse
.control
* tail code by the search's rule: code 8 at 0.6 V, each trial from its own DC state, the bit
* kept while the comparator reads the swing under its threshold
save v(amp_high)
set kept = 0
foreach bit 16 8 4 2 1
  let trial = $kept + $bit
  alterparam tail = $&trial
  reset
  tran 12p 18n 0 12p
  let decision = -1
  meas tran decision find v(amp_high) at=17.5n
  if decision < -0.5
    echo error: no comparator decision at tail code $&trial
    quit 1
  end
  if decision < 0.6
    set kept = "$&trial"
  end
  destroy all
end
let tail_code = $kept
echo tail_code = $&tail_code
alterparam tail = $kept
alterparam code = 0

* The gate gain is large-signal: the frequency and the mean gate, both averaged over ten
* periods from 8 ns, with and without the push. A small-signal resonance at the DC point reads
* the bare C-V slope, up to five times the slope that the swing averages.
let h = 12e-12
set tunes = ( 0.3 0.45 0.6 0.75 0.9 )
set names = ( v30 v45 v60 v75 v90 )
set worst = -1000
set index = 1
while $index <= 5
  set tune = $tunes[$index]
  set name = $names[$index]
  alterparam vtune = $tune
  foreach shift 0 20n
    alterparam push = $shift
    reset
    save v(tankp) v(tankn) v(mean)
    tran 12p 13n 0 12p
    let vd = v(tankp) - v(tankn)
    let t_first = -1
    let t_last = -1
    meas tran t_first when vd=0 rise=1 td=8n
    meas tran t_last when vd=0 rise=11 td=8n
    if t_first < 0 or t_last < 0
      echo error: the tank does not oscillate at $name
      quit 1
    end
    let gate = 0
    meas tran gate avg v(mean) from=$&t_first to=$&t_last
    let h = 12e-12
    let shown = 10 / (t_last - t_first)
    let f_true = tan(pi * shown * h) / (pi * h)
    set gate_{$shift} = "$&gate"
    set f_{$shift} = "$&f_true"
    destroy all
  end
  let step = $gate_20n - $gate_0
  if abs(step) < 2e-3
    echo error: the push moved the gates by less than 2 mV at $name
    quit 1
  end
  let gain = ($f_20n - $f_0) / step

  * mean gate noise at the DC point, no push
  alterparam push = 0
  reset
  noise v(mean) IKICK dec 10 1e6 1e7
  setplot previous
  let density = onoise_spectrum[0]
  let pn = 10 * log10(gain^2 * density^2 / (2 * 1e6^2))
  let gate_nv = 1e9 * density
  let gain_mhz = 1e-6 * abs(gain)
  echo mean_gate_noise_{$name}_nv_rthz = $&gate_nv
  echo gate_gain_{$name}_mhz_per_v = $&gain_mhz
  echo pn_{$name}_dbc = $&pn
  let top = $worst
  if pn > top
    set worst = "$&pn"
  end
  destroy all
  let next = $index + 1
  set index = "$&next"
end
let pn_1mhz_dbc = $worst
echo pn_1mhz_dbc = $&pn_1mhz_dbc
.endc
.end
