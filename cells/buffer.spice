* Clock buffer, AC-coupled self-biased inverters, one per tank side

* One side, with the gate and the feedback end on separate ports so that the loop
* bench can break the self-bias loop there. The buffer joins them.
.subckt buffer_side TANK GATE FB OUT VDD VSS

* coupling, top plate on the tank
XC1 TANK GATE cap_cmim w=9u l=9u                 ; 120 fF, 3x the gate load, 18 to 31 fF seen by the tank
C1 GATE VSS 5f                                   ; bottom-plate estimate for XC1, removed once drawn

* self-biased inverter
XM1 MID GATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4   ; gain at 3.2 GHz, ss_hot, from 0.35 V pp at the gate
XM2 MID GATE VDD VDD sg13_lv_pmos w=8u l=0.13u ng=8   ; 2x the NMOS, bias near VDD/2
XR1 MID FB VSS rhigh w=0.5u l=20u                     ; about 55 kOhm, loop crossing 70 to 190 MHz

* driver
XM3 OUT MID VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2     ; half the first stage, drives the prescaler clock pins
XM4 OUT MID VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4

* wiring estimate, removed once drawn
C2 MID VSS 5f
C3 OUT VSS 5f
.ends

.subckt buffer INP INN CLKP CLKN VDD VSS
X1 INP GATEP GATEP CLKP VDD VSS buffer_side
X2 INN GATEN GATEN CLKN VDD VSS buffer_side
.ends
