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
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MN1 l=0.33u w=2.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l49 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 880 360 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 390 0 1 {name=l51 sig_type=std_logic lab=rref_bot}
C {lab_pin.sym} 920 360 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1x side, short like the RF devices, so the current follows their gm over temperature} 960 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=MN2 l=0.33u w=10.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1080 0 0 {name=MPNS l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1050 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1080 0 0 {name=l64 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 1110 0 1 {name=l65 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 920 1080 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {100 uA, so the sink gates settle early in fc} 960 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1260 0 0 {name=MNNS l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 1 {name=l67 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 880 1260 0 0 {name=l68 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 920 1290 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1260 0 1 {name=l70 sig_type=std_logic lab=vss}
T {sink unit, 12.5 uA a finger, long for output resistance} 960 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1440 0 0 {name=MPNF l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1410 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1440 0 0 {name=l72 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 1470 0 1 {name=l73 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 920 1440 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {200 uA, so the fast sink gates settle early in fc} 960 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1620 0 0 {name=MNNF l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=MHPD l=0.4u w=45u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l127 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 2680 0 0 0 {name=l128 sig_type=std_logic lab=pgate_drv}
C {lab_pin.sym} 2720 30 0 1 {name=l129 sig_type=std_logic lab=pgate_drv}
C {lab_pin.sym} 2720 0 0 1 {name=l130 sig_type=std_logic lab=vdd_pa}
T {wide, so MHSD stays saturated with 0.2 V across it at ss} 2760 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 180 0 0 {name=MHUD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 150 0 1 {name=l131 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 2680 180 0 0 {name=l132 sig_type=std_logic lab=en_pa}
C {lab_pin.sym} 2720 210 0 1 {name=l133 sig_type=std_logic lab=pgate_drv}
C {lab_pin.sym} 2720 180 0 1 {name=l134 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 360 0 0 {name=MHSD l=0.4u w=120u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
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
T {twice the current of MHSD, fast copy} 2760 520 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1260 0 0 {name=MNKDF l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1230 0 1 {name=l155 sig_type=std_logic lab=sink_drv_fast}
C {lab_pin.sym} 2680 1260 0 0 {name=l156 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 2720 1290 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1260 0 1 {name=l158 sig_type=std_logic lab=vss}
T {as MNKD} 2760 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1440 0 0 {name=MNKXF l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1980 0 0 {name=MNKD l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1950 0 1 {name=l171 sig_type=std_logic lab=sink_drv}
C {lab_pin.sym} 2680 1980 0 0 {name=l172 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 2720 2010 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1980 0 1 {name=l174 sig_type=std_logic lab=vss}
T {8 units for S} 2760 1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2160 0 0 {name=MNKX l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2130 0 1 {name=l175 sig_type=std_logic lab=sink_drv_x}
C {lab_pin.sym} 2680 2160 0 0 {name=l176 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 2720 2190 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 2160 0 1 {name=l178 sig_type=std_logic lab=vss}
T {2 more for X} 2760 2140 0 0 0.3 0.3 {}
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
T {one 5 um finger, 1/36 of the driver cascode} 3660 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 180 0 0 {name=MNRD l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 150 0 1 {name=l187 sig_type=std_logic lab=rep_drv_mid}
C {lab_pin.sym} 3580 180 0 0 {name=l188 sig_type=std_logic lab=vb_drv_int}
C {lab_pin.sym} 3620 210 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 180 0 1 {name=l190 sig_type=std_logic lab=vss}
T {one 5 um finger, 1/36 of the driver input device} 3660 160 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 0 0 0 {name=MHPM l=0.4u w=240u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=l3001 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 5380 0 0 0 {name=l3002 sig_type=std_logic lab=pgate_main}
C {lab_pin.sym} 5420 30 0 1 {name=l3003 sig_type=std_logic lab=pgate_main}
C {lab_pin.sym} 5420 0 0 1 {name=l3004 sig_type=std_logic lab=vdd_pa}
T {wide, so MHSM stays saturated with 0.2 V across it at ss} 5460 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 180 0 0 {name=MHUM l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 150 0 1 {name=l3005 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 5380 180 0 0 {name=l3006 sig_type=std_logic lab=en_pa}
C {lab_pin.sym} 5420 210 0 1 {name=l3007 sig_type=std_logic lab=pgate_main}
C {lab_pin.sym} 5420 180 0 1 {name=l3008 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 360 0 0 {name=MHSM l=0.4u w=240u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 330 0 1 {name=l3009 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 5380 360 0 0 {name=l3010 sig_type=std_logic lab=pgate_main}
C {lab_pin.sym} 5420 390 0 1 {name=l3011 sig_type=std_logic lab=rep_main_top}
C {lab_pin.sym} 5420 360 0 1 {name=l3012 sig_type=std_logic lab=vdd_pa}
T {1:1, replica plus level-shift current} 5460 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 540 0 0 {name=MHFM l=0.4u w=640u ng=128 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 510 0 1 {name=l3013 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 5380 540 0 0 {name=l3014 sig_type=std_logic lab=pgate_main_fast}
C {lab_pin.sym} 5420 570 0 1 {name=l3015 sig_type=std_logic lab=fast_main_top}
C {lab_pin.sym} 5420 540 0 1 {name=l3016 sig_type=std_logic lab=vdd_pa}
T {eight times the current of MHSM, fast copy} 5460 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 720 0 0 {name=MHPMF l=0.4u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 690 0 1 {name=l3017 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 5380 720 0 0 {name=l3018 sig_type=std_logic lab=pgate_main_fast}
C {lab_pin.sym} 5420 750 0 1 {name=l3019 sig_type=std_logic lab=pgate_main_fast}
C {lab_pin.sym} 5420 720 0 1 {name=l3020 sig_type=std_logic lab=vdd_pa}
T {own diode, so no switch drops the fast current} 5460 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 900 0 0 {name=MHUMF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 870 0 1 {name=l3021 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 5380 900 0 0 {name=l3022 sig_type=std_logic lab=fc_pa}
C {lab_pin.sym} 5420 930 0 1 {name=l3023 sig_type=std_logic lab=pgate_main_fast}
C {lab_pin.sym} 5420 900 0 1 {name=l3024 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 1080 0 0 {name=MHKMF l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1050 0 1 {name=l3025 sig_type=std_logic lab=pgate_main_fast}
C {lab_pin.sym} 5380 1080 0 0 {name=l3026 sig_type=std_logic lab=fc_pa}
C {lab_pin.sym} 5420 1110 0 1 {name=l3027 sig_type=std_logic lab=sink_main_fast}
C {lab_pin.sym} 5420 1080 0 1 {name=l3028 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1260 0 0 {name=MNKMF l=1u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1230 0 1 {name=l3029 sig_type=std_logic lab=sink_main_fast}
C {lab_pin.sym} 5380 1260 0 0 {name=l3030 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 5420 1290 0 1 {name=l3031 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 1260 0 1 {name=l3032 sig_type=std_logic lab=vss}
T {15 units for S, 8x replica plus 16x level shift} 5460 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1440 0 0 {name=MNKMFX l=1u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1410 0 1 {name=l3033 sig_type=std_logic lab=sink_main_fast_x}
C {lab_pin.sym} 5380 1440 0 0 {name=l3034 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 5420 1470 0 1 {name=l3035 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 1440 0 1 {name=l3036 sig_type=std_logic lab=vss}
T {18 more for X} 5460 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1620 0 0 {name=MNKMFXS l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1590 0 1 {name=l3037 sig_type=std_logic lab=sink_main_fast}
C {lab_pin.sym} 5380 1620 0 0 {name=l3038 sig_type=std_logic lab=drv_hi}
C {lab_pin.sym} 5420 1650 0 1 {name=l3039 sig_type=std_logic lab=sink_main_fast_x}
C {lab_pin.sym} 5420 1620 0 1 {name=l3040 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 1800 0 0 {name=MHKM l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1770 0 1 {name=l3041 sig_type=std_logic lab=pgate_main}
C {lab_pin.sym} 5380 1800 0 0 {name=l3042 sig_type=std_logic lab=en_pa}
C {lab_pin.sym} 5420 1830 0 1 {name=l3043 sig_type=std_logic lab=sink_main}
C {lab_pin.sym} 5420 1800 0 1 {name=l3044 sig_type=std_logic lab=vss}
T {keeps vdd_pa off the lv sinks} 5460 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1980 0 0 {name=MNKM l=1u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1950 0 1 {name=l3045 sig_type=std_logic lab=sink_main}
C {lab_pin.sym} 5380 1980 0 0 {name=l3046 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 5420 2010 0 1 {name=l3047 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 1980 0 1 {name=l3048 sig_type=std_logic lab=vss}
T {11 units for S, 4.8 mA a side at tt. Each unit adds about 1.2 dB of S gain and costs about half a point of S PAE.} 5460 1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 2160 0 0 {name=MNKMX l=1u w=38u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 2130 0 1 {name=l3049 sig_type=std_logic lab=sink_main_x}
C {lab_pin.sym} 5380 2160 0 0 {name=l3050 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 5420 2190 0 1 {name=l3051 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 2160 0 1 {name=l3052 sig_type=std_logic lab=vss}
T {19 more for X, 21 mA a side at tt} 5460 2140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 2340 0 0 {name=MNKMXS l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 2310 0 1 {name=l3053 sig_type=std_logic lab=sink_main}
C {lab_pin.sym} 5380 2340 0 0 {name=l3054 sig_type=std_logic lab=drv_hi}
C {lab_pin.sym} 5420 2370 0 1 {name=l3055 sig_type=std_logic lab=sink_main_x}
C {lab_pin.sym} 5420 2340 0 1 {name=l3056 sig_type=std_logic lab=vss}
T {MAIN REPLICA} 6260 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 0 0 0 {name=MHRM l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 1 {name=l3057 sig_type=std_logic lab=rep_main_top}
C {lab_pin.sym} 6280 0 0 0 {name=l3058 sig_type=std_logic lab=vc_main}
C {lab_pin.sym} 6320 30 0 1 {name=l3059 sig_type=std_logic lab=rep_main_mid}
C {lab_pin.sym} 6320 0 0 1 {name=l3060 sig_type=std_logic lab=vss}
T {one 10 um finger, 1/60 of the main cascode} 6360 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 180 0 0 {name=MNRM l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 150 0 1 {name=l3061 sig_type=std_logic lab=rep_main_mid}
C {lab_pin.sym} 6280 180 0 0 {name=l3062 sig_type=std_logic lab=vb_main_int}
C {lab_pin.sym} 6320 210 0 1 {name=l3063 sig_type=std_logic lab=rep_main_src}
C {lab_pin.sym} 6320 180 0 1 {name=l3064 sig_type=std_logic lab=vss}
T {one 5 um finger, 1/60 of the main input device} 6360 160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 6300 360 0 0 {name=RSRM w=6e-6 l=2e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 6300 330 0 1 {name=l3065 sig_type=std_logic lab=rep_main_src}
C {lab_pin.sym} 6300 390 0 1 {name=l3066 sig_type=std_logic lab=vss}
T {85 ohm, 120 times the 0.71 ohm of the src_main wires, which carry both sides} 6340 340 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 6300 540 0 0 {name=RLSM w=1e-6 l=36e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 6300 510 0 1 {name=l3067 sig_type=std_logic lab=rep_main_top}
C {lab_pin.sym} 6300 570 0 1 {name=l3068 sig_type=std_logic lab=vb_main_int}
T {0.6 V shift in S, 0.35 V in X, keeps MHRM saturated} 6340 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 720 0 0 {name=MNLM l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 690 0 1 {name=l3069 sig_type=std_logic lab=vb_main_int}
C {lab_pin.sym} 6280 720 0 0 {name=l3070 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 6320 750 0 1 {name=l3071 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 720 0 1 {name=l3072 sig_type=std_logic lab=vss}
T {37.5 uA level-shift current} 6360 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 900 0 0 {name=MNLMS l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 870 0 1 {name=l3073 sig_type=std_logic lab=ls_main}
C {lab_pin.sym} 6280 900 0 0 {name=l3074 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 6320 930 0 1 {name=l3075 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 900 0 1 {name=l3076 sig_type=std_logic lab=vss}
T {25 uA more in S, where the common source sits near 0.9 V} 6360 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 1080 0 0 {name=MNLMSS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 1050 0 1 {name=l3077 sig_type=std_logic lab=vb_main_int}
C {lab_pin.sym} 6280 1080 0 0 {name=l3078 sig_type=std_logic lab=drv_hi_b}
C {lab_pin.sym} 6320 1110 0 1 {name=l3079 sig_type=std_logic lab=ls_main}
C {lab_pin.sym} 6320 1080 0 1 {name=l3080 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 6300 1260 0 0 {name=CLM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6300 1230 0 1 {name=l3081 sig_type=std_logic lab=vb_main_int}
C {lab_pin.sym} 6300 1290 0 1 {name=l3082 sig_type=std_logic lab=vss}
T {loop compensation} 6340 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 6300 1440 0 0 {name=RISM w=1e-6 l=3e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 6300 1410 0 1 {name=l3083 sig_type=std_logic lab=vb_main_int}
C {lab_pin.sym} 6300 1470 0 1 {name=l3084 sig_type=std_logic lab=vb_main}
T {isolation, 0.85 kohm, 4.3 ns with CDM} 6340 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 6300 1620 0 0 {name=RDMM w=10e-6 l=1e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 6300 1590 0 1 {name=l3085 sig_type=std_logic lab=vb_main}
C {lab_pin.sym} 6300 1650 0 1 {name=l3086 sig_type=std_logic lab=dec_main}
T {damping, about 30 ohm} 6340 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 6300 1800 0 0 {name=CDM model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6300 1770 0 1 {name=l3087 sig_type=std_logic lab=dec_main}
C {lab_pin.sym} 6300 1830 0 1 {name=l3088 sig_type=std_logic lab=vss}
T {5 pF AC ground} 6340 1780 0 0 0.3 0.3 {}
T {MAIN FAST CHARGE} 7160 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 0 0 0 {name=MHFC l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 -30 0 1 {name=l3089 sig_type=std_logic lab=fast_main_top}
C {lab_pin.sym} 7180 0 0 0 {name=l3090 sig_type=std_logic lab=vc_main}
C {lab_pin.sym} 7220 30 0 1 {name=l3091 sig_type=std_logic lab=fast_main_mid}
C {lab_pin.sym} 7220 0 0 1 {name=l3092 sig_type=std_logic lab=vss}
T {8x the replica} 7260 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 180 0 0 {name=MNFM l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 150 0 1 {name=l3093 sig_type=std_logic lab=fast_main_mid}
C {lab_pin.sym} 7180 180 0 0 {name=l3094 sig_type=std_logic lab=vb_main}
C {lab_pin.sym} 7220 210 0 1 {name=l3095 sig_type=std_logic lab=fast_main_src}
C {lab_pin.sym} 7220 180 0 1 {name=l3096 sig_type=std_logic lab=vss}
T {8x the replica} 7260 160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 7200 360 0 0 {name=RSFM w=48e-6 l=2e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 7200 330 0 1 {name=l3097 sig_type=std_logic lab=fast_main_src}
C {lab_pin.sym} 7200 390 0 1 {name=l3098 sig_type=std_logic lab=vss}
T {eighth of RSRM} 7240 340 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 7200 540 0 0 {name=RLFM w=16e-6 l=36e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 7200 510 0 1 {name=l3099 sig_type=std_logic lab=fast_main_top}
C {lab_pin.sym} 7200 570 0 1 {name=l3100 sig_type=std_logic lab=fast_main_link}
T {sixteenth of RLSM, so it does not throttle the charge current} 7240 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 720 0 0 {name=MNLG l=1u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 690 0 1 {name=l3101 sig_type=std_logic lab=ls_main_fast}
C {lab_pin.sym} 7180 720 0 0 {name=l3102 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 7220 750 0 1 {name=l3103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7220 720 0 1 {name=l3104 sig_type=std_logic lab=vss}
T {600 uA, 16x MNLM} 7260 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 900 0 0 {name=MNLGS l=1u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 870 0 1 {name=l3105 sig_type=std_logic lab=ls_main_fast_s}
C {lab_pin.sym} 7180 900 0 0 {name=l3106 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 7220 930 0 1 {name=l3107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7220 900 0 1 {name=l3108 sig_type=std_logic lab=vss}
T {16x MNLMS} 7260 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1080 0 0 {name=MNLGSS l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1050 0 1 {name=l3109 sig_type=std_logic lab=ls_main_fast}
C {lab_pin.sym} 7180 1080 0 0 {name=l3110 sig_type=std_logic lab=drv_hi_b}
C {lab_pin.sym} 7220 1110 0 1 {name=l3111 sig_type=std_logic lab=ls_main_fast_s}
C {lab_pin.sym} 7220 1080 0 1 {name=l3112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 1260 0 0 {name=MHLGS l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1230 0 1 {name=l3113 sig_type=std_logic lab=fast_main_link}
C {lab_pin.sym} 7180 1260 0 0 {name=l3114 sig_type=std_logic lab=fc_pa}
C {lab_pin.sym} 7220 1290 0 1 {name=l3115 sig_type=std_logic lab=ls_main_fast}
C {lab_pin.sym} 7220 1260 0 1 {name=l3116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 1440 0 0 {name=MPLM l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 1410 0 1 {name=l3117 sig_type=std_logic lab=fast_main_link}
C {lab_pin.sym} 7180 1440 0 0 {name=l3118 sig_type=std_logic lab=fc_b}
C {lab_pin.sym} 7220 1470 0 1 {name=l3119 sig_type=std_logic lab=vb_main}
C {lab_pin.sym} 7220 1440 0 1 {name=l3120 sig_type=std_logic lab=vdd}
T {link opens ahead of the fast current} 7260 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1620 0 0 {name=MNLKM l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1590 0 1 {name=l3121 sig_type=std_logic lab=fast_main_link}
C {lab_pin.sym} 7180 1620 0 0 {name=l3122 sig_type=std_logic lab=fc_buf}
C {lab_pin.sym} 7220 1650 0 1 {name=l3123 sig_type=std_logic lab=vb_main}
C {lab_pin.sym} 7220 1620 0 1 {name=l3124 sig_type=std_logic lab=vss}
T {COMMON-GATE BIAS (VDD_IO)} 8060 -120 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8100 0 0 0 {name=MNKI l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 -30 0 1 {name=l3125 sig_type=std_logic lab=sink_io}
C {lab_pin.sym} 8080 0 0 0 {name=l3126 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 8120 30 0 1 {name=l3127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8120 0 0 1 {name=l3128 sig_type=std_logic lab=vss}
T {50 uA} 8160 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8100 180 0 0 {name=MHKI l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 150 0 1 {name=l3129 sig_type=std_logic lab=pgate_io}
C {lab_pin.sym} 8080 180 0 0 {name=l3130 sig_type=std_logic lab=en_pa}
C {lab_pin.sym} 8120 210 0 1 {name=l3131 sig_type=std_logic lab=sink_io}
C {lab_pin.sym} 8120 180 0 1 {name=l3132 sig_type=std_logic lab=vss}
T {keeps vdd_io off the lv sink} 8160 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8100 360 0 0 {name=MHPI l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8120 330 0 1 {name=l3133 sig_type=std_logic lab=vdd_io}
C {lab_pin.sym} 8080 360 0 0 {name=l3134 sig_type=std_logic lab=pgate_io}
C {lab_pin.sym} 8120 390 0 1 {name=l3135 sig_type=std_logic lab=pgate_io}
C {lab_pin.sym} 8120 360 0 1 {name=l3136 sig_type=std_logic lab=vdd_io}
C {sg13g2_pr/sg13_hv_pmos.sym} 8100 540 0 0 {name=MHSI l=0.4u w=65u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8120 510 0 1 {name=l3137 sig_type=std_logic lab=vdd_io}
C {lab_pin.sym} 8080 540 0 0 {name=l3138 sig_type=std_logic lab=pgate_io}
C {lab_pin.sym} 8120 570 0 1 {name=l3139 sig_type=std_logic lab=vc_main}
C {lab_pin.sym} 8120 540 0 1 {name=l3140 sig_type=std_logic lab=vdd_io}
T {0.4 mA, steps vc_main by 0.5 V into 7 pF in about 9 ns} 8160 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8100 720 0 0 {name=MHRC l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 690 0 1 {name=l3141 sig_type=std_logic lab=vc_main}
C {lab_pin.sym} 8080 720 0 0 {name=l3142 sig_type=std_logic lab=vc_main}
C {lab_pin.sym} 8120 750 0 1 {name=l3143 sig_type=std_logic lab=stack_top}
C {lab_pin.sym} 8120 720 0 1 {name=l3144 sig_type=std_logic lab=vss}
T {replica of the main cascode near threshold, 1 uA/um, same 10 um fingers} 8160 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8100 900 0 0 {name=MNSTK1 l=0.3u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 870 0 1 {name=l3145 sig_type=std_logic lab=stack_top}
C {lab_pin.sym} 8080 900 0 0 {name=l3146 sig_type=std_logic lab=stack_top}
C {lab_pin.sym} 8120 930 0 1 {name=l3147 sig_type=std_logic lab=stack_mid}
C {lab_pin.sym} 8120 900 0 1 {name=l3148 sig_type=std_logic lab=vss}
T {two diodes of about 0.48 V, whose drop under the reference current barely moves with temperature} 8160 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8100 1080 0 0 {name=MNSTK2 l=0.3u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 1050 0 1 {name=l3149 sig_type=std_logic lab=stack_mid}
C {lab_pin.sym} 8080 1080 0 0 {name=l3150 sig_type=std_logic lab=stack_mid}
C {lab_pin.sym} 8120 1110 0 1 {name=l3151 sig_type=std_logic lab=stack_bot}
C {lab_pin.sym} 8120 1080 0 1 {name=l3152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8100 1260 0 0 {name=MNSTE l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 1230 0 1 {name=l3153 sig_type=std_logic lab=stack_bot}
C {lab_pin.sym} 8080 1260 0 0 {name=l3154 sig_type=std_logic lab=bias_en_buf}
C {lab_pin.sym} 8120 1290 0 1 {name=l3155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8120 1260 0 1 {name=l3156 sig_type=std_logic lab=vss}
T {opens the stack asleep, so vdd_pa drives no current through MHRC} 8160 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8100 1440 0 0 {name=MHHS l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 1410 0 1 {name=l3157 sig_type=std_logic lab=vc_main}
C {lab_pin.sym} 8080 1440 0 0 {name=l3158 sig_type=std_logic lab=hold_g}
C {lab_pin.sym} 8120 1470 0 1 {name=l3159 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 8120 1440 0 1 {name=l3160 sig_type=std_logic lab=vss}
T {holds vc_main at vdd_pa asleep and with vdd absent} 8160 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8100 1620 0 0 {name=MHHR l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 1590 0 1 {name=l3161 sig_type=std_logic lab=hold_g}
C {lab_pin.sym} 8080 1620 0 0 {name=l3162 sig_type=std_logic lab=bias_en_buf}
C {lab_pin.sym} 8120 1650 0 1 {name=l3163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8120 1620 0 1 {name=l3164 sig_type=std_logic lab=vss}
T {releases MHHS only when bias_en is driven from vdd} 8160 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 8100 1800 0 0 {name=RHG w=0.5e-6 l=25e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 8100 1770 0 1 {name=l3165 sig_type=std_logic lab=vdd_io}
C {lab_pin.sym} 8100 1830 0 1 {name=l3166 sig_type=std_logic lab=hold_g}
T {about 68 kohm, 50 uA while awake, so hold_g rises within a few ns at sleep} 8140 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8100 1980 0 0 {name=MHCM l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 1950 0 1 {name=l3167 sig_type=std_logic lab=vb_main}
C {lab_pin.sym} 8080 1980 0 0 {name=l3168 sig_type=std_logic lab=hold_g}
C {lab_pin.sym} 8120 2010 0 1 {name=l3169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8120 1980 0 1 {name=l3170 sig_type=std_logic lab=vss}
T {with vdd absent the vdd_pa-side enables float high, so hold_g also clamps vb_main} 8160 1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8100 2160 0 0 {name=MHCD l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 2130 0 1 {name=l3171 sig_type=std_logic lab=vb_drv}
C {lab_pin.sym} 8080 2160 0 0 {name=l3172 sig_type=std_logic lab=hold_g}
C {lab_pin.sym} 8120 2190 0 1 {name=l3173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8120 2160 0 1 {name=l3174 sig_type=std_logic lab=vss}
T {and vb_drv} 8160 2140 0 0 0.3 0.3 {}
