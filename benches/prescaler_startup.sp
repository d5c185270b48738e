Prescaler start-up from three forced internal states, DIV8 ratio of each copy

.param fin=3.2e9 amp=0.2
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}

* tank-like drive, common mode at VDD, 100 Ohm each side
VP srcp 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 0)
VN srcn 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 180)

* three buffer and prescaler copies, each on its own source resistors
RP1 srcp inp1 100
RN1 srcn inn1 100
XB1 inp1 inn1 clkp1 clkn1 vdd 0 buffer
XP1 clkp1 div1 vdd 0 prescaler
XD1 clkn1 vdd 0 prescaler_dummy
CL1 div1 0 5f
XL1 load1 div1 vdd 0 sg13g2_buf_1

RP2 srcp inp2 100
RN2 srcn inn2 100
XB2 inp2 inn2 clkp2 clkn2 vdd 0 buffer
XP2 clkp2 div2 vdd 0 prescaler
XD2 clkn2 vdd 0 prescaler_dummy
CL2 div2 0 5f
XL2 load2 div2 vdd 0 sg13g2_buf_1

RP3 srcp inp3 100
RN3 srcn inn3 100
XB3 inp3 inn3 clkp3 clkn3 vdd 0 buffer
XP3 clkp3 div3 vdd 0 prescaler
XD3 clkn3 vdd 0 prescaler_dummy
CL3 div3 0 5f
XL3 load3 div3 vdd 0 sg13g2_buf_1

* copy 1 starts with every dynamic node low
.ic v(xp1.x1.x)=0 v(xp1.x1.y)=0 v(xp1.div2)=0
.ic v(xp1.x2.x)=0 v(xp1.x2.y)=0 v(xp1.div4)=0
.ic v(xp1.x3.x)=0 v(xp1.x3.y)=0 v(xp1.div8b)=0

* copy 2 starts with every dynamic node high
.ic v(xp2.x1.x)={vdd} v(xp2.x1.y)={vdd} v(xp2.div2)={vdd}
.ic v(xp2.x2.x)={vdd} v(xp2.x2.y)={vdd} v(xp2.div4)={vdd}
.ic v(xp2.x3.x)={vdd} v(xp2.x3.y)={vdd} v(xp2.div8b)={vdd}

* copy 3 starts from a mixed state with nodes held at mid-rail
.ic v(xp3.x1.x)={vdd} v(xp3.x1.y)=0 v(xp3.div2)={vdd/2}
.ic v(xp3.x2.x)={vdd/2} v(xp3.x2.y)={vdd} v(xp3.div4)=0
.ic v(xp3.x3.x)=0 v(xp3.x3.y)={vdd/2} v(xp3.div8b)={vdd}

.control
set noaskquit

* fastest and slowest clocks
setplot const
let runs_freq = vector(2)
let runs_freq[0] = 3.2e9
let runs_freq[1] = 2.0e9
foreach run 0 1
  let f = runs_freq[$run]
  alterparam fin = $&f
  reset

  * step held to a sixtieth of the input period
  let period = 1 / f
  let tstep = period / 60
  let tstop = 72 * period
  tran $&tstep $&tstop 0 $&tstep
  let vmid = v(vdd)[0] / 2
  let fin_ghz = f / 1e9
  echo fin_ghz = $&fin_ghz

  * ratio of each copy over four DIV8 cycles, and its first edge
  foreach copy 1 2 3
    let t_first = 0
    let t_last = 0
    let t_edge = 0
    meas tran t_edge when v(div$copy)=$&vmid rise=1
    meas tran t_first when v(div$copy)=$&vmid rise=3
    meas tran t_last when v(div$copy)=$&vmid rise=7
    let div_ratio = 0
    if t_last > t_first
      let div_ratio = (t_last - t_first) / 4 / period
    end
    let first_edge_ns = t_edge * 1e9
    echo div_ratio = $&div_ratio
    echo first_edge_ns = $&first_edge_ns
  end
end
.endc
.end
