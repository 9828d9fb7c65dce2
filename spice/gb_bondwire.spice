* Q 30 at 8.5 GHz, series loss fixed at its 8.5 GHz value
.subckt gb_bondwire a b l=1n
L1 a n1 {l}
R1 n1 b {5.3407e10*l/30}
.ends gb_bondwire
