* Nartune top level: tank, core, bank, varactor, detector, clock path, code drivers and wire loads

.subckt vco_tank TANKP TANKN VDD VSS IREF ENP ENN TAIL0 TAIL1 TAIL2 TAIL3 TAIL4
+ RESETB VTUNE B0 B1 B2 B3 CLKREF AMP_HIGH CLKP CLKN

* resonator
XL TANKP TANKN VDD VSS coil
XCORE TANKP TANKN IREF IVB ENP ENN TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 VDD VSS core
XBANK TANKP TANKN B0 B1 B2 B3 VDD VSS bank
XVAR TANKP TANKN VTUNE IVB RESETB VDD VSS varactor

* swing detector and comparator
XDET TANKP TANKN IREF CLKREF AMP_HIGH VDD VSS amp_detect

* clock buffer
XBUF TANKP TANKN CLKP CLKN VDD VSS buffer

* wire loads between blocks
CTP TANKP VSS 40f
CTN TANKN VSS 40f
CBP0 TANKP VSS 10f
CBN0 TANKN VSS 10f
CBP1 TANKP VSS 10f
CBN1 TANKN VSS 10f
CBP2 TANKP VSS 10f
CBN2 TANKN VSS 10f
CBP3 TANKP VSS 10f
CBN3 TANKN VSS 10f
CVP TANKP VSS 10f
CVN TANKN VSS 10f
CDP TANKP VSS 10f
CDN TANKN VSS 10f
CW1 IVB VSS 5f
CW2 ENP VSS 5f
CW12 ENN VSS 5f
CW13 TAIL0 VSS 5f
CW14 TAIL1 VSS 5f
CW15 TAIL2 VSS 5f
CW16 TAIL3 VSS 5f
CW17 TAIL4 VSS 5f
CW23 CLKREF VSS 5f
CW24 AMP_HIGH VSS 5f
CW3 IREF VSS 5f
CW4 VTUNE VSS 5f
CW5 B0 VSS 5f
CW6 B1 VSS 5f
CW7 B2 VSS 5f
CW8 B3 VSS 5f
CW9 CLKP VSS 5f
CW10 CLKN VSS 5f
CW11 RESETB VSS 5f
.ends

* everything ahead of the prescaler
.subckt vco_front VDD VSS IREF EN HOLD VTUNE BAND0 BAND1 BAND2 BAND3 TAIL0 TAIL1 TAIL2 TAIL3 TAIL4
+ CLKREF AMP_HIGH CLKP CLKN TANKP TANKN

* band-code drivers
XD0 B0 BAND0 VDD VSS sg13g2_buf_1
XD1 B1 BAND1 VDD VSS sg13g2_buf_1
XD2 B2 BAND2 VDD VSS sg13g2_buf_2
XD3 B3 BAND3 VDD VSS sg13g2_buf_4

* EN steers the selected tail between the pair and the core's dump node. The tail code
* goes straight to the segment switches, because the logic's outputs drive them without help.
XEP ENP EN VDD VSS sg13g2_buf_1
XEN ENN EN VDD VSS sg13g2_inv_1

* varactor gate reset while disabled or searching
XRST RESETB HOLD EN VDD VSS sg13g2_nor2b_1

XTANK TANKP TANKN VDD VSS IREF ENP ENN TAIL0 TAIL1 TAIL2 TAIL3 TAIL4
+ RESETB VTUNE B0 B1 B2 B3 CLKREF AMP_HIGH CLKP CLKN vco_tank
CW1 HOLD VSS 5f
CW2 EN VSS 5f
.ends

.subckt nartune_vco VDD VSS IREF EN HOLD VTUNE BAND0 BAND1 BAND2 BAND3 TAIL0 TAIL1 TAIL2 TAIL3 TAIL4
+ CLKREF AMP_HIGH CLKP CLKN DIV8 TANKP TANKN
XFRONT VDD VSS IREF EN HOLD VTUNE BAND0 BAND1 BAND2 BAND3 TAIL0 TAIL1 TAIL2 TAIL3 TAIL4
+ CLKREF AMP_HIGH CLKP CLKN TANKP TANKN vco_front

* prescaler, CLKN loaded by a copy of its first stage
XDIV CLKP DIV8 VDD VSS prescaler
XDUMMY CLKN VDD VSS prescaler_dummy
CW1 DIV8 VSS 5f
.ends
