Swing detector: held level against the replica, and the comparator's decision, from a tank-like drive

.param fin=2.4e9 amp=0.425

* supply and reference
VDD vdd 0 {vdd}
IREF vdd iref 100u
XREF iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=16

* tank-like drive around VDD, 120 ohm each side
VP srcp 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 0)
VN srcn 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 180)
RP srcp tankp 120
RN srcn tankn 120

* 50 MHz comparator clock, first rising edge at 15 ns
VCLK clk_src 0 pulse(0 {vdd} 15n 100p 100p 9.9n 20n)
RCLK clk_src clk 100

XDUT tankp tankn iref clk amp_high vdd 0 amp_detect
CAMP amp_high 0 5f

.option method=trap reltol=1e-4
.control
set noaskquit
save v(tankp) v(tankn) v(xdut.hold) v(xdut.shift) v(xdut.rep) v(amp_high) i(VDD)
tran 5p 40n
let held = v(xdut.hold) - v(xdut.rep)
let margin = v(xdut.shift) - v(xdut.rep)
meas tran held_v avg held from=12n to=14n
meas tran margin_v avg margin from=12n to=14n
meas tran amp_v find v(amp_high) at=17n
echo held_v = $&held_v
echo margin_v = $&margin_v
echo amp_high_v = $&amp_v
.endc
.end
