Parallel RLC tank, passive and with a linear negative conductance

* passive tank, 2 nH, 2.2 pF, 240 ohm
IA 0 ap dc 0 ac 1
LA ap an 2n
CA ap an 2.2p
RA ap an 240
RGA an 0 1e12

* same tank with -5 mS across it from a VCCS, net -0.833 mS
IB 0 bp dc 0 ac 1
LB bp bn 2n
CB bp bn 2.2p
RB bp bn 240
GB bp bn bp bn -5m
RGB bn 0 1e12

.control
ac lin 201 1.5g 3.5g
let zpassive = v(ap) - v(an)
let zactive = v(bp) - v(bn)
wrdata tank_passive.txt zpassive
wrdata tank_active.txt zactive
echo tank_done = 1
.endc
.end
