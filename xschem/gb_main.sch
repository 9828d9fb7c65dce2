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
N -600 300 -440 300 {}
N -600 360 -440 360 {}
N -580 -120 -460 -120 {}
N -460 -120 -460 30 {}
N -460 90 -460 100 {}
N -460 100 -340 100 {}
N -440 300 -320 300 {}
N -340 100 -320 100 {}
N -280 -60 -280 70 {}
N -280 -60 580 -60 {}
N -280 130 -280 200 {}
N -280 200 -280 270 {}
N -280 330 -280 440 {}
N -280 440 280 440 {}
N 280 0 280 70 {}
N 280 0 580 0 {}
N 280 130 280 200 {}
N 280 200 280 270 {}
N 280 330 280 440 {}
N 280 440 860 440 {}
N 320 100 380 100 {}
N 380 100 460 100 {}
N 460 30 500 30 {}
N 460 90 460 100 {}
N 580 -60 720 -60 {}
N 580 0 720 0 {}
N 780 -160 860 -160 {}
N 860 -160 860 130 {}
N 860 190 860 230 {}
N 860 230 860 270 {}
N 860 330 860 440 {}
C {ipin.sym} -700 300 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 360 0 0 {name=p2 lab=inn}
C {iopin.sym} 720 -60 0 0 {name=p3 lab=dp}
C {iopin.sym} 720 0 0 0 {name=p4 lab=dn}
C {ipin.sym} -700 -120 0 0 {name=p5 lab=vc_main}
C {iopin.sym} -700 440 0 1 {name=p6 lab=src_main}
C {iopin.sym} 780 -160 0 1 {name=p7 lab=ct_pa}
C {iopin.sym} -700 520 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=M1 l=0.13u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 1 {name=M2 l=0.13u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=M3 l=0.45u w=600u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 1 {name=M4 l=0.45u w=600u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 -30 0 0 {name=C1 model=cap_cmim w=14.7e-6 l=14.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -580 -90 0 0 {name=C2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -600 330 0 0 {name=R2 w=2e-6 l=4.2e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/cap_cmim.sym} 860 160 0 0 {name=C3 w=70.7e-6 l=70.7e-6 m=4 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 860 300 0 0 {name=R1 w=200e-6 l=0.65e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/cap_cmim.sym} -440 330 0 0 {name=C8 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -460 60 0 0 {name=R3 w=5e-6 l=0.65e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 460 60 0 1 {name=R4 w=5e-6 l=0.65e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_wire.sym} -280 200 0 0 {name=l1 sig_type=std_logic lab=xp}
C {lab_wire.sym} 280 200 0 0 {name=l2 sig_type=std_logic lab=xn}
C {lab_pin.sym} -280 300 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 100 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l7 sig_type=std_logic lab=inn}
C {lab_wire.sym} -340 100 0 0 {name=l8 sig_type=std_logic lab=cgp}
C {lab_wire.sym} 380 100 0 0 {name=l9 sig_type=std_logic lab=cgn}
C {lab_pin.sym} 500 30 0 1 {name=l10 sig_type=std_logic lab=vc_main}
C {lab_pin.sym} -580 -60 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 860 230 0 0 {name=l12 sig_type=std_logic lab=damp}
T {300 um, 5 um fingers as in the replica} -150 290 0 0 0.25 0.25 {}
T {600 um, node loss against knee current} -150 90 0 0 0.25 0.25 {}
T {0.33 pF, primary tuning} 600 40 0 0 0.25 0.25 {}
T {5 pF decoupling} -660 -30 0 0 0.25 0.25 {}
T {48 ohm damping, each gate} -430 150 0 0 0.25 0.25 {}
T {580 ohm damps the input near 3 GHz} -660 390 0 0 0.25 0.25 {}
T {55 fF trims the S mode} -420 250 0 0 0.25 0.25 {}
T {30 pF bypass to src_main} 1000 150 0 0 0.25 0.25 {}
T {1.2 ohm damps the loop} 1000 290 0 0 0.25 0.25 {}
