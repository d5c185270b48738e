* Clock buffer, AC-coupled NMOS gain stages and a self-biased inverter, one per tank side

* A CMOS inverter biased at VDD/2 has both devices at threshold at ss_cold (0.54 V against
* 0.53 V) and no gain left at 3 GHz, so two resistor-loaded NMOS stages, biased well above
* threshold, amplify the tank swing before the inverters restore it to full swing.

* One side, with the first gate and its feedback end on separate ports so that the loop
* bench can break the self-bias loop there. The buffer joins them.
.subckt buffer_side TANK GATE FB OUT VDD VSS

* coupling, top plate on the tank
XC1 TANK GATE cap_cmim w=9u l=9u                 ; 120 fF, about 90% of the tank swing reaches the gate
C1 GATE VSS 5f                                   ; bottom-plate estimate for XC1, removed once drawn

* first gain stage, self-biased
XM1 MID GATE VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2   ; 175 uA at tt and 115 uA at ss_cold, VGS 0.17 V above threshold there
XRL1 VDD MID VSS rppd w=1u l=12u                      ; 3.2 kOhm, gain 3.6 at ss_cold and still 1.9 at 3 GHz
XR1 MID FB VSS rhigh w=0.5u l=20u                     ; about 55 kOhm, loop crossing far below the clock

* second gain stage, DC-coupled
XM2 MID2 MID VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2   ; copy of XM1, so MID2 sits at the DC level of MID
XRL2 VDD MID2 VSS rppd w=1u l=12u

* restoring inverter, self-biased at its trip point
XC2 MID2 RESTORE cap_cmim w=7u l=7u                   ; 75 fF, about 85% of the MID2 swing reaches the inverter
C2 RESTORE VSS 4f                                     ; bottom-plate estimate for XC2, removed once drawn
XM3 INV RESTORE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2   ; small, so that MID2 keeps its swing
XM4 INV RESTORE VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4   ; 2x the NMOS, trip point near VDD/2
XR2 INV RESTORE VSS rhigh w=0.5u l=20u                   ; about 55 kOhm, so the clock idles at the trip point, where the prescaler's operating point converges

* driver
XM5 OUT INV VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4     ; drives the prescaler clock pins and 5 fF of wire at 3 GHz, ss_cold
XM6 OUT INV VDD VDD sg13_lv_pmos w=8u l=0.13u ng=8

* wiring estimate, removed once drawn
C3 MID VSS 5f
C4 MID2 VSS 5f
C5 INV VSS 5f
C6 OUT VSS 5f
.ends

.subckt buffer INP INN CLKP CLKN VDD VSS
X1 INP GATEP GATEP CLKP VDD VSS buffer_side
X2 INN GATEN GATEN CLKN VDD VSS buffer_side
.ends
