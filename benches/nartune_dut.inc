* Nartune with its supply, reference current and output loads

.include cells/nartune_vco.spice

* supply and reference
VDD vdd 0 {vdd}
IREF vdd iref 100u
RIREF vdd iref 1meg

* device under test
XDUT vdd 0 iref en vtune band0 band1 band2 band3 clkp clkn div8 tankp tankn nartune_vco

* next stages: PLL clock inputs and the calibration logic's input
XLP clkp_load clkp vdd 0 sg13g2_inv_1
XLN clkn_load clkn vdd 0 sg13g2_inv_1
XLD div8_load div8 vdd 0 sg13g2_inv_1
CLP clkp_load 0 5f
CLN clkn_load 0 5f
CLD div8_load 0 5f
