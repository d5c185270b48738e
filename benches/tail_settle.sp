Tail current after EN and tail-code steps with the tank running, against its settled value

.include benches/supply.inc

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

* band code 8, VTUNE 0.6 V, hold low, the detector's reference clock
VBAND0 band0_src 0 0
VBAND1 band1_src 0 0
VBAND2 band2_src 0 0
VBAND3 band3_src 0 {vddd}
RBAND0 band0_src band0 100
RBAND1 band1_src band1 100
RBAND2 band2_src band2 100
RBAND3 band3_src band3 100
VTUNE vtune_src 0 0.6
VHOLD hold_src 0 0
RHOLD hold_src hold 100
VCLKREF clkref_src 0 pulse(0 {vddd} 15n 100p 100p 9.9n 20n)
RCLKREF clkref_src clkref 100

* EN rises at t_en, or is high from the DC state when settled = 1. The tail code then steps
* through c0 to c6, one step on each rising edge of the 50 MHz reference from t_first, as the
* search does.
.param settled = 0
.param t_en = 5n
.param t_first = 55n
.param c0 = 11
.param c1 = 11
.param c2 = 11
.param c3 = 11
.param c4 = 11
.param c5 = 11
.param c6 = 11
.func bit(c, k) {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}
.param t1 = {t_first}
.param t2 = {t_first + 20n}
.param t3 = {t_first + 40n}
.param t4 = {t_first + 60n}
.param t5 = {t_first + 80n}
.param t6 = {t_first + 100n}
VEN en_src 0 pwl(0 {settled * vdd} {t_en} {settled * vdd} {t_en + 100p} {vdd})
REN en_src en 100
VTAIL0 tail0_src 0 pwl(0 {bit(c0, 0) * vddd} {t1} {bit(c0, 0) * vddd} {t1 + 100p} {bit(c1, 0) * vddd}
+ {t2} {bit(c1, 0) * vddd} {t2 + 100p} {bit(c2, 0) * vddd} {t3} {bit(c2, 0) * vddd} {t3 + 100p} {bit(c3, 0) * vddd}
+ {t4} {bit(c3, 0) * vddd} {t4 + 100p} {bit(c4, 0) * vddd} {t5} {bit(c4, 0) * vddd} {t5 + 100p} {bit(c5, 0) * vddd}
+ {t6} {bit(c5, 0) * vddd} {t6 + 100p} {bit(c6, 0) * vddd})
VTAIL1 tail1_src 0 pwl(0 {bit(c0, 1) * vddd} {t1} {bit(c0, 1) * vddd} {t1 + 100p} {bit(c1, 1) * vddd}
+ {t2} {bit(c1, 1) * vddd} {t2 + 100p} {bit(c2, 1) * vddd} {t3} {bit(c2, 1) * vddd} {t3 + 100p} {bit(c3, 1) * vddd}
+ {t4} {bit(c3, 1) * vddd} {t4 + 100p} {bit(c4, 1) * vddd} {t5} {bit(c4, 1) * vddd} {t5 + 100p} {bit(c5, 1) * vddd}
+ {t6} {bit(c5, 1) * vddd} {t6 + 100p} {bit(c6, 1) * vddd})
VTAIL2 tail2_src 0 pwl(0 {bit(c0, 2) * vddd} {t1} {bit(c0, 2) * vddd} {t1 + 100p} {bit(c1, 2) * vddd}
+ {t2} {bit(c1, 2) * vddd} {t2 + 100p} {bit(c2, 2) * vddd} {t3} {bit(c2, 2) * vddd} {t3 + 100p} {bit(c3, 2) * vddd}
+ {t4} {bit(c3, 2) * vddd} {t4 + 100p} {bit(c4, 2) * vddd} {t5} {bit(c4, 2) * vddd} {t5 + 100p} {bit(c5, 2) * vddd}
+ {t6} {bit(c5, 2) * vddd} {t6 + 100p} {bit(c6, 2) * vddd})
VTAIL3 tail3_src 0 pwl(0 {bit(c0, 3) * vddd} {t1} {bit(c0, 3) * vddd} {t1 + 100p} {bit(c1, 3) * vddd}
+ {t2} {bit(c1, 3) * vddd} {t2 + 100p} {bit(c2, 3) * vddd} {t3} {bit(c2, 3) * vddd} {t3 + 100p} {bit(c3, 3) * vddd}
+ {t4} {bit(c3, 3) * vddd} {t4 + 100p} {bit(c4, 3) * vddd} {t5} {bit(c4, 3) * vddd} {t5 + 100p} {bit(c5, 3) * vddd}
+ {t6} {bit(c5, 3) * vddd} {t6 + 100p} {bit(c6, 3) * vddd})
VTAIL4 tail4_src 0 pwl(0 {bit(c0, 4) * vddd} {t1} {bit(c0, 4) * vddd} {t1 + 100p} {bit(c1, 4) * vddd}
+ {t2} {bit(c1, 4) * vddd} {t2 + 100p} {bit(c2, 4) * vddd} {t3} {bit(c2, 4) * vddd} {t3 + 100p} {bit(c3, 4) * vddd}
+ {t4} {bit(c3, 4) * vddd} {t4 + 100p} {bit(c4, 4) * vddd} {t5} {bit(c4, 4) * vddd} {t5 + 100p} {bit(c5, 4) * vddd}
+ {t6} {bit(c5, 4) * vddd} {t6 + 100p} {bit(c6, 4) * vddd})
RTAIL0 tail0_src tail0 100
RTAIL1 tail1_src tail1 100
RTAIL2 tail2_src tail2 100
RTAIL3 tail3_src tail3 100
RTAIL4 tail4_src tail4 100

* a short current pulse into the tank as EN rises, so that every run starts alike
.param t_kick = {(1 - settled) * t_en}
IKICK tankp tankn pwl(0 0 {t_kick + 0.1n} 0 {t_kick + 0.2n} 4m {t_kick + 0.4n} 4m {t_kick + 0.5n} 0)

.option method=trap reltol=1e-3
.control
* The search from the reset code 11: trial 16 dropped, 8 kept, then 12, 10 and 9 dropped.
* Every bit turns on and off on this path.
set reset_code = 11
set codes = ( 16 8 12 10 9 8 )
set visited = ( $reset_code 16 8 12 10 9 )
let h = 20p
let t_en = 5n
let t_first = 55n
let t_window = t_first + 200n
let t_stop = t_window + 8n
let reference = vector(32) * 0 - 1
let worst = 0
save v(tankp) v(tankn) i(VCT) v(xcore.tail) v(xcore.dump) v(xcore.mg)

* Settled references: from the DC state at each code with EN high, the tank kicked at t = 0
* and read over 16 periods from 25 ns, once its swing has settled.
alterparam settled = 1
foreach code $visited
  alterparam c0 = $code
  alterparam c1 = $code
  alterparam c2 = $code
  alterparam c3 = $code
  alterparam c4 = $code
  alterparam c5 = $code
  alterparam c6 = $code
  reset
  tran $&h 33n 0 $&h
  let vd = v(tankp) - v(tankn)
  let t_a = -1
  let t_b = -1
  meas tran t_a when vd=0 rise=1 td=25n
  meas tran t_b when vd=0 rise=17 td=25n
  if t_a le 0 or t_b le t_a
    echo error: the tank is not running in the settled run at code $code
    quit 1
  end
  let itail = 0
  meas tran itail avg i(VCT) from=$&t_a to=$&t_b
  if itail le 0
    echo error: no tail current in the settled run at code $code
    quit 1
  end
  let peak = 0
  meas tran peak max vd from=$&t_a to=$&t_b
  let tail_ma = 1e3 * itail
  let tail_v = 0
  let dump_v = 0
  meas tran tail_v avg v(xcore.tail) from=$&t_a to=$&t_b
  meas tran dump_v avg v(xcore.dump) from=$&t_a to=$&t_b
  echo settled code $code tail $&tail_ma mA swing $&peak V nodes tail $&tail_v dump $&dump_v
  set value = "$&itail"
  setplot const
  let reference[$code] = $value
  destroy all
end

* The stepped run starts from the DC state with EN low at the reset code. Each event is read
* 20 ns after it over the 8 whole periods that start 4 ns earlier, and the first window over
* 16 periods from 100 ns after the last step.
alterparam settled = 0
alterparam c0 = $reset_code
alterparam c1 = $codes[1]
alterparam c2 = $codes[2]
alterparam c3 = $codes[3]
alterparam c4 = $codes[4]
alterparam c5 = $codes[5]
alterparam c6 = $codes[6]
reset
tran $&h $&t_stop 0 $&h
let vd = v(tankp) - v(tankn)

* EN at the reset code, the six steps, then the first window at the final code
set held = ( $reset_code $codes $codes[6] )
set errors = ( )
let index = 0
foreach code $held
  let t_from = t_en + 16n
  let span = 8
  if index gt 0
    let t_from = t_first + (index - 1) * 20n + 16n
  end
  if index eq 7
    let t_from = t_window
    let span = 16
  end
  let last = span + 1
  let t_a = -1
  let t_b = -1
  meas tran t_a when vd=0 rise=1 td=$&t_from
  meas tran t_b when vd=0 rise=$&last td=$&t_from
  if t_a le 0 or t_b le t_a
    echo error: the tank is not running at event $&index
    quit 1
  end
  let itail = 0
  meas tran itail avg i(VCT) from=$&t_a to=$&t_b
  if itail le 0
    echo error: no tail current at event $&index
    quit 1
  end
  let tail_v = 0
  let dump_v = 0
  let gate = 0
  meas tran tail_v avg v(xcore.tail) from=$&t_a to=$&t_b
  meas tran dump_v avg v(xcore.dump) from=$&t_a to=$&t_b
  meas tran gate avg v(xcore.mg) from=$&t_a to=$&t_b
  let error = 100 * (itail - const.reference[$code]) / const.reference[$code]
  let tail_ma = 1e3 * itail
  echo event $&index code $code tail $&tail_ma mA error $&error % nodes tail $&tail_v dump $&dump_v gate $&gate
  set errors = ( $errors $&error )
  let index = index + 1
end
destroy all

let error_pct = 0
foreach error $errors
  if abs($error) gt error_pct
    let error_pct = abs($error)
  end
end
echo error_pct = $&error_pct
.endc
.end
