Tail noise current of the core, and the phase-noise term it gives through the frequency's tail sensitivity

.include benches/supply.inc

* Core alone at the reset code 11 for .noise, with its own reference. Both tank nodes are held
* at VDD through one 0 V source, whose current is the tail's, and HNOISE turns that current into
* the noise output at 1 V per A.
XNOISE tank tank iref_noise ivb_noise on off on on off on off vdd 0 core
INOISE vdd iref_noise 100u
RINOISE vdd iref_noise 1meg
VNT vdd tank 0
HNOISE sense 0 VNT 1
RIVB ivb_noise 0 8k
VON on_src 0 {vdd}
VOFF off_src 0 0
RON on_src on 100
ROFF off_src off 100

* input of the noise analyses, tied to nothing else
VNOISE noise_in 0 dc 0 ac 1
RNOISE noise_in 0 1k

* The coil's centre tap is fed through its own 0 V source. Its current averaged over whole
* periods is the pair's, which is the tail current, and nothing in the tail is touched.
VCT vdd ct 0

* device under test, built from the blocks with the wiring of vco_tank and vco_front
XL tankp tankn ct 0 coil
XCORE tankp tankn iref ivb enp enn tail0 tail1 tail2 tail3 tail4 vdd 0 core
XBANK tankp tankn b0 b1 b2 b3 vdd 0 bank
XVAR tankp tankn vtune ivb resetb vdd 0 varactor
XDET tankp tankn iref clkref amp_high vdd 0 amp_detect
XBUF tankp tankn clkp clkn vdd 0 buffer
XFIRSTP clkp vdd 0 prescaler_dummy
XFIRSTN clkn vdd 0 prescaler_dummy

* band and EN drivers
XD0 b0 band0 vdd 0 sg13g2_buf_1
XD1 b1 band1 vdd 0 sg13g2_buf_1
XD2 b2 band2 vdd 0 sg13g2_buf_2
XD3 b3 band3 vdd 0 sg13g2_buf_4
XEP enp en vdd 0 sg13g2_buf_1
XEN enn en vdd 0 sg13g2_inv_1
XRST resetb hold en vdd 0 sg13g2_nor2b_1

* wire loads as in vco_tank and vco_front
CTP tankp 0 100f
CTN tankn 0 100f
CW1 ivb 0 5f
CW2 enp 0 5f
CW3 enn 0 5f
CW4 tail0 0 5f
CW5 tail1 0 5f
CW6 tail2 0 5f
CW7 tail3 0 5f
CW8 tail4 0 5f
CW14 iref 0 5f
CW15 vtune 0 5f
CW16 b0 0 5f
CW17 b1 0 5f
CW18 b2 0 5f
CW19 b3 0 5f
CW20 resetb 0 5f
CW21 clkref 0 5f
CW22 amp_high 0 5f

* band code 6, VTUNE 0.6 V, hold low, EN high from the DC state
VBAND0 band0_src 0 0
VBAND1 band1_src 0 {vddd}
VBAND2 band2_src 0 {vddd}
VBAND3 band3_src 0 0
RBAND0 band0_src band0 100
RBAND1 band1_src band1 100
RBAND2 band2_src band2 100
RBAND3 band3_src band3 100
VTUNE vtune_src 0 0.6
VHOLD hold_src 0 0
RHOLD hold_src hold 100
VEN en_src 0 {vdd}
REN en_src en 100
VCLKREF clkref_src 0 pulse(0 {vddd} 15n 100p 100p 9.9n 20n)
RCLKREF clkref_src clkref 100

* Tail at the reset code 11, with bit 0 stepped off at t_step when step = 1. The run with
* step = 0 measures the drift that the step must be told apart from.
.param step = 0
.param t_step = 30n
VTAIL0 tail0_src 0 pwl(0 {vddd} {t_step} {vddd} {t_step + 100p} {(1 - step) * vddd})
VTAIL1 tail1_src 0 {vddd}
VTAIL2 tail2_src 0 0
VTAIL3 tail3_src 0 {vddd}
VTAIL4 tail4_src 0 0
RTAIL0 tail0_src tail0 100
RTAIL1 tail1_src tail1 100
RTAIL2 tail2_src tail2 100
RTAIL3 tail3_src tail3 100
RTAIL4 tail4_src tail4 100

* a short current pulse into the tank, so that it starts alike in both runs
IKICK tankp tankn pwl(0 0 0.1n 0 0.2n 4m 0.4n 4m 0.5n 0)

* kit resistor alone, to show that it makes noise: sqrt(4kTR) below its pole at 16 MHz
XRCHECK rcheck 0 0 rhigh w=0.5u l=34u
CRCHECK rcheck 0 100f
IRCHECK 0 rcheck 1u

.option method=trap reltol=1e-4
* KLU breaks .noise
.option sparse
.control
let boltzmann = 1.380649e-23
let kelvin = $temp + 273.15

* tail noise current at 10 kHz, 100 kHz and 1 MHz
noise v(sense) VNOISE dec 10 1e4 1e6
setplot noise1
let spectrum = onoise_spectrum
if length(spectrum) ne 21
  echo error: the noise sweep did not give 21 points
  quit 1
end
let i_10khz_pa = 1e12 * spectrum[0]
let i_100khz_pa = 1e12 * spectrum[10]
let i_1mhz_pa = 1e12 * spectrum[20]
echo i_10khz_pa = $&i_10khz_pa
echo i_100khz_pa = $&i_100khz_pa
echo i_1mhz_pa = $&i_1mhz_pa
let at_1mhz = spectrum[20]
set noise_1mhz = "$&at_1mhz"
setplot const
destroy all

* the lone rhigh's noise at 100 kHz against sqrt(4kTR), its R from the 1 uA through it
op
let resistance = v(rcheck) / 1u
set resistance = "$&resistance"
destroy all
noise v(rcheck) VNOISE lin 2 1e5 2e5
setplot noise1
let rhigh_noise_ratio = onoise_spectrum[0] / sqrt(4 * boltzmann * kelvin * $resistance)
echo rhigh_noise_ratio = $&rhigh_noise_ratio
if rhigh_noise_ratio lt 0.5
  echo error: the rhigh of the kit makes too little noise in .noise, so the filter share is missing
  quit 1
end
setplot const
destroy all

* Frequency and tail current over 20 whole periods before and after bit 0 turns off, with
* and without the step. Trapezoidal integration at a fixed 10 ps step, undone exactly by
* f = tan(pi f' h) / (pi h).
let h = 10e-12
set h = "$&h"
set runs = ( 0 1 )
foreach run $runs
  alterparam step = $run
  reset
  save v(tankp) v(tankn) i(VCT)
  tran $h 62n 0 $h
  let vd = v(tankp) - v(tankn)
  foreach opening 8n 40n
    let t_a = -1
    let t_b = -1
    meas tran t_a when vd=0 rise=1 td=$opening
    meas tran t_b when vd=0 rise=21 td=$opening
    if t_a le 0 or t_b le t_a
      echo error: the tank is not running after $opening in run $run
      quit 1
    end
    let itail = 0
    meas tran itail avg i(VCT) from=$&t_a to=$&t_b
    if itail le 0
      echo error: no tail current after $opening in run $run
      quit 1
    end
    let shown = 20 / (t_b - t_a)
    let freq = tan(pi * shown * $h) / (pi * $h)
    set f_{$run}_{$opening} = "$&freq"
    set i_{$run}_{$opening} = "$&itail"
  end
  destroy all
end
let df_step = ($f_1_40n - $f_1_8n) - ($f_0_40n - $f_0_8n)
let di_step = ($i_1_40n - $i_1_8n) - ($i_0_40n - $i_0_8n)
if abs(di_step) lt 50u
  echo error: the step moved the tail by less than 50 uA
  quit 1
end
let sensitivity = df_step / di_step
let k_tail_mhz_per_ma = sensitivity / 1e9
let drift_mhz = ($f_0_40n - $f_0_8n) / 1e6
let step_ua = di_step * 1e6
echo step_ua = $&step_ua
echo drift_mhz = $&drift_mhz
echo k_tail_mhz_per_ma = $&k_tail_mhz_per_ma

* The tail's low-frequency noise moves the frequency by K times its current, a phase-noise
* term of K^2 S_I / (2 fm^2) with S_I one-sided.
let offset = 1e6
let pn_tail_1mhz_dbc = 10 * log10(sensitivity^2 * $noise_1mhz^2 / (2 * offset^2))
echo pn_tail_1mhz_dbc = $&pn_tail_1mhz_dbc
.endc
.end
