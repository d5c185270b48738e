* Four-bit binary cap_cmim bank, 15 equal units with their own plate dividers

.subckt bank TANKP TANKN B0 B1 B2 B3 VDD VSS

* plate-bias drivers, one a bit: VDD while the bit is off, VSS while it is on
XI0 BIAS0 B0 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XJ0 BIAS0 B0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XI1 BIAS1 B1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XJ1 BIAS1 B1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XI2 BIAS2 B2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XJ2 BIAS2 B2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XI3 BIAS3 B3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XJ3 BIAS3 B3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* fixed tank capacitance
XCF TANKP TANKN cap_cmim w=22.5u l=22.5u  ; 0.76 pF, code 0 at 0.9 V clears 2.6 GHz with slow passives

* bit 0, 1 unit
XU1 TANKP TANKN B0 BIAS0 VSS bank_unit

* bit 1, 2 units
XU2 TANKP TANKN B1 BIAS1 VSS bank_unit
XU3 TANKP TANKN B1 BIAS1 VSS bank_unit

* bit 2, 4 units
XU4 TANKP TANKN B2 BIAS2 VSS bank_unit
XU5 TANKP TANKN B2 BIAS2 VSS bank_unit
XU6 TANKP TANKN B2 BIAS2 VSS bank_unit
XU7 TANKP TANKN B2 BIAS2 VSS bank_unit

* bit 3, 8 units
XU8 TANKP TANKN B3 BIAS3 VSS bank_unit
XU9 TANKP TANKN B3 BIAS3 VSS bank_unit
XU10 TANKP TANKN B3 BIAS3 VSS bank_unit
XU11 TANKP TANKN B3 BIAS3 VSS bank_unit
XU12 TANKP TANKN B3 BIAS3 VSS bank_unit
XU13 TANKP TANKN B3 BIAS3 VSS bank_unit
XU14 TANKP TANKN B3 BIAS3 VSS bank_unit
XU15 TANKP TANKN B3 BIAS3 VSS bank_unit

.ends

* unit cell, about 84 fF across the tank when on

.subckt bank_unit TANKP TANKN SW BIAS VSS

* unit capacitors
XC1 TANKP PLATEP cap_cmim w=10.5u l=10.5u        ; 167 fF, keeps the drawn step above 53 fF at ff_cold
XC2 TANKN PLATEN cap_cmim w=10.5u l=10.5u

* differential switch
XM1 PLATEP SW PLATEN VSS sg13_lv_nmos w=46u l=0.13u ng=23   ; about 22 ohm on, branch Q near 36

* plate pull-downs, fast settling when the unit turns on
XM2 PLATEP SW VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM3 PLATEN SW VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Plate dividers: an off plate sits at 0.6 VDD behind 20 kohm, about 5 ns at tt with its
* 0.25 pF. Above VDD/2 it keeps clear of VSS at the largest swing of the slow cold corner.
XR1 PLATEP BIAS VSS rhigh w=0.5u l=11.2u           ; 33 kohm
XR2 PLATEP VSS VSS rhigh w=0.5u l=16.8u            ; 50 kohm
XR3 PLATEN BIAS VSS rhigh w=0.5u l=11.2u
XR4 PLATEN VSS VSS rhigh w=0.5u l=16.8u

.ends
