v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -320 460 -320 {}
N -400 -240 20 -240 {}
N -400 -160 -200 -160 {}
N -200 -160 -200 -90 {}
N -200 -30 -200 0 {}
N -200 0 -100 0 {}
N -100 0 -20 0 {}
N 20 -240 20 -170 {}
N 20 -110 20 -80 {}
N 20 -80 20 -70 {}
N 20 -80 320 -80 {}
N 20 -70 20 -30 {}
N 20 30 20 70 {}
N 20 70 20 80 {}
N 20 80 20 110 {}
N 20 80 320 80 {}
N 20 170 20 240 {}
N 20 240 460 240 {}
N 320 -180 320 -150 {}
N 320 -180 460 -180 {}
N 320 -90 320 -80 {}
N 320 80 320 90 {}
N 320 150 320 180 {}
N 320 180 460 180 {}
N 460 -320 460 -180 {}
N 460 -180 460 180 {}
C {iopin.sym} -400 -240 0 1 {name=p1 lab=a}
C {iopin.sym} 460 240 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=g}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=ch}
C {iopin.sym} -400 320 0 1 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 20 -140 0 0 {name=C1 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 20 140 2 1 {name=C2 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=3500u ng=350 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 -60 0 0 {name=R1 w=2e-6 l=4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 320 -120 0 0 {name=R2 w=2e-6 l=4.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 320 120 2 1 {name=R3 w=2e-6 l=4.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_wire.sym} 20 -70 0 0 {name=l1 sig_type=std_logic lab=x}
C {lab_wire.sym} 20 70 0 0 {name=l2 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} -100 0 0 0 {name=l4 sig_type=std_logic lab=gate}
T {10 pF DC block} 140 -160 0 0 0.25 0.25 {}
T {10 pF DC block} 140 130 0 0 0.25 0.25 {}
T {3.5 mm, about 1 ohm on} 140 -10 0 0 0.25 0.25 {}
T {550 ohm} -300 -70 0 0 0.25 0.25 {}
T {600 ohm, 6 ns with the DC blocks} 480 -10 0 0 0.25 0.25 {}
