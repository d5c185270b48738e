* Nartune top level: tank, core, bank, varactor, detector, clock path, code drivers and wire loads

.subckt vco_tank TANKP TANKN VDD VSS IREF ENP ENN T0P T0N T1P T1N T2P T2N T3P T3N T4P T4N
+ RESETB VTUNE B0 B1 B2 B3 CLKREF AMP_HIGH CLKP CLKN

* resonator
XL TANKP TANKN VDD VSS coil
XCORE TANKP TANKN IREF IVB ENP ENN T0P T0N T1P T1N T2P T2N T3P T3N T4P T4N VDD VSS core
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
CW13 T0P VSS 5f
CW14 T0N VSS 5f
CW15 T1P VSS 5f
CW16 T1N VSS 5f
CW17 T2P VSS 5f
CW18 T2N VSS 5f
CW19 T3P VSS 5f
CW20 T3N VSS 5f
CW21 T4P VSS 5f
CW22 T4N VSS 5f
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

* Tail drivers. EN steers every selected segment between TAIL and DUMP, so enabling the
* core moves no mirror drain. A segment whose bit is low has neither switch closed and draws
* nothing, because dumping it too would cost the whole 8 mA while the core runs.
XEP ENP EN VDD VSS sg13g2_buf_1
XEN ENN EN VDD VSS sg13g2_inv_1
XA0 T0P TAIL0 EN VDD VSS sg13g2_and2_1
XN0 T0N EN TAIL0 VDD VSS sg13g2_nor2b_1
XA1 T1P TAIL1 EN VDD VSS sg13g2_and2_1
XN1 T1N EN TAIL1 VDD VSS sg13g2_nor2b_1
XA2 T2P TAIL2 EN VDD VSS sg13g2_and2_1
XN2 T2N EN TAIL2 VDD VSS sg13g2_nor2b_1
XA3 T3P TAIL3 EN VDD VSS sg13g2_and2_1
XN3 T3N EN TAIL3 VDD VSS sg13g2_nor2b_1
XA4 T4P TAIL4 EN VDD VSS sg13g2_and2_1
XN4 T4N EN TAIL4 VDD VSS sg13g2_nor2b_1

* varactor gate reset while disabled or searching
XRST RESETB HOLD EN VDD VSS sg13g2_nor2b_1

XTANK TANKP TANKN VDD VSS IREF ENP ENN T0P T0N T1P T1N T2P T2N T3P T3N T4P T4N
+ RESETB VTUNE B0 B1 B2 B3 CLKREF AMP_HIGH CLKP CLKN vco_tank
CW1 HOLD VSS 5f
CW2 EN VSS 5f
CW3 TAIL0 VSS 5f
CW4 TAIL1 VSS 5f
CW5 TAIL2 VSS 5f
CW6 TAIL3 VSS 5f
CW7 TAIL4 VSS 5f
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
