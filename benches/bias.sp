Varactor bias: replica supply margin and gate offset at the first window

.include benches/nartune_front.inc

.include benches/nartune_tail.inc

* code 0, the largest swing, or code 8 for the tail search's short runs
.param searching = 1
VBAND0 band0 0 0
VBAND1 band1 0 0
VBAND2 band2 0 0
VBAND3 band3 0 {searching * vddd}
VEN en_src 0 {vdd}
REN en_src en 100

* PLL: VTUNE at VDD while acquiring, then hold at 20 ns forces it to 0.6 V
VHOLD hold_src 0 pwl(0 0 20n 0 20.1n {vddd})
RHOLD hold_src hold 100
VTUNE vtune_src 0 pwl(0 {searching ? 0.6 : vdd} 20n {searching ? 0.6 : vdd} 20.1n 0.6)
IKICK tankp tankn pwl(0 0 0.1n 0 0.2n 4m 0.4n 4m 0.5n 0)

.option method=trap reltol=1e-3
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
alterparam searching = 0
reset

* supply margin with the core off: how far VDD can fall before the replica's source drops 2%
* below the line through its value and slope 0.2 V above the corner's supply
op
let v0 = v(vdd)
let s0 = v(xdut.xtank.xvar.source)
let lowest = v0 - 0.4
let highest = v0 + 0.3
set v0 = "$&v0"
set s0 = "$&s0"
alter VEN dc = 0
dc VDD $&lowest $&highest 0.005
let vs = v(vdd)
let s = v(xdut.xtank.xvar.source)
let v_ref = $v0 + 0.2
meas dc s_ref find s at=$&v_ref
let v_ref2 = v_ref + 0.02
meas dc s_ref2 find s at=$&v_ref2
let slope = (s_ref2 - s_ref) / 0.02
let gap = s_ref + slope * (vs - v_ref) - s - 0.02 * $s0
let knee = $v0 - 0.4
let i = 0
let n = length(vs)
while i < n
  if vs[i] < $v0
    if gap[i] > 0
      let knee = vs[i]
    end
  end
  let i = i + 1
end
let margin_mv = 1000 * ($v0 - knee)
let middle_v = $s0
echo middle_v = $&middle_v
echo margin_mv = $&margin_mv
destroy all

* Gate offset at the first window, 230 ns after hold (150 ns to ready, 80 ns to the window),
* against VB before hold. The VTUNE step pushes charge into VB through the reset switches, so
* VB at the window is no reference.
reset
save v(tankp) v(tankn) v(xdut.xtank.xvar.gatep) v(xdut.xtank.ivb) v(vtune)
tran 12p 262n 0 12p
let vd = v(tankp) - v(tankn)
let gate = v(xdut.xtank.xvar.gatep)
let bias = v(xdut.xtank.ivb)
meas tran bias_before find bias at=19n
meas tran t_first when vd=0 rise=1 td=250n
meas tran t_last when vd=0 rise=21 td=250n
meas tran gate_window avg gate from=$&t_first to=$&t_last
let window_offset_mv = 1000 * abs(gate_window - bias_before)
echo window_offset_mv = $&window_offset_mv

* VTUNE through the loop filter, 50 ns after hold and over the first window
meas tran vtune_early find v(vtune) at=70n
meas tran vtune_window avg v(vtune) from=$&t_first to=$&t_last
let vtune_early_mv = 1000 * abs(vtune_early - 0.6)
let vtune_window_mv = 1000 * abs(vtune_window - 0.6)
echo vtune_early_mv = $&vtune_early_mv
echo vtune_window_mv = $&vtune_window_mv
.endc
.end
