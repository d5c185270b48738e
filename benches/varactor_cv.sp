Varactor C-V: differential capacitance across the tank at 2.4 GHz, VTUNE swept from 0 to 1.2 V

* supply
VDD vdd 0 {vdd}

* device under test, gate bias from its own replica fed by 25 uA, reset open
XVAR tankp tankn vtune ivb vdd vdd 0 varactor
IVB vdd ivb 25u

* loop-filter output through 100 ohm
VTUNE vtune_src 0 0
RTUNE vtune_src vtune 100

* Differential drive around VDD through 10 ohm each side. The capacitance is read from
* the tank nodes themselves, so the source resistance drops out.
VP drive_p vdd dc 0 ac 0.5
VN drive_n vdd dc 0 ac 0.5 180
RP drive_p tankp 10
RN drive_n tankn 10

.control
op
let vb = v(ivb)
echo vb = $&vb

* Each ac run opens a new plot, so the extremes travel in shell variables.
set c_max = 0
set c_min = 1e9
foreach tune 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter VTUNE dc = $tune
  ac lin 1 2.4e9 2.4e9
  let c_ff = 1e15 * imag(-i(VP) / (v(tankp) - v(tankn))) / (2 * pi * 2.4e9)
  echo vtune $tune c_ff $&c_ff
  let high = $c_max
  let low = $c_min
  if c_ff > high
    set c_max = "$&c_ff"
  end
  if c_ff < low
    set c_min = "$&c_ff"
  end
end

let c_max_ff = $c_max
let c_min_ff = $c_min
let cv_ratio = c_max_ff / c_min_ff
echo c_max_ff = $&c_max_ff
echo c_min_ff = $&c_min_ff
echo cv_ratio = $&cv_ratio
.endc
.end
