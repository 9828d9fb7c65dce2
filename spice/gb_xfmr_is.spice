* Q 10.0 at 3.0 GHz and 8.5 GHz, 11.4 at its 5.0 GHz peak, for each winding
* Every winding has a series loss of 1.393 ohm/nH and a parallel loss of 722.6 ohm/nH,
* which together hold Q flat across both bands.
.subckt gb_xfmr_is pp pn pct sp sn sct lp=2.45n ls=5.2n k=0.7
.param kh=0.5
.param kx={k*(1+kh)/2}
.param lph={lp/(2*(1+kh))}
.param lsh={ls/(2*(1+kh))}

* PRIMARY HALVES
L1 pp a1 {lph}
R1 a1 pct {1.393e9*lp/2}
R2 pp pct {722.6e9*lp/2}
L2 pct a2 {lph}
R3 a2 pn {1.393e9*lp/2}
R4 pct pn {722.6e9*lp/2}

* SECONDARY HALVES
L3 sp b1 {lsh}
R5 b1 sct {1.393e9*ls/2}
R6 sp sct {722.6e9*ls/2}
L4 sct b2 {lsh}
R7 b2 sn {1.393e9*ls/2}
R8 sct sn {722.6e9*ls/2}

K12 L1 L2 {kh}
K34 L3 L4 {kh}
K13 L1 L3 {kx}
K14 L1 L4 {kx}
K23 L2 L3 {kx}
K24 L2 L4 {kx}
.ends gb_xfmr_is
