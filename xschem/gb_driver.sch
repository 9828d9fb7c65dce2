v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -700 -120 -580 -120 {}
N -700 300 -600 300 {}
N -700 360 -600 360 {}
N -700 440 -280 440 {}
N -600 300 -460 300 {}
N -580 -120 -420 -120 {}
N -460 300 -320 300 {}
N -420 -120 -420 100 {}
N -420 100 -320 100 {}
N -280 -60 -280 70 {}
N -280 -60 440 -60 {}
N -280 130 -280 200 {}
N -280 200 -280 270 {}
N -280 330 -280 440 {}
N -280 440 280 440 {}
N 280 0 280 70 {}
N 280 0 440 0 {}
N 280 130 280 200 {}
N 280 200 280 270 {}
N 280 330 280 440 {}
N 320 300 400 300 {}
N 400 300 440 300 {}
N 440 -60 600 -60 {}
N 440 0 600 0 {}
N 600 -60 720 -60 {}
N 600 0 720 0 {}
C {ipin.sym} -700 300 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 360 0 0 {name=p2 lab=inn}
C {iopin.sym} 720 -60 0 0 {name=p3 lab=outp}
C {iopin.sym} 720 0 0 0 {name=p4 lab=outn}
C {ipin.sym} -700 -120 0 0 {name=p5 lab=vc_drv}
C {iopin.sym} -700 440 0 1 {name=p6 lab=src_drv}
C {iopin.sym} -700 520 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=M1 l=0.13u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 1 {name=M2 l=0.13u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M3 l=0.13u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 1 {name=M4 l=0.13u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -580 -90 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 -30 0 0 {name=C6 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 -90 2 1 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 30 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -460 330 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 440 330 0 0 {name=C5 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/rppd.sym} -600 330 0 0 {name=R1 w=2e-6 l=3.08e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_wire.sym} -280 200 0 0 {name=l1 sig_type=std_logic lab=xp}
C {lab_wire.sym} 280 200 0 0 {name=l2 sig_type=std_logic lab=xn}
C {lab_pin.sym} -280 300 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 100 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l9 sig_type=std_logic lab=vc_drv}
C {lab_pin.sym} -580 -60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -460 360 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 360 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 400 300 0 0 {name=l13 sig_type=std_logic lab=inn}
T {180 um, 5 um fingers as in the replica} -150 290 0 0 0.25 0.25 {}
T {cascode keeps every pair within 1.5 V} -150 90 0 0 0.25 0.25 {}
T {0.22 pF, tunes both bands} 400 40 0 0 0.25 0.25 {}
T {wire load} 620 100 0 0 0.25 0.25 {}
T {2 pF decoupling} -660 -30 0 0 0.25 0.25 {}
T {400 ohm holds the gate swing within 1.5 V} -690 400 0 0 0.25 0.25 {}
T {wire load} -480 250 0 0 0.25 0.25 {}
T {wire load} 420 250 0 0 0.25 0.25 {}
