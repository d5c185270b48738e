Swing detector: gain, threshold and trip from a tank-like drive at 2.0, 2.4 and 2.8 GHz, and its load on the tank

.param fin=2.4e9 amp=0.40

* supplies, the reference on its own so that VDD carries the detector alone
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
save v(tankp) v(srcp) v(xdut.hold) v(xdut.shift) v(xdut.repf) v(xdut.rep) i(VDD)

* Each point runs 40 ns and is read over the last ten periods before the edge at 35 ns.
* The trip is where the margin, SHIFT against REPF, crosses zero between the two amplitudes.
let gain_low = 1
let gain_high = 0
foreach mhz 2000 2400 2800
  let f = $mhz * 1e6
  let period = 1 / f
  let tstart = 34.9e-9 - 10 * period
  let margin = vector(2)
  let swing = vector(2)
  let index = 0
  foreach millivolts 400 450
    let a = $millivolts / 1000
    alterparam fin = $&f
    alterparam amp = $&a
    reset
    tran 2p 36n 0 2p
    let held = v(xdut.hold) - v(xdut.rep)
    let shifted = v(xdut.shift) - v(xdut.repf)
    let drop = v(xdut.hold) - v(xdut.shift)
    meas tran top max v(tankp) from=$&tstart to=34.9n
    meas tran bottom min v(tankp) from=$&tstart to=34.9n
    meas tran held_v avg held from=$&tstart to=34.9n
    meas tran margin_v avg shifted from=$&tstart to=34.9n
    meas tran threshold_v avg drop from=$&tstart to=34.9n
    meas tran ripple_top max shifted from=$&tstart to=34.9n
    meas tran ripple_bottom min shifted from=$&tstart to=34.9n
    meas tran hold_top max v(xdut.hold) from=$&tstart to=34.9n
    meas tran hold_bottom min v(xdut.hold) from=$&tstart to=34.9n
    let swing[index] = top - bottom
    let margin[index] = margin_v
    let gain = 2 * held_v / (top - bottom)
    if gain < gain_low
      let gain_low = gain
    end
    if gain > gain_high
      let gain_high = gain
    end
    let ripple_mv = 1000 * (ripple_top - ripple_bottom)
    echo gain_f{$mhz}_a{$millivolts} = $&gain
    let hold_ripple_mv = 1000 * (hold_top - hold_bottom)
    echo ripple_f{$mhz}_a{$millivolts}_mv = $&ripple_mv
    echo hold_ripple_f{$mhz}_a{$millivolts}_mv = $&hold_ripple_mv
    echo threshold_v = $&threshold_v

    * load on one tank node, from the drive current's fundamental
    if $mhz = 2400
      if $millivolts = 400
        let vac = v(tankp) - mean(v(tankp))
        let idrive = (v(srcp) - v(tankp)) / 50
        let dvdt = deriv(vac)
        let window = time ge tstart
        let in_phase = mean(idrive * vac * window) / mean(vac * vac * window)
        let quadrature = mean(idrive * dvdt * window) / mean(dvdt * dvdt * window)
        let load_kohm = 1 / in_phase / 1000
        let load_ff = quadrature * 1e15
        meas tran idd avg i(VDD) from=$&tstart to=34.9n
        let idd_ua = -idd * 1e6
        echo load_kohm = $&load_kohm
        echo load_ff = $&load_ff
        echo idd_ua = $&idd_ua
      end
    end
    let index = index + 1
    destroy all
  end
  let trip = swing[0] + (swing[1] - swing[0]) * (0 - margin[0]) / (margin[1] - margin[0])
  echo trip_f{$mhz}_v = $&trip
end
echo gain_low = $&gain_low
echo gain_high = $&gain_high
.endc
.end
