* Cross-coupled NMOS core with enabled tail mirror and varactor bias copy

.subckt core TANKP TANKN EN IREF IVB VDD VSS

* cross-coupled pair
XM1 TANKP TANKN TAIL VSS sg13_lv_nmos w=160u l=0.13u ng=80  ; widest the swarm allowed, gm/2 is 1.6 times the tank loss at ss_hot, code 15
XM2 TANKN TANKP TAIL VSS sg13_lv_nmos w=160u l=0.13u ng=80

* enable switch
XM3 TAIL EN MIRROR VSS sg13_lv_nmos w=160u l=0.13u ng=80    ; about 20 ohm on, 0.1 V of the tail headroom

* tail mirror, 100 uA in, 5 mA out
XM4 IREF IREF VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4          ; long L for output resistance and matching
XM5 MIRROR IREF VSS VSS sg13_lv_nmos w=456u l=0.5u ng=228    ; 57 times XM4 for 5.7 mA, gate stays biased while EN is low

* varactor bias copy, 25 uA sourced into IVB
XM6 PDIODE IREF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1         ; a quarter of XM4
XM7 PDIODE PDIODE VDD VDD sg13_lv_pmos w=32u l=1u ng=16
XM8 IVB PDIODE VDD VDD sg13_lv_pmos w=32u l=1u ng=16          ; weak inversion, 130 mV of margin with VB at 0.9 V and VDD at 1.08 V

.ends
