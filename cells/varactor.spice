* Inversion-mode NMOS varactor pair, AC-coupled, with threshold-tracking gate bias

.subckt varactor TANKP TANKN VTUNE IVB EN VDD VSS

* coupling capacitors
XC1 TANKP GATEP cap_cmim w=90.9u l=90.9u               ; 12.4 pF, 6.4 times the largest varactor capacitance
XC2 TANKN GATEN cap_cmim w=90.9u l=90.9u

* varactors, sources and drains on VTUNE
XM1 VTUNE GATEP VTUNE VSS sg13_lv_nmos w=310u l=0.5u ng=155   ; 1.9 pF in inversion, about 0.4 pF depleted
XM2 VTUNE GATEN VTUNE VSS sg13_lv_nmos w=310u l=0.5u ng=155

* gate bias
XR1 IVB GATEP VSS rhigh w=0.5u l=184u               ; 500 kohm keeps bias noise below -125 dBc/Hz at 1 MHz
XR2 IVB GATEN VSS rhigh w=0.5u l=184u

* gate precharge while disabled
* The 500 kohm bias takes microseconds to charge the gates at power-up, so we short it while EN is low.
XM3 GATEP EN IVB VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM4 GATEN EN IVB VDD sg13_lv_pmos w=1u l=0.13u ng=1

* threshold replica, VB one threshold above 0.6 V
XM5 IVB IVB SOURCE VSS sg13_lv_nmos w=20u l=0.5u ng=10     ; same L as the varactors, near threshold at 100 uA
XR3 SOURCE VSS VSS rppd w=1u l=27.4u                 ; 7 kohm, sets the middle of the C-V curve near VTUNE 0.6 V
XC3 IVB VSS cap_cmim w=20u l=20u                   ; 600 fF decoupling on VB

* wiring and bottom-plate estimate, removed once drawn
CP1 GATEP VSS 20f
CP2 GATEN VSS 20f
CW1 SOURCE VSS 5f
.ends
