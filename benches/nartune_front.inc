* Nartune up to the clock buffer, each clock loaded by the prescaler's first stage

.include cells/nartune_vco.spice
.include benches/supply.inc

XDUT vdd 0 iref en hold vtune band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail4 clkref amp_high
+ clkp clkn tankp tankn vco_front
XFIRSTP clkp vdd 0 prescaler_dummy
XFIRSTN clkn vdd 0 prescaler_dummy
