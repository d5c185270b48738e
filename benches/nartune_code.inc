* Band code, tail code and VTUNE from the bench parameters, hold low, 100 ohm sources

.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8)}
VBAND0 band0_src 0 {bit0*vddd}
VBAND1 band1_src 0 {bit1*vddd}
VBAND2 band2_src 0 {bit2*vddd}
VBAND3 band3_src 0 {bit3*vddd}
RBAND0 band0_src band0 100
RBAND1 band1_src band1 100
RBAND2 band2_src band2 100
RBAND3 band3_src band3 100
VHOLD hold_src 0 0
RHOLD hold_src hold 100
VTUNE vtune_src 0 {vtune}

* tail code, the logic's reset code unless the bench searches
.param tail = 12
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

* 50 MHz reference at the detector's comparator, first rising edge at 15 ns
VCLKREF clkref_src 0 pulse(0 {vddd} 15n 100p 100p 9.9n 20n)
RCLKREF clkref_src clkref 100
