v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=g}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=ch}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l6 lab=a}
C {lab_pin.sym} 200 30 0 1 {name=l7 lab=x}
T {DC block, 10 pF, 1.9 ohm at 8.5 GHz} 160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l8 lab=b}
C {lab_pin.sym} 400 30 0 1 {name=l9 lab=y}
T {DC block, 10 pF} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M1 l=0.45u w=3500u ng=350 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=x}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=y}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=gate}
C {lab_pin.sym} 620 0 0 1 {name=l13 lab=vss}
T {about 1 ohm at Vgs 1.5 V, 10 um fingers} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=2e-6 l=4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 800 -30 0 1 {name=l14 lab=g}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=gate}
T {gate feed, 550 ohm} 760 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2 w=2e-6 l=4.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1000 -30 0 1 {name=l16 lab=ch}
C {lab_pin.sym} 1000 30 0 1 {name=l17 lab=x}
T {channel bias, 600 ohm. Across the open inner turn in S the pair costs about 2 points of network efficiency, 300 ohm cost 4.} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=2e-6 l=4.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1200 -30 0 1 {name=l18 lab=ch}
C {lab_pin.sym} 1200 30 0 1 {name=l19 lab=y}
T {channel bias, 600 ohm, 6 ns with the DC block} 1160 60 0 0 0.2 0.2 {}
