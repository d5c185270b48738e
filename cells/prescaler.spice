* TSPC divide-by-8 prescaler, three toggle stages and an output inverter

* one toggle stage, positive edge, output fed back as D
.subckt prescaler_stage CLK OUT VDD VSS

* clock-low latch
XM1 N1 OUT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2      ; series PMOS pair, sets the X rise at ss_hot
XM2 X CLK N1 VDD sg13_lv_pmos w=2u l=0.13u ng=2
XM3 X OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; X only needs to fall within half a cycle

* precharged stage
XM4 Y CLK VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2     ; precharge within the clock-low half
XM5 Y X N2 VSS sg13_lv_nmos w=2u l=0.13u ng=2          ; stacks of two, evaluate within 150 ps at ss_hot
XM6 N2 CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* output stage
XM7 OUT Y VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2       ; drives the next stage clock and 5 fF of wire
XM8 OUT CLK N3 VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM9 N3 Y VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* Wiring estimate, removed once drawn. The stack nodes N1 to N3 are shared diffusion and get none.
C1 X VSS 5f
C2 Y VSS 5f
C3 OUT VSS 5f
.ends

.subckt prescaler CLK DIV8 VDD VSS
X1 CLK DIV2 VDD VSS prescaler_stage
X2 DIV2 DIV4 VDD VSS prescaler_stage
X3 DIV4 DIV8B VDD VSS prescaler_stage

* output inverter
XM1 DIV8 DIV8B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   ; 400 MHz into about 10 fF
XM2 DIV8 DIV8B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* wiring estimate, removed once drawn
C1 DIV2 VSS 5f
C2 DIV4 VSS 5f
C3 DIV8B VSS 5f
.ends
