v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=vdd_pa}
C {iopin.sym} -600 -420 0 0 {name=p_io lab=vdd_io}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=bias_en}
C {ipin.sym} -600 -320 0 0 {name=p4 lab=fc}
C {ipin.sym} -600 -300 0 0 {name=p5 lab=drv_hi}
C {ipin.sym} -600 -280 0 0 {name=p6 lab=en_pa}
C {ipin.sym} -600 -260 0 0 {name=p7 lab=en_pa_b}
C {ipin.sym} -600 -240 0 0 {name=p8 lab=fc_pa}
C {ipin.sym} -600 -220 0 0 {name=p9 lab=fc_pa_b}
C {opin.sym} -600 -200 0 0 {name=p10 lab=vb_drv}
C {opin.sym} -600 -180 0 0 {name=p11 lab=vc_drv}
C {opin.sym} -600 -160 0 0 {name=p12 lab=vb_main}
C {opin.sym} -600 -140 0 0 {name=p13 lab=vc_main}
T {CONTROL} -40 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MPI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 350 0 0 {name=l10 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 20 380 0 1 {name=l11 sig_type=std_logic lab=bias_en_buf}
C {lab_pin.sym} 20 350 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l13 sig_type=std_logic lab=bias_en_buf}
C {lab_pin.sym} -20 500 0 0 {name=l14 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 20 530 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l18 sig_type=std_logic lab=fc}
C {lab_pin.sym} 20 730 0 1 {name=l19 sig_type=std_logic lab=fc_b}
C {lab_pin.sym} 20 700 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MNI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l21 sig_type=std_logic lab=fc_b}
C {lab_pin.sym} -20 850 0 0 {name=l22 sig_type=std_logic lab=fc}
C {lab_pin.sym} 20 880 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=MPI4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1050 0 0 {name=l26 sig_type=std_logic lab=fc_b}
C {lab_pin.sym} 20 1080 0 1 {name=l27 sig_type=std_logic lab=fc_buf}
C {lab_pin.sym} 20 1050 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l29 sig_type=std_logic lab=fc_buf}
C {lab_pin.sym} -20 1200 0 0 {name=l30 sig_type=std_logic lab=fc_b}
C {lab_pin.sym} 20 1230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l34 sig_type=std_logic lab=drv_hi}
C {lab_pin.sym} 20 1430 0 1 {name=l35 sig_type=std_logic lab=drv_hi_b}
C {lab_pin.sym} 20 1400 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1550 0 0 {name=MNI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1520 0 1 {name=l37 sig_type=std_logic lab=drv_hi_b}
C {lab_pin.sym} -20 1550 0 0 {name=l38 sig_type=std_logic lab=drv_hi}
C {lab_pin.sym} 20 1580 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1550 0 1 {name=l40 sig_type=std_logic lab=vss}
T {minimum nmos width, because an off lv nmos leaks about 4 nA/um at ff_hot} 60 -80 0 0 0.25 0.25 {}
T {CONSTANT-GM REFERENCE} 860 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 30 0 1 {name=l43 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {mirror diode, 100 uA} 960 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 180 0 0 {name=MP2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 180 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 210 0 1 {name=l47 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 180 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {1:1 with MP1} 960 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MN1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l49 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 880 360 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 390 0 1 {name=l51 sig_type=std_logic lab=rref_bot}
C {lab_pin.sym} 920 360 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1x side, moderate inversion at 100 uA} 960 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=MN2 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 1 {name=l53 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 880 540 0 0 {name=l54 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 570 0 1 {name=l55 sig_type=std_logic lab=rref_top}
C {lab_pin.sym} 920 540 0 1 {name=l56 sig_type=std_logic lab=vss}
T {4x side} 960 520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 900 720 0 0 {name=RREF w=2e-6 l=9.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 900 690 0 1 {name=l57 sig_type=std_logic lab=rref_top}
C {lab_pin.sym} 900 750 0 1 {name=l58 sig_type=std_logic lab=rref_bot}
T {1.31 kohm, sets gm of MN1 near 1/RREF and about 100 uA} 940 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MNEN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l59 sig_type=std_logic lab=rref_bot}
C {lab_pin.sym} 880 900 0 0 {name=l60 sig_type=std_logic lab=bias_en_buf}
C {lab_pin.sym} 920 930 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l62 sig_type=std_logic lab=vss}
T {shared by both sides, so its drop cancels} 960 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1080 0 0 {name=MPNS l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1050 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1080 0 0 {name=l64 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 1110 0 1 {name=l65 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 920 1080 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {50 uA to the sink diode} 960 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1260 0 0 {name=MNNS l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 1 {name=l67 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 880 1260 0 0 {name=l68 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 920 1290 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1260 0 1 {name=l70 sig_type=std_logic lab=vss}
T {sink unit, 12.5 uA a finger, long for output resistance} 960 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1440 0 0 {name=MPNF l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1410 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1440 0 0 {name=l72 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 1470 0 1 {name=l73 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 920 1440 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {50 uA} 960 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1620 0 0 {name=MNNF l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1590 0 1 {name=l75 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 880 1620 0 0 {name=l76 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 920 1650 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1620 0 1 {name=l78 sig_type=std_logic lab=vss}
T {own diode, so fc edges do not kick nsink} 960 1600 0 0 0.3 0.3 {}
T {START-UP} 1760 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPST l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l80 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 1820 30 0 1 {name=l81 sig_type=std_logic lab=startup}
C {lab_pin.sym} 1820 0 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {weak pull-up, long channel} 1860 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 180 0 0 {name=MNST l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 150 0 1 {name=l83 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1780 180 0 0 {name=l84 sig_type=std_logic lab=startup}
C {lab_pin.sym} 1820 210 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 180 0 1 {name=l86 sig_type=std_logic lab=vss}
T {kicks pbias out of the zero state} 1860 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 360 0 0 {name=MNSS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l87 sig_type=std_logic lab=startup}
C {lab_pin.sym} 1780 360 0 0 {name=l88 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 390 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 360 0 1 {name=l90 sig_type=std_logic lab=vss}
T {mirror of MN1 overpowers MPST once running} 1860 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 540 0 0 {name=MNSC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l91 sig_type=std_logic lab=startup}
C {lab_pin.sym} 1780 540 0 0 {name=l92 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 1820 570 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 540 0 1 {name=l94 sig_type=std_logic lab=vss}
T {POWER-DOWN CLAMPS} 1760 780 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 840 0 0 {name=MPCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 810 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 840 0 0 {name=l96 sig_type=std_logic lab=bias_en_buf}
C {lab_pin.sym} 1820 870 0 1 {name=l97 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 840 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1020 0 0 {name=MNCNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 990 0 1 {name=l99 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1780 1020 0 0 {name=l100 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 1820 1050 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1020 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MNCNS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l103 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 1780 1200 0 0 {name=l104 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 1820 1230 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1200 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1380 0 0 {name=MNCNF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1350 0 1 {name=l107 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 1780 1380 0 0 {name=l108 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 1820 1410 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1380 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=MNCDI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l111 sig_type=std_logic lab=vb_drv_int}
C {lab_pin.sym} 1780 1560 0 0 {name=l112 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 1820 1590 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1560 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1740 0 0 {name=MNCMI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1710 0 1 {name=l115 sig_type=std_logic lab=vb_main_int}
C {lab_pin.sym} 1780 1740 0 0 {name=l116 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 1820 1770 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1740 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1920 0 0 {name=MNCDO l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 1 {name=l119 sig_type=std_logic lab=vb_drv}
C {lab_pin.sym} 1780 1920 0 0 {name=l120 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 1820 1950 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1920 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2100 0 0 {name=MNCMO l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 1 {name=l123 sig_type=std_logic lab=vb_main}
C {lab_pin.sym} 1780 2100 0 0 {name=l124 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 1820 2130 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2100 0 1 {name=l126 sig_type=std_logic lab=vss}
T {DRIVER CURRENT (VDD_PA)} 2660 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=MHPD l=0.4u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l127 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 2680 0 0 0 {name=l128 sig_type=std_logic lab=pgate_drv}
C {lab_pin.sym} 2720 30 0 1 {name=l129 sig_type=std_logic lab=pgate_drv}
C {lab_pin.sym} 2720 0 0 1 {name=l130 sig_type=std_logic lab=vdd_pa}
T {125 uA in S, 187.5 uA in X} 2760 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 180 0 0 {name=MHUD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 150 0 1 {name=l131 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 2680 180 0 0 {name=l132 sig_type=std_logic lab=en_pa}
C {lab_pin.sym} 2720 210 0 1 {name=l133 sig_type=std_logic lab=pgate_drv}
C {lab_pin.sym} 2720 180 0 1 {name=l134 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 360 0 0 {name=MHSD l=0.4u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 330 0 1 {name=l135 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 2680 360 0 0 {name=l136 sig_type=std_logic lab=pgate_drv}
C {lab_pin.sym} 2720 390 0 1 {name=l137 sig_type=std_logic lab=rep_drv_top}
C {lab_pin.sym} 2720 360 0 1 {name=l138 sig_type=std_logic lab=vdd_pa}
T {8/3, replica plus level-shift current} 2760 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 540 0 0 {name=MHFD l=0.4u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 510 0 1 {name=l139 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 2680 540 0 0 {name=l140 sig_type=std_logic lab=pgate_drv_fast}
C {lab_pin.sym} 2720 570 0 1 {name=l141 sig_type=std_logic lab=fast_drv_top}
C {lab_pin.sym} 2720 540 0 1 {name=l142 sig_type=std_logic lab=vdd_pa}
T {2x MHSD, fast copy} 2760 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 720 0 0 {name=MHPDF l=0.4u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 690 0 1 {name=l143 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 2680 720 0 0 {name=l144 sig_type=std_logic lab=pgate_drv_fast}
C {lab_pin.sym} 2720 750 0 1 {name=l145 sig_type=std_logic lab=pgate_drv_fast}
C {lab_pin.sym} 2720 720 0 1 {name=l146 sig_type=std_logic lab=vdd_pa}
T {own diode, so no switch drops the fast current} 2760 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 900 0 0 {name=MHUDF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 870 0 1 {name=l147 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 2680 900 0 0 {name=l148 sig_type=std_logic lab=fc_pa}
C {lab_pin.sym} 2720 930 0 1 {name=l149 sig_type=std_logic lab=pgate_drv_fast}
C {lab_pin.sym} 2720 900 0 1 {name=l150 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1080 0 0 {name=MHKDF l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1050 0 1 {name=l151 sig_type=std_logic lab=pgate_drv_fast}
C {lab_pin.sym} 2680 1080 0 0 {name=l152 sig_type=std_logic lab=fc_pa}
C {lab_pin.sym} 2720 1110 0 1 {name=l153 sig_type=std_logic lab=sink_drv_fast}
C {lab_pin.sym} 2720 1080 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1260 0 0 {name=MNKDF l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1230 0 1 {name=l155 sig_type=std_logic lab=sink_drv_fast}
C {lab_pin.sym} 2680 1260 0 0 {name=l156 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 2720 1290 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1260 0 1 {name=l158 sig_type=std_logic lab=vss}
T {as MNKD} 2760 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1440 0 0 {name=MNKXF l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1410 0 1 {name=l159 sig_type=std_logic lab=sink_drv_fast_x}
C {lab_pin.sym} 2680 1440 0 0 {name=l160 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 2720 1470 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1440 0 1 {name=l162 sig_type=std_logic lab=vss}
T {as MNKX} 2760 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1620 0 0 {name=MNKXFS l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1590 0 1 {name=l163 sig_type=std_logic lab=sink_drv_fast}
C {lab_pin.sym} 2680 1620 0 0 {name=l164 sig_type=std_logic lab=drv_hi}
C {lab_pin.sym} 2720 1650 0 1 {name=l165 sig_type=std_logic lab=sink_drv_fast_x}
C {lab_pin.sym} 2720 1620 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1800 0 0 {name=MHKD l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1770 0 1 {name=l167 sig_type=std_logic lab=pgate_drv}
C {lab_pin.sym} 2680 1800 0 0 {name=l168 sig_type=std_logic lab=en_pa}
C {lab_pin.sym} 2720 1830 0 1 {name=l169 sig_type=std_logic lab=sink_drv}
C {lab_pin.sym} 2720 1800 0 1 {name=l170 sig_type=std_logic lab=vss}
T {keeps vdd_pa off the lv sinks} 2760 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1980 0 0 {name=MNKD l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1950 0 1 {name=l171 sig_type=std_logic lab=sink_drv}
C {lab_pin.sym} 2680 1980 0 0 {name=l172 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 2720 2010 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1980 0 1 {name=l174 sig_type=std_logic lab=vss}
T {10 units for S, 5.6 mA a side, because 4 mA left the S gain short} 2760 1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2160 0 0 {name=MNKX l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2130 0 1 {name=l175 sig_type=std_logic lab=sink_drv_x}
C {lab_pin.sym} 2680 2160 0 0 {name=l176 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 2720 2190 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 2160 0 1 {name=l178 sig_type=std_logic lab=vss}
T {5 more for X, ratio 15/10} 2760 2140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2340 0 0 {name=MNKXS l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2310 0 1 {name=l179 sig_type=std_logic lab=sink_drv}
C {lab_pin.sym} 2680 2340 0 0 {name=l180 sig_type=std_logic lab=drv_hi}
C {lab_pin.sym} 2720 2370 0 1 {name=l181 sig_type=std_logic lab=sink_drv_x}
C {lab_pin.sym} 2720 2340 0 1 {name=l182 sig_type=std_logic lab=vss}
T {DRIVER REPLICA} 3560 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MNRDC l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l183 sig_type=std_logic lab=rep_drv_top}
C {lab_pin.sym} 3580 0 0 0 {name=l184 sig_type=std_logic lab=vc_drv}
C {lab_pin.sym} 3620 30 0 1 {name=l185 sig_type=std_logic lab=rep_drv_mid}
C {lab_pin.sym} 3620 0 0 1 {name=l186 sig_type=std_logic lab=vss}
T {one 5 um finger, 1/24 of the driver cascode} 3660 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 180 0 0 {name=MNRD l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 150 0 1 {name=l187 sig_type=std_logic lab=rep_drv_mid}
C {lab_pin.sym} 3580 180 0 0 {name=l188 sig_type=std_logic lab=vb_drv_int}
C {lab_pin.sym} 3620 210 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 180 0 1 {name=l190 sig_type=std_logic lab=vss}
T {one 5 um finger, 1/24 of the driver input device} 3660 160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3600 360 0 0 {name=RLSD w=1e-6 l=11e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 3600 330 0 1 {name=l191 sig_type=std_logic lab=rep_drv_top}
C {lab_pin.sym} 3600 390 0 1 {name=l192 sig_type=std_logic lab=vb_drv_int}
T {0.3 V shift keeps MNRDC saturated in S} 3640 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 540 0 0 {name=MNLD l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 510 0 1 {name=l193 sig_type=std_logic lab=ls_drv}
C {lab_pin.sym} 3580 540 0 0 {name=l194 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 3620 570 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 540 0 1 {name=l196 sig_type=std_logic lab=vss}
T {100 uA level-shift current} 3660 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 720 0 0 {name=MNLDS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 690 0 1 {name=l197 sig_type=std_logic lab=vb_drv_int}
C {lab_pin.sym} 3580 720 0 0 {name=l198 sig_type=std_logic lab=drv_hi_b}
C {lab_pin.sym} 3620 750 0 1 {name=l199 sig_type=std_logic lab=ls_drv}
C {lab_pin.sym} 3620 720 0 1 {name=l200 sig_type=std_logic lab=vss}
T {no shift needed in X} 3660 700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3600 900 0 0 {name=CLD model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 870 0 1 {name=l201 sig_type=std_logic lab=vb_drv_int}
C {lab_pin.sym} 3600 930 0 1 {name=l202 sig_type=std_logic lab=vss}
T {loop compensation} 3640 880 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3600 1080 0 0 {name=RISD w=1e-6 l=4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 3600 1050 0 1 {name=l203 sig_type=std_logic lab=vb_drv_int}
C {lab_pin.sym} 3600 1110 0 1 {name=l204 sig_type=std_logic lab=vb_drv}
T {isolation, 1.1 kohm, 3.4 ns with CDD} 3640 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3600 1260 0 0 {name=RDMD w=10e-6 l=1e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 3600 1230 0 1 {name=l205 sig_type=std_logic lab=vb_drv}
C {lab_pin.sym} 3600 1290 0 1 {name=l206 sig_type=std_logic lab=dec_drv}
T {damping, about 30 ohm} 3640 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3600 1440 0 0 {name=CDD model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1410 0 1 {name=l207 sig_type=std_logic lab=dec_drv}
C {lab_pin.sym} 3600 1470 0 1 {name=l208 sig_type=std_logic lab=vss}
T {3 pF AC ground} 3640 1420 0 0 0.3 0.3 {}
T {DRIVER FAST CHARGE} 4460 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 0 0 0 {name=MNFDC l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l209 sig_type=std_logic lab=fast_drv_top}
C {lab_pin.sym} 4480 0 0 0 {name=l210 sig_type=std_logic lab=vc_drv}
C {lab_pin.sym} 4520 30 0 1 {name=l211 sig_type=std_logic lab=fast_drv_mid}
C {lab_pin.sym} 4520 0 0 1 {name=l212 sig_type=std_logic lab=vss}
T {2x the replica} 4560 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 180 0 0 {name=MNFD l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 150 0 1 {name=l213 sig_type=std_logic lab=fast_drv_mid}
C {lab_pin.sym} 4480 180 0 0 {name=l214 sig_type=std_logic lab=vb_drv}
C {lab_pin.sym} 4520 210 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 180 0 1 {name=l216 sig_type=std_logic lab=vss}
T {2x the replica} 4560 160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 4500 360 0 0 {name=RLFD w=2e-6 l=11e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 4500 330 0 1 {name=l217 sig_type=std_logic lab=fast_drv_top}
C {lab_pin.sym} 4500 390 0 1 {name=l218 sig_type=std_logic lab=fast_drv_link}
T {half of RLSD} 4540 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 540 0 0 {name=MNLF l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 510 0 1 {name=l219 sig_type=std_logic lab=ls_drv_fast}
C {lab_pin.sym} 4480 540 0 0 {name=l220 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 4520 570 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 540 0 1 {name=l222 sig_type=std_logic lab=vss}
T {200 uA} 4560 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 720 0 0 {name=MNLFX l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 690 0 1 {name=l223 sig_type=std_logic lab=ls_drv_fc}
C {lab_pin.sym} 4480 720 0 0 {name=l224 sig_type=std_logic lab=drv_hi_b}
C {lab_pin.sym} 4520 750 0 1 {name=l225 sig_type=std_logic lab=ls_drv_fast}
C {lab_pin.sym} 4520 720 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 900 0 0 {name=MHLFS l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 870 0 1 {name=l227 sig_type=std_logic lab=fast_drv_link}
C {lab_pin.sym} 4480 900 0 0 {name=l228 sig_type=std_logic lab=fc_pa}
C {lab_pin.sym} 4520 930 0 1 {name=l229 sig_type=std_logic lab=ls_drv_fc}
C {lab_pin.sym} 4520 900 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1080 0 0 {name=MPLD l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1050 0 1 {name=l231 sig_type=std_logic lab=fast_drv_link}
C {lab_pin.sym} 4480 1080 0 0 {name=l232 sig_type=std_logic lab=fc_b}
C {lab_pin.sym} 4520 1110 0 1 {name=l233 sig_type=std_logic lab=vb_drv}
C {lab_pin.sym} 4520 1080 0 1 {name=l234 sig_type=std_logic lab=vdd}
T {link opens ahead of the fast current} 4560 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1260 0 0 {name=MNLKD l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1230 0 1 {name=l235 sig_type=std_logic lab=fast_drv_link}
C {lab_pin.sym} 4480 1260 0 0 {name=l236 sig_type=std_logic lab=fc_buf}
C {lab_pin.sym} 4520 1290 0 1 {name=l237 sig_type=std_logic lab=vb_drv}
C {lab_pin.sym} 4520 1260 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1440 0 0 {name=MPVD l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1410 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4480 1440 0 0 {name=l240 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 4520 1470 0 1 {name=l241 sig_type=std_logic lab=vc_drv}
C {lab_pin.sym} 4520 1440 0 1 {name=l242 sig_type=std_logic lab=vdd}
T {charges the cascode gates in a few ns} 4560 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1620 0 0 {name=MNVD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1590 0 1 {name=l243 sig_type=std_logic lab=vc_drv}
C {lab_pin.sym} 4480 1620 0 0 {name=l244 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 4520 1650 0 1 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 1620 0 1 {name=l246 sig_type=std_logic lab=vss}
T {MAIN CURRENT (VDD_PA)} 5360 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 0 0 0 {name=MHPM l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=l247 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 5380 0 0 0 {name=l248 sig_type=std_logic lab=pgate_main}
C {lab_pin.sym} 5420 30 0 1 {name=l249 sig_type=std_logic lab=pgate_main}
C {lab_pin.sym} 5420 0 0 1 {name=l250 sig_type=std_logic lab=vdd_pa}
T {100 uA} 5460 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 180 0 0 {name=MHUM l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 150 0 1 {name=l251 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 5380 180 0 0 {name=l252 sig_type=std_logic lab=en_pa}
C {lab_pin.sym} 5420 210 0 1 {name=l253 sig_type=std_logic lab=pgate_main}
C {lab_pin.sym} 5420 180 0 1 {name=l254 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 360 0 0 {name=MHSM l=0.4u w=85u ng=17 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 330 0 1 {name=l255 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 5380 360 0 0 {name=l256 sig_type=std_logic lab=pgate_main}
C {lab_pin.sym} 5420 390 0 1 {name=l257 sig_type=std_logic lab=rep_main_top}
C {lab_pin.sym} 5420 360 0 1 {name=l258 sig_type=std_logic lab=vdd_pa}
T {425 uA, replica plus level shift} 5460 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 540 0 0 {name=MHFM l=0.4u w=170u ng=34 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 510 0 1 {name=l259 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 5380 540 0 0 {name=l260 sig_type=std_logic lab=pgate_main_fast}
C {lab_pin.sym} 5420 570 0 1 {name=l261 sig_type=std_logic lab=fast_main_top}
C {lab_pin.sym} 5420 540 0 1 {name=l262 sig_type=std_logic lab=vdd_pa}
T {2x MHSM, fast copy} 5460 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 720 0 0 {name=MHPMF l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 690 0 1 {name=l263 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 5380 720 0 0 {name=l264 sig_type=std_logic lab=pgate_main_fast}
C {lab_pin.sym} 5420 750 0 1 {name=l265 sig_type=std_logic lab=pgate_main_fast}
C {lab_pin.sym} 5420 720 0 1 {name=l266 sig_type=std_logic lab=vdd_pa}
T {own diode, so no switch drops the fast current} 5460 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 900 0 0 {name=MHUMF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 870 0 1 {name=l267 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 5380 900 0 0 {name=l268 sig_type=std_logic lab=fc_pa}
C {lab_pin.sym} 5420 930 0 1 {name=l269 sig_type=std_logic lab=pgate_main_fast}
C {lab_pin.sym} 5420 900 0 1 {name=l270 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 1080 0 0 {name=MHKMF l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1050 0 1 {name=l271 sig_type=std_logic lab=pgate_main_fast}
C {lab_pin.sym} 5380 1080 0 0 {name=l272 sig_type=std_logic lab=fc_pa}
C {lab_pin.sym} 5420 1110 0 1 {name=l273 sig_type=std_logic lab=sink_main_fast}
C {lab_pin.sym} 5420 1080 0 1 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1260 0 0 {name=MNKMF l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1230 0 1 {name=l275 sig_type=std_logic lab=sink_main_fast}
C {lab_pin.sym} 5380 1260 0 0 {name=l276 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 5420 1290 0 1 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 1260 0 1 {name=l278 sig_type=std_logic lab=vss}
T {as MNKM} 5460 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 1440 0 0 {name=MHKM l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1410 0 1 {name=l279 sig_type=std_logic lab=pgate_main}
C {lab_pin.sym} 5380 1440 0 0 {name=l280 sig_type=std_logic lab=en_pa}
C {lab_pin.sym} 5420 1470 0 1 {name=l281 sig_type=std_logic lab=sink_main}
C {lab_pin.sym} 5420 1440 0 1 {name=l282 sig_type=std_logic lab=vss}
T {keeps vdd_pa off the lv sink} 5460 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1620 0 0 {name=MNKM l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1590 0 1 {name=l283 sig_type=std_logic lab=sink_main}
C {lab_pin.sym} 5380 1620 0 0 {name=l284 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 5420 1650 0 1 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 1620 0 1 {name=l286 sig_type=std_logic lab=vss}
T {100 uA} 5460 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 1800 0 0 {name=MHVM l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 1770 0 1 {name=l287 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 5380 1800 0 0 {name=l288 sig_type=std_logic lab=en_pa_b}
C {lab_pin.sym} 5420 1830 0 1 {name=l289 sig_type=std_logic lab=vc_main}
C {lab_pin.sym} 5420 1800 0 1 {name=l290 sig_type=std_logic lab=vdd_pa}
T {charges the cascode gates in a few ns} 5460 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 1980 0 0 {name=MHVN l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1950 0 1 {name=l291 sig_type=std_logic lab=vc_main}
C {lab_pin.sym} 5380 1980 0 0 {name=l292 sig_type=std_logic lab=en_pa_b}
C {lab_pin.sym} 5420 2010 0 1 {name=l293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 1980 0 1 {name=l294 sig_type=std_logic lab=vss}
T {MAIN REPLICA} 6260 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 0 0 0 {name=MHRM l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 1 {name=l295 sig_type=std_logic lab=rep_main_top}
C {lab_pin.sym} 6280 0 0 0 {name=l296 sig_type=std_logic lab=vc_main}
C {lab_pin.sym} 6320 30 0 1 {name=l297 sig_type=std_logic lab=rep_main_mid}
C {lab_pin.sym} 6320 0 0 1 {name=l298 sig_type=std_logic lab=vss}
T {1/30 of the main cascode, same 10 um fingers} 6360 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 180 0 0 {name=MNRM l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 150 0 1 {name=l299 sig_type=std_logic lab=rep_main_mid}
C {lab_pin.sym} 6280 180 0 0 {name=l300 sig_type=std_logic lab=vb_main_int}
C {lab_pin.sym} 6320 210 0 1 {name=l301 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 180 0 1 {name=l302 sig_type=std_logic lab=vss}
T {1/60 of the main input device, 1.5 times its current density} 6360 160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 6300 360 0 0 {name=RLSM w=1e-6 l=23e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 6300 330 0 1 {name=l303 sig_type=std_logic lab=rep_main_top}
C {lab_pin.sym} 6300 390 0 1 {name=l304 sig_type=std_logic lab=vb_main_int}
T {0.3 V shift keeps MHRM saturated} 6340 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 540 0 0 {name=MNLM l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 510 0 1 {name=l305 sig_type=std_logic lab=vb_main_int}
C {lab_pin.sym} 6280 540 0 0 {name=l306 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 6320 570 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 540 0 1 {name=l308 sig_type=std_logic lab=vss}
T {50 uA level-shift current} 6360 520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 6300 720 0 0 {name=CLM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6300 690 0 1 {name=l309 sig_type=std_logic lab=vb_main_int}
C {lab_pin.sym} 6300 750 0 1 {name=l310 sig_type=std_logic lab=vss}
T {loop compensation} 6340 700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 6300 900 0 0 {name=RISM w=1e-6 l=3e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 6300 870 0 1 {name=l311 sig_type=std_logic lab=vb_main_int}
C {lab_pin.sym} 6300 930 0 1 {name=l312 sig_type=std_logic lab=vb_main}
T {isolation, 0.85 kohm, 4.3 ns with CDM} 6340 880 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 6300 1080 0 0 {name=RDMM w=10e-6 l=1e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 6300 1050 0 1 {name=l313 sig_type=std_logic lab=vb_main}
C {lab_pin.sym} 6300 1110 0 1 {name=l314 sig_type=std_logic lab=dec_main}
T {damping, about 30 ohm} 6340 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 6300 1260 0 0 {name=CDM model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6300 1230 0 1 {name=l315 sig_type=std_logic lab=dec_main}
C {lab_pin.sym} 6300 1290 0 1 {name=l316 sig_type=std_logic lab=vss}
T {5 pF AC ground} 6340 1240 0 0 0.3 0.3 {}
T {MAIN FAST CHARGE} 7160 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 0 0 0 {name=MHFC l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 -30 0 1 {name=l317 sig_type=std_logic lab=fast_main_top}
C {lab_pin.sym} 7180 0 0 0 {name=l318 sig_type=std_logic lab=vc_main}
C {lab_pin.sym} 7220 30 0 1 {name=l319 sig_type=std_logic lab=fast_main_mid}
C {lab_pin.sym} 7220 0 0 1 {name=l320 sig_type=std_logic lab=vss}
T {2x the replica} 7260 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 180 0 0 {name=MNFM l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 150 0 1 {name=l321 sig_type=std_logic lab=fast_main_mid}
C {lab_pin.sym} 7180 180 0 0 {name=l322 sig_type=std_logic lab=vb_main}
C {lab_pin.sym} 7220 210 0 1 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7220 180 0 1 {name=l324 sig_type=std_logic lab=vss}
T {2x the replica} 7260 160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 7200 360 0 0 {name=RLFM w=2e-6 l=23e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 7200 330 0 1 {name=l325 sig_type=std_logic lab=fast_main_top}
C {lab_pin.sym} 7200 390 0 1 {name=l326 sig_type=std_logic lab=fast_main_link}
T {half of RLSM} 7240 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 540 0 0 {name=MNLG l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 510 0 1 {name=l327 sig_type=std_logic lab=ls_main_fast}
C {lab_pin.sym} 7180 540 0 0 {name=l328 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 7220 570 0 1 {name=l329 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7220 540 0 1 {name=l330 sig_type=std_logic lab=vss}
T {100 uA} 7260 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 720 0 0 {name=MHLGS l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 690 0 1 {name=l331 sig_type=std_logic lab=fast_main_link}
C {lab_pin.sym} 7180 720 0 0 {name=l332 sig_type=std_logic lab=fc_pa}
C {lab_pin.sym} 7220 750 0 1 {name=l333 sig_type=std_logic lab=ls_main_fast}
C {lab_pin.sym} 7220 720 0 1 {name=l334 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 900 0 0 {name=MPLM l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 870 0 1 {name=l335 sig_type=std_logic lab=fast_main_link}
C {lab_pin.sym} 7180 900 0 0 {name=l336 sig_type=std_logic lab=fc_b}
C {lab_pin.sym} 7220 930 0 1 {name=l337 sig_type=std_logic lab=vb_main}
C {lab_pin.sym} 7220 900 0 1 {name=l338 sig_type=std_logic lab=vdd}
T {link opens ahead of the fast current} 7260 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1080 0 0 {name=MNLKM l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1050 0 1 {name=l339 sig_type=std_logic lab=fast_main_link}
C {lab_pin.sym} 7180 1080 0 0 {name=l340 sig_type=std_logic lab=fc_buf}
C {lab_pin.sym} 7220 1110 0 1 {name=l341 sig_type=std_logic lab=vb_main}
C {lab_pin.sym} 7220 1080 0 1 {name=l342 sig_type=std_logic lab=vss}
