* Centre-tapped 2 nH coil, lumped model, Q 10 at 2.4 GHz and 27 C

.subckt coil TANKP TANKN CT VSS

* coupled halves, 2 * 0.625n * (1 + 0.6) = 2.0 nH end to end
L1 TANKP A 0.625n
L2 B TANKN 0.625n
K12 L1 L2 0.6

* series loss, aluminium top metal, set for Q = 10.0 differentially
R1 A CT 1.455 tc1=3.9e-3
R2 CT B 1.455 tc1=3.9e-3

* oxide and substrate at each end
COXP TANKP SUBP 45f
RSUBP SUBP VSS 400
CSUBP SUBP VSS 15f
COXN TANKN SUBN 45f
RSUBN SUBN VSS 400
CSUBN SUBN VSS 15f
COXC CT SUBC 20f
RSUBC SUBC VSS 400
.ends
