v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=out}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=g}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=ch}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=16.7e-6 l=16.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=vss}
T {fixed part of C2, 0.43 pF, tunes the secondary at 8.5 GHz with the pad and the off stack} 160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=22.8e-6 l=22.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=out}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=x}
T {switched part, 0.80 pF, so that the drawn stack's off capacitance leaves a step above 0.3 pF at the output pin at every corner} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M1 l=0.45u w=1600u ng=160 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=mid}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=gate1}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {stacked pair, 1600 um each for a branch Q of 22 at 3 GHz. The off stack loses about 2 mS at 8.5 GHz in its junctions, so it is no wider.} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M2 l=0.45u w=1600u ng=160 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=mid}
C {lab_pin.sym} 820 30 0 1 {name=l14 lab=y}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=gate2}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C3 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l17 lab=y}
C {lab_pin.sym} 1000 30 0 1 {name=l18 lab=vss}
T {DC block, 9.6 pF, lets the stack float} 960 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=0.5e-6 l=11e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1200 -30 0 1 {name=l19 lab=g}
C {lab_pin.sym} 1200 30 0 1 {name=l20 lab=gate1}
T {gate feed, 5.8 kohm, 10 ns with the gate} 1160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2 w=0.5e-6 l=11e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1400 -30 0 1 {name=l21 lab=g}
C {lab_pin.sym} 1400 30 0 1 {name=l22 lab=gate2}
T {separate gate feeds let each gate follow its channel} 1360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R3 w=0.5e-6 l=15e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1600 -30 0 1 {name=l23 lab=ch}
C {lab_pin.sym} 1600 30 0 1 {name=l24 lab=x}
T {channel bias, 7.8 kohm, 10 ns at the drain node} 1560 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R4 w=0.5e-6 l=15e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1800 -30 0 1 {name=l25 lab=ch}
C {lab_pin.sym} 1800 30 0 1 {name=l26 lab=mid}
T {channel bias, 7.8 kohm} 1760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R5 w=0.5e-6 l=1.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 2000 -30 0 1 {name=l27 lab=ch}
C {lab_pin.sym} 2000 30 0 1 {name=l28 lab=y}
T {channel bias, 1 kohm, 10 ns with the DC block} 1960 60 0 0 0.2 0.2 {}
