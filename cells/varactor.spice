* Inversion-mode NMOS varactor pair, AC-coupled, with threshold-tracking gate bias

.subckt varactor TANKP TANKN VTUNE IVB RESETB VDD VSS

* VTUNE decoupling, pole near 160 MHz
XR4 VTUNE VT VSS rppd w=7u l=1.1u                    ; 50 ohm, a few mV of second-harmonic ripple on VT, none at the pin
XC4 VT VSS cap_cmim w=115u l=115u                    ; 20 pF

* coupling capacitors
XC1 TANKP GATEP cap_cmim w=148.44u l=148.44u         ; 33 pF, a low gate impedance at 1 MHz keeps the bias noise down
XC2 TANKN GATEN cap_cmim w=148.44u l=148.44u

* varactors, sources and drains on VT
XM1 VT GATEP VT VSS sg13_lv_nmos w=310u l=0.5u ng=155   ; 1.9 pF in inversion, about 0.4 pF depleted
XM2 VT GATEN VT VSS sg13_lv_nmos w=310u l=0.5u ng=155

* gate bias
* Only Ra touches a gate, so nothing on the RF node can rectify. X carries a few mV of RF,
* which lets the switch stay a plain MOS switch. The gate's tunnelling current flows through
* Ra and Rb, so their sum sets the gate shift, and the bias noise at the gate falls as that
* sum and the gate's capacitance rise.
XR1 GATEP XP VSS rppd w=0.5u l=3.75u                 ; 2 kohm, settles the gate within the first window after a VTUNE step
XR2 GATEN XN VSS rppd w=0.5u l=3.75u
XC5 XP VSS cap_cmim w=44u l=44u                      ; 3 pF, RF on X below 10 mV at 2 GHz
XC6 XN VSS cap_cmim w=44u l=44u
XR5 XP IVB VSS rhigh w=0.5u l=61u                    ; 180 kohm
XR6 XN IVB VSS rhigh w=0.5u l=61u

* gate reset, closed while EN is low or hold is high
XM3 XP RESETB IVB VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM4 XN RESETB IVB VDD sg13_lv_pmos w=4u l=0.13u ng=2

* threshold replica, its source sets the middle of the C-V curve near VTUNE 0.5 V
XM5 IVB IVB SOURCE VSS sg13_lv_nmos w=40u l=0.5u ng=20   ; same L as the varactors, near threshold at 25 uA
XR3 SOURCE VSS VSS rppd w=1u l=72u                    ; 18.6 kohm
* VB reservoir
* VB is about 18 kohm, so a closing reset shares the gates' charge with this capacitor
* instead of waiting for the replica.
XM6 VSS IVB VSS VSS sg13_lv_nmos w=1000u l=10u ng=100    ; 120 pF, inverted at VB
.ends
