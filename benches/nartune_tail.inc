* Tail code from the bench parameter tail, and the 50 MHz reference at the detector

* the logic's reset code unless the bench searches
.param tail = 11
.param tbit0 = {tail - 2*floor(tail/2)}
.param tbit1 = {floor(tail/2) - 2*floor(tail/4)}
.param tbit2 = {floor(tail/4) - 2*floor(tail/8)}
.param tbit3 = {floor(tail/8) - 2*floor(tail/16)}
.param tbit4 = {floor(tail/16)}
VTAIL0 tail0_src 0 {tbit0*vddd}
VTAIL1 tail1_src 0 {tbit1*vddd}
VTAIL2 tail2_src 0 {tbit2*vddd}
VTAIL3 tail3_src 0 {tbit3*vddd}
VTAIL4 tail4_src 0 {tbit4*vddd}
RTAIL0 tail0_src tail0 100
RTAIL1 tail1_src tail1 100
RTAIL2 tail2_src tail2 100
RTAIL3 tail3_src tail3 100
RTAIL4 tail4_src tail4 100

* 50 MHz reference at the detector's comparator, first rising edge at 15 ns; a bench that
* has no use for the comparator may hold it low with clocked = 0
.param clocked = 1
VCLKREF clkref_src 0 pulse(0 {clocked * vddd} 15n 100p 100p 9.9n 20n)
RCLKREF clkref_src clkref 100
