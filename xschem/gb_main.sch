v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=dp}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=dn}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=vc_main}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=src_main}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=ct_pa}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 220 30 0 1 {name=l10 lab=src_main}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=vss}
T {300 um, 5 um fingers as in the bias replica. Class AB near 3.5 mA a side in S keeps the drain near 0.9 V under a 1.8 V common gate.} 160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=xn}
C {lab_pin.sym} 420 30 0 1 {name=l14 lab=src_main}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=0.45u w=600u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=dp}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=xp}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=cgp}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vss}
T {600 um. The capacitance of the common-gate node takes much of the signal current at 8.5 GHz, and 800 um passed only 37 % of it to the drain. 400 um passed about 65 %, but its knee of about 20 mA at tt sat near the quiescent current and compressed the S band early. 10 um fingers as in the replica.} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M4 l=0.45u w=600u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=dn}
C {lab_pin.sym} 820 30 0 1 {name=l22 lab=xn}
C {lab_pin.sym} 780 0 0 0 {name=l23 lab=cgn}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1 model=cap_cmim w=14.7e-6 l=14.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l25 lab=dp}
C {lab_pin.sym} 1000 30 0 1 {name=l26 lab=dn}
T {0.33 pF, completes the primary tuning of the output network with the drawn drain capacitance} 960 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l27 lab=vc_main}
C {lab_pin.sym} 1200 30 0 1 {name=l28 lab=vss}
T {cascode gate decoupling, 5 pF} 1160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2 w=2e-6 l=4.2e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1400 -30 0 1 {name=l29 lab=inp}
C {lab_pin.sym} 1400 30 0 1 {name=l30 lab=inn}
T {580 ohm damps the negative input conductance near 3 GHz. 200 ohm held the S gain under 9 dB at the class AB current.} 1360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C3 w=70.7e-6 l=70.7e-6 m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l31 lab=ct_pa}
C {lab_pin.sym} 1600 30 0 1 {name=l32 lab=damp}
T {even-harmonic bypass, 30 pF} 1560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R1 w=200e-6 l=0.65e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1800 -30 0 1 {name=l33 lab=damp}
C {lab_pin.sym} 1800 30 0 1 {name=l34 lab=src_main}
T {1.2 ohm damps the loop with the bond wires} 1760 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=C8 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l43 lab=inp}
C {lab_pin.sym} 2800 30 0 1 {name=l44 lab=inn}
T {55 fF trims the interstage's S mode to 3 GHz with the drawn gate fingers} 2760 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=R3 w=5e-6 l=0.65e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 3000 -30 0 1 {name=l45 lab=vc_main}
C {lab_pin.sym} 3000 30 0 1 {name=l46 lab=cgp}
T {48 ohm from each common gate to the decoupled vc_main, in both modes. The drawn fingers in parallel carry little gate resistance, and without this the X chain's K falls to 0.69 at ff_cold near 6.8 GHz.} 2960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=R4 w=5e-6 l=0.65e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 3200 -30 0 1 {name=l47 lab=vc_main}
C {lab_pin.sym} 3200 30 0 1 {name=l48 lab=cgn}
