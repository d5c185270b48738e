Detector settling: comparator input margin 20 ns after a tail step, and at the first edge from the DC state

.include benches/nartune_front.inc

* band code 8, VTUNE 0.6 V, hold low
VBAND0 band0_src 0 0
VBAND1 band1_src 0 0
VBAND2 band2_src 0 0
VBAND3 band3_src 0 {vddd}
RBAND0 band0_src band0 100
RBAND1 band1_src band1 100
RBAND2 band2_src band2 100
RBAND3 band3_src band3 100
VHOLD hold_src 0 0
RHOLD hold_src hold 100
VTUNE vtune_src 0 0.6
VEN en_src 0 {vdd}
REN en_src en 100

* Tail code steps from code_from to code_to at the rising clock edge at 35 ns, 100 ps
* edges through 100 ohm, as the logic's flip-flops would.
.param code_from = 31
.param code_to = 14
.param f0 = {code_from - 2*floor(code_from/2)}
.param f1 = {floor(code_from/2) - 2*floor(code_from/4)}
.param f2 = {floor(code_from/4) - 2*floor(code_from/8)}
.param f3 = {floor(code_from/8) - 2*floor(code_from/16)}
.param f4 = {floor(code_from/16)}
.param t0 = {code_to - 2*floor(code_to/2)}
.param t1 = {floor(code_to/2) - 2*floor(code_to/4)}
.param t2 = {floor(code_to/4) - 2*floor(code_to/8)}
.param t3 = {floor(code_to/8) - 2*floor(code_to/16)}
.param t4 = {floor(code_to/16)}
VTAIL0 tail0_src 0 pwl(0 {f0*vddd} 35n {f0*vddd} 35.1n {t0*vddd})
VTAIL1 tail1_src 0 pwl(0 {f1*vddd} 35n {f1*vddd} 35.1n {t1*vddd})
VTAIL2 tail2_src 0 pwl(0 {f2*vddd} 35n {f2*vddd} 35.1n {t2*vddd})
VTAIL3 tail3_src 0 pwl(0 {f3*vddd} 35n {f3*vddd} 35.1n {t3*vddd})
VTAIL4 tail4_src 0 pwl(0 {f4*vddd} 35n {f4*vddd} 35.1n {t4*vddd})
RTAIL0 tail0_src tail0 100
RTAIL1 tail1_src tail1 100
RTAIL2 tail2_src tail2 100
RTAIL3 tail3_src tail3 100
RTAIL4 tail4_src tail4 100

* 50 MHz reference, rising edges at 15, 35, 55 ns and on
VCLKREF clkref_src 0 pulse(0 {vddd} 15n 100p 100p 9.9n 20n)
RCLKREF clkref_src clkref 100

IKICK tankp tankn pwl(0 0 0.1n 0 0.2n 4m 0.4n 4m 0.5n 0)

.option method=trap reltol=1e-3
.control
let step = 12e-12
save v(xdut.xtank.xdet.shift) v(xdut.xtank.xdet.repf) v(xdut.xtank.xdet.hold) v(xdut.xtank.xdet.shift)

* Margin is SHIFT against REPF, read 0.1 ns before an edge; the threshold is HOLD
* against SHIFT. Each error is against the margin five cycles after the step.
let worst_step = 0
let worst_first = 0
foreach case 1 2
  if $case = 1
    alterparam code_from = 31
  else
    alterparam code_from = 0
  end
  alterparam code_to = 14
  reset
  tran $&step 135n 0 $&step
  let margin = v(xdut.xtank.xdet.shift) - v(xdut.xtank.xdet.repf)
  let drop = v(xdut.xtank.xdet.hold) - v(xdut.xtank.xdet.shift)
  meas tran threshold avg drop from=120n to=134n
  meas tran first find margin at=14.9n
  meas tran next find margin at=54.9n
  meas tran settled find margin at=134.9n
  let step_error = 100 * abs(next - settled) / threshold
  if step_error > worst_step
    let worst_step = step_error
  end
  echo case $case: margin $&next V at the next edge, $&settled V settled
  destroy all
end

* from the DC state at the code itself, first edge at 15 ns
alterparam code_from = 14
reset
tran $&step 75n 0 $&step
let margin = v(xdut.xtank.xdet.shift) - v(xdut.xtank.xdet.repf)
let drop = v(xdut.xtank.xdet.hold) - v(xdut.xtank.xdet.shift)
meas tran threshold avg drop from=60n to=74n
meas tran first find margin at=14.9n
meas tran settled find margin at=74.9n
let first_error = 100 * abs(first - settled) / threshold

echo step_error_pct = $&worst_step
echo first_error_pct = $&first_error
.endc
.end
