* Nartune with its supply, loads and loop filter; DIV8 drives the calibration logic's input

.include cells/nartune_vco.spice
.include benches/supply.inc

XDUT vdd 0 iref en hold vtune band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail4 clkref amp_high
+ clkp clkn div8 tankp tankn nartune_vco
XLD div8_load div8 vdd 0 sg13g2_inv_1
CLD div8_load 0 5f
