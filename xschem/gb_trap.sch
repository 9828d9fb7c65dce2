v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=node}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=pad}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=30.5e-6 l=30.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=node}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=pad}
T {1.40 pF, series resonant at 8.5 GHz with its 0.25 nH bond-wire pair} 160 100 0 0 0.2 0.2 {}
