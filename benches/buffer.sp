Clock buffer into the prescaler: DIV8 ratio from 0.35 V peak differential at 2.0 and 3.0 GHz

.param fin=2.0e9 amp=0.175

* one supply a block, so that each current is read alone
VDDB vdd_buffer 0 {vdd}
VDDP vdd_prescaler 0 {vdd}
VDDD vdd_dummy 0 {vdd}
VDDL vdd_logic 0 {vdd}

* tank-like drive, common mode at VDD, 100 Ohm each side
VP srcp 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 0) ac 0.5
VN srcn 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 180) ac 0.5 180
RP srcp inp 100
RN srcn inn 100

* buffer with the prescaler and its dummy, as in nartune_vco
XBUF inp inn clkp clkn vdd_buffer 0 buffer
XDIV clkp div8 vdd_prescaler 0 prescaler
XDUMMY clkn vdd_dummy 0 prescaler_dummy
CW9 clkp 0 5f
CW10 clkn 0 5f
CW11 div8 0 5f

* calibration logic input
XLOGIC div8_logic div8 vdd_logic 0 sg13g2_buf_1
CLOGIC div8_logic 0 5f

* Gear reads frequency low, so we integrate with trap and a step of a sixtieth period.
.option method=trap reltol=1e-4

.control
set noaskquit

* input capacitance at the operating point
ac lin 1 2.4e9 2.4e9
let yin = -i(VP) / v(inp)
let cin = imag(yin) / (2 * pi * 2.4e9)
let input_cap_ff = real(cin) * 1e15
echo input_cap_ff = $&input_cap_ff

setplot const
let worst_error = 0
let measured = 0
foreach mhz 2000 3000
  let f = $mhz * 1e6
  alterparam fin = $&f
  reset

  * 48 ns for the self-bias to settle, then nine DIV8 edges
  let period = 1 / f
  let tstep = period / 60
  let t_settle = 48e-9
  let tstop = t_settle + 76 * period
  save v(vdd_logic) v(inp) v(inn) v(clkp) v(div8) v(div8_logic) i(VP) i(VDDB) i(VDDP) i(VDDD)
  tran $&tstep $&tstop 0 $&tstep

  * Every edge starts at -1, so a divider that stops reads as a ratio far from 8.
  let vmid = v(vdd_logic)[0] / 2
  let edges = vector(9) * 0 - 1
  foreach k 0 1 2 3 4 5 6 7 8
    let count = $k + 1
    let edge = -1
    meas tran edge when v(div8_logic)=$&vmid td=$&t_settle rise=$&count
    let edges[$k] = edge
  end

  * worst DIV8 period against 8 input periods
  let div_error = 8
  if vecmin(edges) gt 0
    let ratios = (edges[1,8] - edges[0,7]) / period
    let div_error = vecmax(abs(ratios - 8))
  end
  if div_error gt worst_error
    let const.worst_error = div_error
  end
  echo div_error_{$mhz}mhz = $&div_error
  let const.measured = measured + 1

  * input swing, clock levels and currents over whole DIV8 cycles
  let t_first = edges[0]
  let t_last = edges[8]
  if div_error lt 0.5
    let vdiff = v(inp) - v(inn)
    meas tran amp_in max vdiff from=$&t_first to=$&t_last
    meas tran clk_high max v(clkp) from=$&t_first to=$&t_last
    meas tran clk_low min v(clkp) from=$&t_first to=$&t_last
    meas tran i_buffer avg i(VDDB) from=$&t_first to=$&t_last
    meas tran i_prescaler avg i(VDDP) from=$&t_first to=$&t_last
    meas tran i_dummy avg i(VDDD) from=$&t_first to=$&t_last
    let ibuffer_ma = -1000 * i_buffer
    let iprescaler_ma = -1000 * i_prescaler
    let idummy_ma = -1000 * i_dummy
    echo amp_in_{$mhz}mhz_v = $&amp_in
    echo clk_high_{$mhz}mhz_v = $&clk_high
    echo clk_low_{$mhz}mhz_v = $&clk_low
    echo ibuffer_{$mhz}mhz_ma = $&ibuffer_ma
    echo iprescaler_{$mhz}mhz_ma = $&iprescaler_ma
    echo idummy_{$mhz}mhz_ma = $&idummy_ma

    * large-signal input capacitance from the fundamental of the INP current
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
    echo input_cap_{$mhz}mhz_ff = $&cin_large_ff
  end
  setplot const
end

* a frequency that was skipped fails the row
if measured ne 2
  let worst_error = 8
end
echo div_error = $&worst_error
.endc
.end
