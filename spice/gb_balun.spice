* Q 10.0 at 3.0 GHz and 8.5 GHz, 11.4 at its 5.0 GHz peak, for each winding
* Every winding has a series loss of 1.393 ohm/nH and a parallel loss of 722.6 ohm/nH,
* which together hold Q flat across both bands.
.subckt gb_balun in gnd p n ct lp=2.1n ls=4.8n k=0.7
.param kh=0.5
.param kx={k*sqrt((1+kh)/2)}
.param lh={ls/(2*(1+kh))}

* PRIMARY
L1 in a1 {lp}
R1 a1 gnd {1.393e9*lp}
R2 in gnd {722.6e9*lp}

* SECONDARY HALVES
L2 p b2 {lh}
R3 b2 ct {1.393e9*ls/2}
R4 p ct {722.6e9*ls/2}
L3 ct b3 {lh}
R5 b3 n {1.393e9*ls/2}
R6 ct n {722.6e9*ls/2}

K12 L1 L2 {kx}
K13 L1 L3 {kx}
K23 L2 L3 {kh}
.ends gb_balun
