v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -500 -100 -320 -100 {}
N -500 340 20 340 {}
N -500 420 460 420 {}
N -320 -220 -320 -100 {}
N -320 -220 -200 -220 {}
N -320 -100 -320 10 {}
N -320 10 -200 10 {}
N -260 -360 -260 -310 {}
N -260 -360 20 -360 {}
N -200 -220 -200 -190 {}
N -200 -130 -200 -100 {}
N -200 -100 -100 -100 {}
N -200 70 -200 100 {}
N -200 100 -100 100 {}
N -100 -100 -20 -100 {}
N -100 100 -20 100 {}
N 20 -360 20 -310 {}
N 20 -360 560 -360 {}
N 20 -250 20 -200 {}
N 20 -200 20 -160 {}
N 20 -160 20 -130 {}
N 20 -160 320 -160 {}
N 20 -70 20 0 {}
N 20 0 20 40 {}
N 20 40 20 70 {}
N 20 40 320 40 {}
N 20 130 20 190 {}
N 20 190 20 220 {}
N 20 220 20 230 {}
N 20 220 320 220 {}
N 20 290 20 340 {}
N 320 -260 320 -230 {}
N 320 -260 460 -260 {}
N 320 -170 320 -160 {}
N 320 -30 460 -30 {}
N 320 30 320 40 {}
N 320 160 460 160 {}
N 460 -260 460 -30 {}
N 460 -30 460 160 {}
N 460 160 460 420 {}
C {iopin.sym} 560 -360 0 0 {name=p1 lab=out}
C {ipin.sym} -500 -100 0 0 {name=p2 lab=g}
C {ipin.sym} -500 420 0 0 {name=p3 lab=ch}
C {iopin.sym} -500 340 0 1 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -260 -280 0 0 {name=C1 model=cap_cmim w=16.7e-6 l=16.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 20 -280 0 0 {name=C2 model=cap_cmim w=22.8e-6 l=22.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=1600u ng=160 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.45u w=1600u ng=160 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 20 260 0 0 {name=C3 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 -160 0 0 {name=R1 w=0.5e-6 l=11e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} -200 40 0 0 {name=R2 w=0.5e-6 l=11e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=R3 w=0.5e-6 l=15e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R4 w=0.5e-6 l=15e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 320 190 0 0 {name=R5 w=0.5e-6 l=1.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_wire.sym} 20 -200 0 0 {name=l1 sig_type=std_logic lab=x}
C {lab_wire.sym} 20 0 0 0 {name=l2 sig_type=std_logic lab=mid}
C {lab_wire.sym} 20 190 0 0 {name=l3 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 -250 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} -100 -100 0 0 {name=l7 sig_type=std_logic lab=gate1}
C {lab_wire.sym} -100 100 0 0 {name=l8 sig_type=std_logic lab=gate2}
T {0.43 pF, fixed part of C2} -560 -300 0 0 0.25 0.25 {}
T {0.80 pF, switched part} 140 -300 0 0 0.25 0.25 {}
T {9.6 pF DC block lets the stack float} 140 250 0 0 0.25 0.25 {}
T {1600 um each, branch Q 22 at 3 GHz} -300 -40 0 0 0.25 0.25 {}
T {5.8 kohm each, 10 ns} -480 -160 0 0 0.25 0.25 {}
T {separate feeds, so each gate follows its channel} -480 130 0 0 0.25 0.25 {}
T {7.8 kohm, 10 ns at x} 480 -210 0 0 0.25 0.25 {}
T {7.8 kohm} 480 -10 0 0 0.25 0.25 {}
T {1 kohm, 10 ns with C3} 480 180 0 0 0.25 0.25 {}
