* Cross-coupled NMOS core, segmented and steered tail, varactor bias copy

.subckt core TANKP TANKN IREF IVB ENP ENN T0P T0N T1P T1N T2P T2N T3P T3N T4P T4N VDD VSS

* cross-coupled pair
XM1 TANKP TANKN TAIL VSS sg13_lv_nmos w=160u l=0.13u ng=80  ; widest the swarm allowed, gm/2 is 1.6 times the tank loss at ss_hot, code 15
XM2 TANKN TANKP TAIL VSS sg13_lv_nmos w=160u l=0.13u ng=80

* reference diode, 100 uA
XM4 IREF IREF VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8         ; same L as the tail, so the ratio holds within 4% over the corners

* mirror-gate filter
XR1 IREF MG VSS rhigh w=0.5u l=31u                            ; 100 kohm
XC1 VSS MG VSS VSS sg13_lv_nmos w=960u l=10u ng=48           ; 113 pF, corner near 14 kHz; C sets the resistor's noise at 1 MHz

* tail mirror: a minimum part and five binary segments
XMM DM MG VSS VSS sg13_lv_nmos w=400u l=0.5u ng=200          ; 25 times XM4, 2.5 mA
XMS0 D0 MG VSS VSS sg13_lv_nmos w=28u l=0.5u ng=14            ; one step, 0.175 mA
XMS1 D1 MG VSS VSS sg13_lv_nmos w=56u l=0.5u ng=28
XMS2 D2 MG VSS VSS sg13_lv_nmos w=112u l=0.5u ng=56
XMS3 D3 MG VSS VSS sg13_lv_nmos w=224u l=0.5u ng=112
XMS4 D4 MG VSS VSS sg13_lv_nmos w=448u l=0.5u ng=224

* Steering switches, scaled with their segments so that every mirror drain sits at the same
* voltage. A drain always has a path, to TAIL or to DUMP, so it never falls to VSS and back.
XSM DM ENP TAIL VSS sg13_lv_nmos w=86u l=0.13u ng=43
XDM DM ENN DUMP VSS sg13_lv_nmos w=86u l=0.13u ng=43
XS0 D0 T0P TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=3
XD0 D0 T0N DUMP VSS sg13_lv_nmos w=6u l=0.13u ng=3
XS1 D1 T1P TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=6
XD1 D1 T1N DUMP VSS sg13_lv_nmos w=12u l=0.13u ng=6
XS2 D2 T2P TAIL VSS sg13_lv_nmos w=24u l=0.13u ng=12
XD2 D2 T2N DUMP VSS sg13_lv_nmos w=24u l=0.13u ng=12
XS3 D3 T3P TAIL VSS sg13_lv_nmos w=48u l=0.13u ng=24
XD3 D3 T3N DUMP VSS sg13_lv_nmos w=48u l=0.13u ng=24
XS4 D4 T4P TAIL VSS sg13_lv_nmos w=96u l=0.13u ng=48
XD4 D4 T4N DUMP VSS sg13_lv_nmos w=96u l=0.13u ng=48

* dump load, as wide as the pair and with its gate at the tank's common mode
XMD VDD VDD DUMP VSS sg13_lv_nmos w=320u l=0.13u ng=160        ; DUMP within about 0.13 V of TAIL at codes 0 to 30 with the tank running

* varactor bias copy, 25 uA sourced into IVB
XM6 PDIODE IREF S1 VSS sg13_lv_nmos w=11.82u l=0.5u ng=6         ; three in series act as 11.8u by 1.5u, 17.7 um2, with the short-L threshold of XM4
XM6B S1 IREF S2 VSS sg13_lv_nmos w=11.82u l=0.5u ng=6
XM6C S2 IREF VSS VSS sg13_lv_nmos w=11.82u l=0.5u ng=6
XM7 PDIODE PDIODE VDD VDD sg13_lv_pmos w=32u l=1u ng=16
XM8 IVB PDIODE VDD VDD sg13_lv_pmos w=32u l=1u ng=16          ; weak inversion, 130 mV of margin with VB at 0.9 V and VDD at 1.08 V

.ends
