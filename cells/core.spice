* Cross-coupled NMOS core, segmented tail steered by EN, varactor bias copy

.subckt core TANKP TANKN IREF IVB ENP ENN T0 T1 T2 T3 T4 VDD VSS

* cross-coupled pair
XM1 TANKP TANKN TAIL VSS sg13_lv_nmos w=160u l=0.13u ng=80  ; widest the swarm allowed, gm/2 is 1.6 times the tank loss at ss_hot, code 15
XM2 TANKN TANKP TAIL VSS sg13_lv_nmos w=160u l=0.13u ng=80

* reference diode, 100 uA
XM4 IREF IREF VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8         ; same L as the tail, so the ratio holds within 4% over the corners

* mirror-gate filter
XR1 IREF MG VSS rhigh w=0.5u l=31u                            ; 100 kohm
XC1 VSS MG VSS VSS sg13_lv_nmos w=960u l=10u ng=48           ; 113 pF, corner near 14 kHz; C sets the resistor's noise at 1 MHz

* tail mirror: a minimum part and five binary segments
XMM DM MG VSS VSS sg13_lv_nmos w=440u l=0.5u ng=220          ; 27.5 times XM4, 2.75 mA, so that a step is under 5% of the least current searched (3.5 mA at ff_cold)
XMS0 D0 MG VSS VSS sg13_lv_nmos w=26u l=0.5u ng=13            ; one step, 0.16 mA
XMS1 D1 MG VSS VSS sg13_lv_nmos w=52u l=0.5u ng=26
XMS2 D2 MG VSS VSS sg13_lv_nmos w=104u l=0.5u ng=52
XMS3 D3 MG VSS VSS sg13_lv_nmos w=208u l=0.5u ng=104
XMS4 D4 MG VSS VSS sg13_lv_nmos w=416u l=0.5u ng=208

* Segment switches onto SUM, 63 to 74 um a mA so that the mirror drains sit within a few mV.
* The minimum part's switch is always on and only matches the segments' drop.
XSM DM VDD SUM VSS sg13_lv_nmos w=172u l=0.13u ng=86           ; about 45 mV at 2.75 mA
XS0 D0 T0 SUM VSS sg13_lv_nmos w=12u l=0.13u ng=6
XS1 D1 T1 SUM VSS sg13_lv_nmos w=24u l=0.13u ng=12
XS2 D2 T2 SUM VSS sg13_lv_nmos w=48u l=0.13u ng=24
XS3 D3 T3 SUM VSS sg13_lv_nmos w=96u l=0.13u ng=48
XS4 D4 T4 SUM VSS sg13_lv_nmos w=192u l=0.13u ng=96

* EN steers the whole selected tail between the pair and DUMP, so SUM and every selected
* drain stay put when the core is enabled. A segment whose bit is low is open and draws
* nothing, and its turn-on is the kick that the filter capacitor holds down.
XSE SUM ENP TAIL VSS sg13_lv_nmos w=480u l=0.13u ng=240       ; about 50 mV at 8.5 mA
XSD SUM ENN DUMP VSS sg13_lv_nmos w=480u l=0.13u ng=240

* dump load, as wide as the pair and with its gate at the tank's common mode
XMD VDD VDD DUMP VSS sg13_lv_nmos w=320u l=0.13u ng=160        ; DUMP within about 0.13 V of TAIL at codes 0 to 30 with the tank running

* varactor bias copy, 25 uA sourced into IVB
XM6 PDIODE IREF S1 VSS sg13_lv_nmos w=11.82u l=0.5u ng=6         ; three in series act as 11.8u by 1.5u, 17.7 um2, with the short-L threshold of XM4
XM6B S1 IREF S2 VSS sg13_lv_nmos w=11.82u l=0.5u ng=6
XM6C S2 IREF VSS VSS sg13_lv_nmos w=11.82u l=0.5u ng=6
XM7 PDIODE PDIODE VDD VDD sg13_lv_pmos w=32u l=1u ng=16
XM8 IVB PDIODE VDD VDD sg13_lv_pmos w=32u l=1u ng=16          ; weak inversion, 130 mV of margin with VB at 0.9 V and VDD at 1.08 V

.ends
