Varactor gate settling: the gates' offset from VB over 8 us of oscillation, code 0 at VTUNE 0.3 V

.include benches/nartune_front.inc
.param code = 0 vtune = 0.3
.include benches/nartune_code.inc

* enable after the DC state, in which the reset switch holds X at VB
VEN en_src 0 pwl(0 0 1n 0 1.1n {vdd})
REN en_src en 100

* each gate read through two 1 ns poles, as in gate_shift
EFP1 fp1_in 0 xdut.xtank.xvar.gatep 0 1
RFP1 fp1_in fp1 1k
CFP1 fp1 0 1p
EFP2 fp2_in 0 fp1 0 1
RFP2 fp2_in fp2 1k
CFP2 fp2 0 1p
EFN1 fn1_in 0 xdut.xtank.xvar.gaten 0 1
RFN1 fn1_in fn1 1k
CFN1 fn1 0 1p
EFN2 fn2_in 0 fn1 0 1
RFN2 fn2_in fn2 1k
CFN2 fn2 0 1p

* tolerances of gate_shift, whose drift readings this run checks
.option method=trap reltol=1e-6 trtol=70000
.control
save v(tankp) v(tankn) v(fp2) v(fn2) v(xdut.xtank.ivb)
tran 12p 8u 0 12p
let vd = v(tankp) - v(tankn)
let peak = -1
meas tran peak max vd from=7.9u to=8u
if peak < 0.3
  echo error: the tank is not oscillating at the end
  quit 1
end

* Offsets against VB's DC value, each a 20 ns average, which leaves well under 0.1 mV of the
* filtered swing.
let bias = v(xdut.xtank.ivb)
let base = bias[0]
compose starts values 0.2e-6 0.5e-6 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6 7.98e-6
let count = length(starts)
let k = 0
while k < count
  let start = starts[k]
  let stop = start + 20e-9
  let level = 1
  meas tran level avg v(fp2) from=$&start to=$&stop
  if level > 0.99
    echo error: a window average failed
    quit 1
  end
  let offset_mv = 1e3 * (level - base)
  let time_us = 1e6 * start
  echo settle us $&time_us gate p mv $&offset_mv
  let k = k + 1
end
let gate_p_final_mv = offset_mv
echo gate_p_final_mv = $&gate_p_final_mv
let level = 1
meas tran level avg v(fn2) from=7.98u to=8u
let final_n_mv = 1e3 * (level - base)
echo gate_n_final_mv = $&final_n_mv
meas tran bias_final avg v(xdut.xtank.ivb) from=7.98u to=8u
let bias_move_mv = 1e3 * (bias_final - base)
echo bias_move_mv = $&bias_move_mv
.endc
.end
