v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=outp}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=vc_drv}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=src_drv}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l8 lab=xp}
C {lab_pin.sym} 220 30 0 1 {name=l9 lab=src_drv}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 220 0 0 1 {name=l11 lab=vss}
T {6 mA in S, 12 mA in X at tt, 5 um fingers as in the bias replica, because the narrow-width effect skews the mirror ratio otherwise} 160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l12 lab=xn}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=src_drv}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 420 0 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l16 lab=outp}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=xp}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=vc_drv}
C {lab_pin.sym} 620 0 0 1 {name=l19 lab=vss}
T {cascode keeps every pair under 1.5 V} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4 l=0.13u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l20 lab=outn}
C {lab_pin.sym} 820 30 0 1 {name=l21 lab=xn}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=vc_drv}
C {lab_pin.sym} 820 0 0 1 {name=l23 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l24 lab=vc_drv}
C {lab_pin.sym} 1000 30 0 1 {name=l25 lab=vss}
T {cascode gate decoupling, 2 pF} 960 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C6 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l26 lab=outp}
C {lab_pin.sym} 1200 30 0 1 {name=l27 lab=outn}
T {0.22 pF, tuned with the interstage and output network for peaks near 3.0 and 8.5 GHz} 1160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l28 lab=outp}
C {lab_pin.sym} 1400 30 0 1 {name=l29 lab=vss}
T {wire load} 1360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l30 lab=outn}
C {lab_pin.sym} 1600 30 0 1 {name=l31 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l32 lab=inp}
C {lab_pin.sym} 1800 30 0 1 {name=l33 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l34 lab=inn}
C {lab_pin.sym} 2000 30 0 1 {name=l35 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=R1 w=2e-6 l=3.08e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 2200 -30 0 1 {name=l36 lab=inp}
C {lab_pin.sym} 2200 30 0 1 {name=l37 lab=inn}
T {400 ohm across the gates. Without it the highest compression level drives the gates past 1.5 V at 8.5 GHz.} 2160 100 0 0 0.2 0.2 {}
