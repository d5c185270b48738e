* Tank swing detector with a latched comparator, AMP_HIGH when the swing is above the threshold

.subckt amp_detect TANKP TANKN IREF CLK AMP_HIGH VDD VSS

* peak followers onto the hold capacitor
XF1 VDD TANKP HOLD VSS sg13_lv_nmos w=20u l=0.36u ng=4   ; 7.2 um2, about 1.5 mV of threshold sigma; 28 fF on the tank node
XF2 VDD TANKN HOLD VSS sg13_lv_nmos w=20u l=0.36u ng=4
XCH HOLD VSS cap_cmim w=28u l=28u                      ; 1.2 pF, the bleed droops 40 mV/ns, so a falling swing is followed within a few ns

* threshold, the bleed current through rppd
XRT HOLD SHIFT VSS rppd w=2u l=53u                     ; 6.9 kohm, 0.35 V at 50 uA, trip near 0.83 V at tt
XMB SHIFT IREF MB1 VSS sg13_lv_nmos w=18u l=0.5u ng=9    ; two in series act as 18u by 1u, 56 uA, 18 um2 for matching at the diode's L
XMBB MB1 IREF VSS VSS sg13_lv_nmos w=18u l=0.5u ng=9

* Replica at the tank's common mode. The coil's centre tap drops up to 11 mV below VDD
* at ss_hot, so the replica's gate takes the tank's own mean rather than VDD. The replica
* runs at a higher current density than the followers' mean. The followers conduct only
* near the peaks, and their extra gate drive there grows with temperature; the replica's
* extra drive grows the same way, which cut the trip's rise at ss_hot from 6% to about 2%.
XRA TANKP CM VSS rhigh w=0.5u l=7.4u                   ; 20 kohm, about 0.5% of the tank's loss
XRB TANKN CM VSS rhigh w=0.5u l=7.4u
XCM CM VSS cap_cmim w=26u l=26u                        ; 1 pF, 10 ns with XRA and XRB
XFR VDD CM REP VSS sg13_lv_nmos w=20u l=0.36u ng=4     ; same as XF1 and XF2
XMR REP IREF MR1 VSS sg13_lv_nmos w=48u l=0.5u ng=24    ; two in series, 150 uA, three times the followers' mean density
XMRB MR1 IREF VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24

* The comparator's inputs kick back charge at each decision. Both get the same
* resistor and capacitor, so the kick is common mode and the ripple is filtered.
XCS SHIFT VSS cap_cmim w=12u l=12u                     ; 216 fF, 1.5 ns with XRT
XRR REP REPF VSS rppd w=2u l=53u
XCR REPF VSS cap_cmim w=12u l=12u

* clocked comparator, SHIFT against REPF, decides on CLK rising
XMT X CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XI1 D1 SHIFT X VSS sg13_lv_nmos w=16u l=1u ng=8        ; 16 um2 for offset, the trip moves 2.9 mV for each mV here
XI2 D2 REPF X VSS sg13_lv_nmos w=16u l=1u ng=8
XN1 OUTN OUTP D1 VSS sg13_lv_nmos w=4u l=0.26u ng=2
XN2 OUTP OUTN D2 VSS sg13_lv_nmos w=4u l=0.26u ng=2
XP1 OUTN OUTP VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2
XP2 OUTP OUTN VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2
XR1 OUTN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR2 OUTP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR3 D1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR4 D2 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR5 X CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        ; holds the tail node while CLK is low, where it would float

* set-reset latch holds the decision while the comparator resets
XS1 Q OUTN QB VDD VSS sg13g2_nand2_1
XS2 QB OUTP Q VDD VSS sg13g2_nand2_1
XO AMP_HIGH Q VDD VSS sg13g2_buf_1

* wiring estimate, removed once drawn
C1 HOLD VSS 10f
C9 CM VSS 3f
C2 SHIFT VSS 3f
C3 REP VSS 3f
C8 REPF VSS 3f
C4 OUTN VSS 2f
C5 OUTP VSS 2f
C6 Q VSS 2f
C7 QB VSS 2f
.ends
