v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 -80 0 -80 {}
N -80 80 0 80 {}
N 0 -80 0 -30 {}
N 0 30 0 80 {}
C {iopin.sym} -80 -80 0 1 {name=p1 lab=node}
C {iopin.sym} -80 80 0 1 {name=p2 lab=pad}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=30.5e-6 l=30.5e-6 m=1 spiceprefix=X}
T {1.40 pF, resonant at 8.5 GHz with its 0.25 nH wires} 90 -10 0 0 0.25 0.25 {}
