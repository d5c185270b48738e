* Cross-coupled NMOS core, segmented and steered tail, varactor bias copy

.subckt core TANKP TANKN IREF IVB ENP ENN T0P T0N T1P T1N T2P T2N T3P T3N T4P T4N VDD VSS

* cross-coupled pair
XM1 TANKP TANKN TAIL VSS sg13_lv_nmos w=160u l=0.13u ng=80  ; widest the swarm allowed, gm/2 is 1.6 times the tank loss at ss_hot, code 15
XM2 TANKN TANKP TAIL VSS sg13_lv_nmos w=160u l=0.13u ng=80

* reference diode, 100 uA
XM4 IREF IREF VSS VSS sg13_lv_nmos w=32u l=2u ng=16         ; 64 um2, same L as the bias copy

* mirror-gate filter
XR1 IREF MG VSS rhigh w=0.5u l=68u                            ; 200 kohm
XC1 VSS MG VSS VSS sg13_lv_nmos w=340u l=10u ng=34            ; 40 pF, corner near 20 kHz

* tail mirror: a minimum part and five binary segments
XMM DM MG VSS VSS sg13_lv_nmos w=360u l=0.5u ng=180          ; 2.5 mA
XMS0 D0 MG VSS VSS sg13_lv_nmos w=28u l=0.5u ng=14            ; one step, 0.19 mA
XMS1 D1 MG VSS VSS sg13_lv_nmos w=56u l=0.5u ng=28
XMS2 D2 MG VSS VSS sg13_lv_nmos w=112u l=0.5u ng=56
XMS3 D3 MG VSS VSS sg13_lv_nmos w=224u l=0.5u ng=112
XMS4 D4 MG VSS VSS sg13_lv_nmos w=448u l=0.5u ng=224

* Steering switches. Every mirror drain always has a path, to TAIL or to DUMP, so it never
* swings to VSS and back when a bit or EN changes.
XSM DM ENP TAIL VSS sg13_lv_nmos w=72u l=0.13u ng=36
XDM DM ENN DUMP VSS sg13_lv_nmos w=72u l=0.13u ng=36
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

* dump load, a device like the pair with its gate at the tank's common mode
XMD VDD VDD DUMP VSS sg13_lv_nmos w=160u l=0.13u ng=80

* varactor bias copy, 25 uA sourced into IVB
XM6 PDIODE IREF VSS VSS sg13_lv_nmos w=8u l=2u ng=4          ; a quarter of XM4, 16 um2 for matching
XM7 PDIODE PDIODE VDD VDD sg13_lv_pmos w=32u l=1u ng=16
XM8 IVB PDIODE VDD VDD sg13_lv_pmos w=32u l=1u ng=16          ; weak inversion, 130 mV of margin with VB at 0.9 V and VDD at 1.08 V

.ends
