Buffer into the prescaler from a tank-like source, DIV8 ratio, currents and input capacitance

.param fin=2.4e9 amp=0.2
.option method=gear reltol=1e-4

* one supply a block, so that each current is read alone
VDDB vdd_buffer 0 {vdd}
VDDP vdd_prescaler 0 {vdd}
VDDD vdd_dummy 0 {vdd}
VDDL vdd_load 0 {vdd}

* tank-like drive, common mode at VDD, 100 Ohm each side
VP srcp 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 0) ac 0.5
VN srcn 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 180) ac 0.5 180
RP srcp inp 100
RN srcn inn 100

* device under test and its loads
XB inp inn clkp clkn vdd_buffer 0 buffer
XP clkp div8 vdd_prescaler 0 prescaler
XD clkn vdd_dummy 0 prescaler_dummy

* calibration logic input
CL div8 0 5f
XL load div8 vdd_load 0 sg13g2_buf_1

.control
set noaskquit

* input capacitance at the operating point
ac lin 1 2.4e9 2.4e9
let yin = -i(VP) / v(inp)
let cin = imag(yin) / (2 * pi * 2.4e9)
let cin_ff = real(cin) * 1e15
echo input_cap_small_ff = $&cin_ff

* 0.4 V peak differential at three frequencies, then the largest swing at the lowest
setplot const
let runs_freq = vector(4)
let runs_freq[0] = 2.0e9
let runs_freq[1] = 2.4e9
let runs_freq[2] = 3.2e9
let runs_freq[3] = 2.0e9
let runs_amp = vector(4)
let runs_amp[0] = 0.2
let runs_amp[1] = 0.2
let runs_amp[2] = 0.2
let runs_amp[3] = 0.65
foreach run 0 1 2 3
  let f = runs_freq[$run]
  let a = runs_amp[$run]
  alterparam fin = $&f
  alterparam amp = $&a
  reset

  * step held to a sixtieth of the input period
  let period = 1 / f
  let tstep = period / 60
  let tstop = 72 * period
  tran $&tstep $&tstop 0 $&tstep

  * DIV8 period over four cycles once started
  let vmid = v(vdd_buffer)[0] / 2
  let t_first = 0
  let t_last = 0
  meas tran t_first when v(div8)=$&vmid rise=3
  meas tran t_last when v(div8)=$&vmid rise=7
  let div_ratio = 0
  if t_last > t_first
    let div_ratio = (t_last - t_first) / 4 / period
  end

  * block currents over whole DIV8 cycles
  let i_buffer = 0
  let i_prescaler = 0
  let i_dummy = 0
  let clk_high = 0
  let clk_low = 0
  if t_last > t_first
    meas tran i_buffer avg i(VDDB) from=$&t_first to=$&t_last
    meas tran i_prescaler avg i(VDDP) from=$&t_first to=$&t_last
    meas tran i_dummy avg i(VDDD) from=$&t_first to=$&t_last
    meas tran clk_high max v(clkp) from=$&t_first to=$&t_last
    meas tran clk_low min v(clkp) from=$&t_first to=$&t_last
  end

  * large-signal input capacitance from the fundamental of the INP current
  let cin_large_ff = 0
  if t_last > t_first
    let phase = 2 * pi * f * time
    let v_cos = v(inp) * cos(phase)
    let v_sin = v(inp) * sin(phase)
    let i_cos = -i(VP) * cos(phase)
    let i_sin = -i(VP) * sin(phase)
    meas tran vc integ v_cos from=$&t_first to=$&t_last
    meas tran vs integ v_sin from=$&t_first to=$&t_last
    meas tran ic integ i_cos from=$&t_first to=$&t_last
    meas tran is integ i_sin from=$&t_first to=$&t_last
    let cin_large_ff = 1e15 * (ic * vs - is * vc) / (vc * vc + vs * vs) / (2 * pi * f)
  end
  let fin_ghz = f / 1e9
  let amp_diff_v = 2 * a
  let ibuffer_ma = -1000 * i_buffer
  let iprescaler_ma = -1000 * i_prescaler
  let idummy_ma = -1000 * i_dummy
  echo fin_ghz = $&fin_ghz
  echo amp_diff_v = $&amp_diff_v
  echo div_ratio = $&div_ratio
  echo input_cap_ff = $&cin_large_ff
  echo clk_high_v = $&clk_high
  echo clk_low_v = $&clk_low
  echo ibuffer_ma = $&ibuffer_ma
  echo iprescaler_ma = $&iprescaler_ma
  echo idummy_ma = $&idummy_ma
end
.endc
.end
