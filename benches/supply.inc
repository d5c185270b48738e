* Supply, reference current, clock loads and the PLL's loop filter on VTUNE

VDD vdd 0 {vdd}
IREF vdd iref 100u
RIREF vdd iref 1meg

* PLL clock inputs
XLP clkp_load clkp vdd 0 sg13g2_inv_1
XLN clkn_load clkn vdd 0 sg13g2_inv_1
CLP clkp_load 0 5f
CLN clkn_load 0 5f

* loop filter, driven from vtune_src through the charge pump's 100 ohm
RCP vtune_src vtune 100
C2 vtune 0 2p
R1 vtune lf1 10k
C1 lf1 0 20p
