* Supply, reference current, clock loads and the PLL's loop filter on VTUNE

VDD vdd 0 {vdd}
IREF vdd iref 100u
RIREF vdd iref 1meg

* PLL clock inputs
XLP clkp_load clkp vdd 0 sg13g2_inv_1
XLN clkn_load clkn vdd 0 sg13g2_inv_1
CLP clkp_load 0 5f
CLN clkn_load 0 5f

* Loop filter, driven from vtune_src through the charge pump's 100 ohm. The IP's own 23 pF
* on VTUNE (20 pF behind 50 ohm and about 3 pF of varactor channel) is part of C2, so the
* filter adds only 2 pF of routing there, and C1 is ten times the whole C2. R1 puts the zero
* near 0.29 MHz and the pole near 3.2 MHz, about 56 degrees of lead at a 1 MHz crossing.
RCP vtune_src vtune 100
C2 vtune 0 2p
R1 vtune lf1 2.2k
C1 lf1 0 250p

* The PLL forces VTUNE during hold by precharging C1 as well, so a VTUNE step there settles
* within tens of ns instead of the 0.5 us of C1 behind R1.
RPRE vtune_src lf1 100
