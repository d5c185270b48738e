* Band code and VTUNE from the bench parameters, hold low, 100 ohm sources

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

.include benches/nartune_tail.inc
