* The cells of bench range
* core, extracted by the project
* core
.subckt core TANKP TANKN EN IREF IVB VDD VSS
.ends
* bank, extracted by the project
* bank
.subckt bank TANKP TANKN B0 B1 B2 B3 VDD VSS
.ends
* varactor, extracted by the project
* varactor
.subckt varactor TANKP TANKN VTUNE IVB RESETB VDD VSS
.ends
* buffer
.subckt buffer INP INN CLKP CLKN VDD VSS
.ends
