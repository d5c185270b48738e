Detector trip point through the comparator: bisection on the drive amplitude at 2.4 GHz

.param fin=2.4e9 amp=0.425

* supplies, the reference on its own as in detect_gain
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref iref 100u
XREF iref iref 0 0 sg13_lv_nmos w=16u l=0.5u ng=8    ; as the core's reference diode

* tank-like drive around VDD, 50 ohm each side
VP srcp 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 0)
VN srcn 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 180)
RP srcp tankp 50
RN srcn tankn 50

* 50 MHz comparator clock, first rising edge at 15 ns
VCLK clk_src 0 pulse(0 {vdd} 15n 100p 100p 9.9n 20n)
RCLK clk_src clk 100

XDUT tankp tankn iref clk amp_high vdd 0 amp_detect
CAMP amp_high 0 5f

.option method=trap reltol=1e-4
.control
set noaskquit
save v(tankp) v(amp_high) v(vdd)

* Eight halvings of a 0.30 to 0.60 V single-ended window leave about 1.2 mV.
let low = 0.30
let high = 0.60
let swing_low = 0
let swing_high = 0
foreach pass 1 2 3 4 5 6 7 8
  let a = (low + high) / 2
  alterparam amp = $&a
  reset
  tran 2p 17n 0 2p
  meas tran top max v(tankp) from=12n to=14.9n
  meas tran bottom min v(tankp) from=12n to=14.9n
  let last = length(v(amp_high)) - 1
  if v(amp_high)[last] > v(vdd)[last] / 2
    let high = a
    let swing_high = top - bottom
  else
    let low = a
    let swing_low = top - bottom
  end
  destroy all
end

* trip as a peak differential swing at the detector's pins
let trip_v = (swing_low + swing_high) / 2
echo trip_v = $&trip_v
.endc
.end
