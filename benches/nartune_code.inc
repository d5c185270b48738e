* Band code and enable from the bench parameters, 100 ohm sources with 100 ps edges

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
VTUNE vtune_src 0 {vtune}
RTUNE vtune_src vtune 100
CTUNE vtune 0 20p
