* Q 10.0 at 3.0 GHz and 8.5 GHz, 11.4 at its 5.0 GHz peak, for each winding
* Every winding has a series loss of 1.393 ohm/nH and a parallel loss of 722.6 ohm/nH,
* which together hold Q flat across both bands.
* The inner turn is coupled at ki to the outer primary and to the secondary. With S1 closed
* it is a shorted turn, so ki must stay at 0.3 or below to keep the X-state loss down.
.subckt gb_xfmr_out dp dn ct ia ib sp sn lo=1.62n li=1.20n l2=2.30n ko=0.7 ki=0.3 limb=30p
.param loh={lo/2}
.param lih={li/2}
.param kos={ko/sqrt(2)}
.param kis={ki/sqrt(2)}
.param koi={ki/2}

* OUTER PRIMARY HALVES
L1 dp a1 {loh}
R1 a1 ia {1.393e9*lo/2}
R2 dp ia {722.6e9*lo/2}
L2 ib a2 {loh}
R3 a2 dn {1.393e9*lo/2}
R4 ib dn {722.6e9*lo/2}

* INNER TURN HALVES
L3 ia a3 {lih}
R5 a3 ct {1.393e9*li/2}
R6 ia ct {722.6e9*li/2}
L4 ct a4 {lih}
R7 a4 c4 {1.393e9*li/2}
R8 ct c4 {722.6e9*li/2}

* inner connection imbalance, Q 10 at 8.5 GHz
L5 c4 a5 {limb}
R9 a5 ib {5.3407e10*limb/10}

* SECONDARY
L6 sp a6 {l2}
R10 a6 sn {1.393e9*l2}
R11 sp sn {722.6e9*l2}

* halves of one turn face each other across the winding, so their mutual is neglected
K12 L1 L2 0
K34 L3 L4 0
K13 L1 L3 {koi}
K14 L1 L4 {koi}
K23 L2 L3 {koi}
K24 L2 L4 {koi}
K16 L1 L6 {kos}
K26 L2 L6 {kos}
K36 L3 L6 {kis}
K46 L4 L6 {kis}
.ends gb_xfmr_out
