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
C {ipin.sym} -600 -340 0 0 {name=p3 lab=xband}
C {ipin.sym} -600 -320 0 0 {name=p4 lab=bias_en}
C {ipin.sym} -600 -300 0 0 {name=p5 lab=fc}
C {opin.sym} -600 -280 0 0 {name=p6 lab=s1_g}
C {opin.sym} -600 -260 0 0 {name=p7 lab=s1_ch}
C {opin.sym} -600 -240 0 0 {name=p8 lab=s2_g}
C {opin.sym} -600 -220 0 0 {name=p9 lab=s2_ch}
C {opin.sym} -600 -200 0 0 {name=p10 lab=en_pa}
C {opin.sym} -600 -180 0 0 {name=p11 lab=en_pa_b}
C {opin.sym} -600 -160 0 0 {name=p12 lab=fc_pa}
C {opin.sym} -600 -140 0 0 {name=p13 lab=fc_pa_b}
T {XBAND SHIFTER} -40 -140 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIX l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=xband}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=xband_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNIX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=xband_b}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=xband}
C {lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MHNX1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=xband_shift_b}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=xband}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {wide, so a 1.14 V input overpowers the latch} 60 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 580 0 0 {name=MHNX2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l13 sig_type=std_logic lab=xband_shift}
C {lab_pin.sym} -20 580 0 0 {name=l14 sig_type=std_logic lab=xband_b}
C {lab_pin.sym} 20 610 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 580 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 760 0 0 {name=MHPX1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l17 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} -20 760 0 0 {name=l18 sig_type=std_logic lab=xband_shift}
C {lab_pin.sym} 20 790 0 1 {name=l19 sig_type=std_logic lab=xband_shift_b}
C {lab_pin.sym} 20 760 0 1 {name=l20 sig_type=std_logic lab=vdd_pa}
T {weak latch} 60 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 940 0 0 {name=MHPX2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l21 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} -20 940 0 0 {name=l22 sig_type=std_logic lab=xband_shift_b}
C {lab_pin.sym} 20 970 0 1 {name=l23 sig_type=std_logic lab=xband_shift}
C {lab_pin.sym} 20 940 0 1 {name=l24 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPXT l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} -20 1200 0 0 {name=l26 sig_type=std_logic lab=xband_shift}
C {lab_pin.sym} 20 1230 0 1 {name=l27 sig_type=std_logic lab=xband_mid_b}
C {lab_pin.sym} 20 1200 0 1 {name=l28 sig_type=std_logic lab=vdd_pa}
T {predriver} 60 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1350 0 0 {name=MNXT l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 1 {name=l29 sig_type=std_logic lab=xband_mid_b}
C {lab_pin.sym} -20 1350 0 0 {name=l30 sig_type=std_logic lab=xband_shift}
C {lab_pin.sym} 20 1380 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1350 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MPXC l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l33 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} -20 1500 0 0 {name=l34 sig_type=std_logic lab=xband_shift_b}
C {lab_pin.sym} 20 1530 0 1 {name=l35 sig_type=std_logic lab=xband_mid}
C {lab_pin.sym} 20 1500 0 1 {name=l36 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1650 0 0 {name=MNXC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1620 0 1 {name=l37 sig_type=std_logic lab=xband_mid}
C {lab_pin.sym} -20 1650 0 0 {name=l38 sig_type=std_logic lab=xband_shift_b}
C {lab_pin.sym} 20 1680 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1650 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPS1G l=0.4u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l41 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} -20 1800 0 0 {name=l42 sig_type=std_logic lab=xband_mid_b}
C {lab_pin.sym} 20 1830 0 1 {name=l43 sig_type=std_logic lab=s1_g}
C {lab_pin.sym} 20 1800 0 1 {name=l44 sig_type=std_logic lab=vdd_pa}
T {about 150 ohm, small against the switch RC} 60 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1950 0 0 {name=MNS1G l=0.45u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1920 0 1 {name=l45 sig_type=std_logic lab=s1_g}
C {lab_pin.sym} -20 1950 0 0 {name=l46 sig_type=std_logic lab=xband_mid_b}
C {lab_pin.sym} 20 1980 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1950 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MPS2CH l=0.4u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l49 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} -20 2100 0 0 {name=l50 sig_type=std_logic lab=xband_mid_b}
C {lab_pin.sym} 20 2130 0 1 {name=l51 sig_type=std_logic lab=s2_ch}
C {lab_pin.sym} 20 2100 0 1 {name=l52 sig_type=std_logic lab=vdd_pa}
T {about 150 ohm, small against the switch RC} 60 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2250 0 0 {name=MNS2CH l=0.45u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 1 {name=l53 sig_type=std_logic lab=s2_ch}
C {lab_pin.sym} -20 2250 0 0 {name=l54 sig_type=std_logic lab=xband_mid_b}
C {lab_pin.sym} 20 2280 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2250 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MPS1CH l=0.4u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l57 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} -20 2400 0 0 {name=l58 sig_type=std_logic lab=xband_mid}
C {lab_pin.sym} 20 2430 0 1 {name=l59 sig_type=std_logic lab=s1_ch}
C {lab_pin.sym} 20 2400 0 1 {name=l60 sig_type=std_logic lab=vdd_pa}
T {about 150 ohm, small against the switch RC} 60 2380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2550 0 0 {name=MNS1CH l=0.45u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2520 0 1 {name=l61 sig_type=std_logic lab=s1_ch}
C {lab_pin.sym} -20 2550 0 0 {name=l62 sig_type=std_logic lab=xband_mid}
C {lab_pin.sym} 20 2580 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2550 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=MPS2G l=0.4u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l65 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} -20 2700 0 0 {name=l66 sig_type=std_logic lab=xband_mid}
C {lab_pin.sym} 20 2730 0 1 {name=l67 sig_type=std_logic lab=s2_g}
C {lab_pin.sym} 20 2700 0 1 {name=l68 sig_type=std_logic lab=vdd_pa}
T {about 150 ohm, small against the switch RC} 60 2680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2850 0 0 {name=MNS2G l=0.45u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2820 0 1 {name=l69 sig_type=std_logic lab=s2_g}
C {lab_pin.sym} -20 2850 0 0 {name=l70 sig_type=std_logic lab=xband_mid}
C {lab_pin.sym} 20 2880 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2850 0 1 {name=l72 sig_type=std_logic lab=vss}
T {BIAS_EN SHIFTER} 860 -140 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPIE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l74 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 920 30 0 1 {name=l75 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 920 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MNIE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l77 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 880 150 0 0 {name=l78 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 920 180 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 150 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MHNE1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l81 sig_type=std_logic lab=bias_en_shift_b}
C {lab_pin.sym} 880 400 0 0 {name=l82 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 920 430 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l84 sig_type=std_logic lab=vss}
T {wide, so a 1.14 V input overpowers the latch} 960 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 580 0 0 {name=MHNE2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 550 0 1 {name=l85 sig_type=std_logic lab=bias_en_shift}
C {lab_pin.sym} 880 580 0 0 {name=l86 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 920 610 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 580 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 760 0 0 {name=MHPE1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 730 0 1 {name=l89 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 880 760 0 0 {name=l90 sig_type=std_logic lab=bias_en_shift}
C {lab_pin.sym} 920 790 0 1 {name=l91 sig_type=std_logic lab=bias_en_shift_b}
C {lab_pin.sym} 920 760 0 1 {name=l92 sig_type=std_logic lab=vdd_pa}
T {weak latch} 960 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 940 0 0 {name=MHPE2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 910 0 1 {name=l93 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 880 940 0 0 {name=l94 sig_type=std_logic lab=bias_en_shift_b}
C {lab_pin.sym} 920 970 0 1 {name=l95 sig_type=std_logic lab=bias_en_shift}
C {lab_pin.sym} 920 940 0 1 {name=l96 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1200 0 0 {name=MPET l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l97 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 880 1200 0 0 {name=l98 sig_type=std_logic lab=bias_en_shift}
C {lab_pin.sym} 920 1230 0 1 {name=l99 sig_type=std_logic lab=bias_en_mid_b}
C {lab_pin.sym} 920 1200 0 1 {name=l100 sig_type=std_logic lab=vdd_pa}
T {predriver} 960 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1350 0 0 {name=MNET l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1320 0 1 {name=l101 sig_type=std_logic lab=bias_en_mid_b}
C {lab_pin.sym} 880 1350 0 0 {name=l102 sig_type=std_logic lab=bias_en_shift}
C {lab_pin.sym} 920 1380 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1350 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1500 0 0 {name=MPEC l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l105 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 880 1500 0 0 {name=l106 sig_type=std_logic lab=bias_en_shift_b}
C {lab_pin.sym} 920 1530 0 1 {name=l107 sig_type=std_logic lab=bias_en_mid}
C {lab_pin.sym} 920 1500 0 1 {name=l108 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1650 0 0 {name=MNEC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1620 0 1 {name=l109 sig_type=std_logic lab=bias_en_mid}
C {lab_pin.sym} 880 1650 0 0 {name=l110 sig_type=std_logic lab=bias_en_shift_b}
C {lab_pin.sym} 920 1680 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1650 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1800 0 0 {name=MPENP l=0.4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l113 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 880 1800 0 0 {name=l114 sig_type=std_logic lab=bias_en_mid_b}
C {lab_pin.sym} 920 1830 0 1 {name=l115 sig_type=std_logic lab=en_pa}
C {lab_pin.sym} 920 1800 0 1 {name=l116 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1950 0 0 {name=MNENP l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1920 0 1 {name=l117 sig_type=std_logic lab=en_pa}
C {lab_pin.sym} 880 1950 0 0 {name=l118 sig_type=std_logic lab=bias_en_mid_b}
C {lab_pin.sym} 920 1980 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1950 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2100 0 0 {name=MPENB l=0.4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 1 {name=l121 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 880 2100 0 0 {name=l122 sig_type=std_logic lab=bias_en_mid}
C {lab_pin.sym} 920 2130 0 1 {name=l123 sig_type=std_logic lab=en_pa_b}
C {lab_pin.sym} 920 2100 0 1 {name=l124 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2250 0 0 {name=MNENB l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2220 0 1 {name=l125 sig_type=std_logic lab=en_pa_b}
C {lab_pin.sym} 880 2250 0 0 {name=l126 sig_type=std_logic lab=bias_en_mid}
C {lab_pin.sym} 920 2280 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2250 0 1 {name=l128 sig_type=std_logic lab=vss}
T {FC SHIFTER} 1760 -140 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPIF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l130 sig_type=std_logic lab=fc}
C {lab_pin.sym} 1820 30 0 1 {name=l131 sig_type=std_logic lab=fc_b}
C {lab_pin.sym} 1820 0 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MNIF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l133 sig_type=std_logic lab=fc_b}
C {lab_pin.sym} 1780 150 0 0 {name=l134 sig_type=std_logic lab=fc}
C {lab_pin.sym} 1820 180 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 150 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MHNF1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l137 sig_type=std_logic lab=fc_shift_b}
C {lab_pin.sym} 1780 400 0 0 {name=l138 sig_type=std_logic lab=fc}
C {lab_pin.sym} 1820 430 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 400 0 1 {name=l140 sig_type=std_logic lab=vss}
T {wide, so a 1.14 V input overpowers the latch} 1860 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 580 0 0 {name=MHNF2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 550 0 1 {name=l141 sig_type=std_logic lab=fc_shift}
C {lab_pin.sym} 1780 580 0 0 {name=l142 sig_type=std_logic lab=fc_b}
C {lab_pin.sym} 1820 610 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 580 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 760 0 0 {name=MHPF1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 730 0 1 {name=l145 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 1780 760 0 0 {name=l146 sig_type=std_logic lab=fc_shift}
C {lab_pin.sym} 1820 790 0 1 {name=l147 sig_type=std_logic lab=fc_shift_b}
C {lab_pin.sym} 1820 760 0 1 {name=l148 sig_type=std_logic lab=vdd_pa}
T {weak latch} 1860 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 940 0 0 {name=MHPF2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 910 0 1 {name=l149 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 1780 940 0 0 {name=l150 sig_type=std_logic lab=fc_shift_b}
C {lab_pin.sym} 1820 970 0 1 {name=l151 sig_type=std_logic lab=fc_shift}
C {lab_pin.sym} 1820 940 0 1 {name=l152 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1200 0 0 {name=MPFT l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l153 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 1780 1200 0 0 {name=l154 sig_type=std_logic lab=fc_shift}
C {lab_pin.sym} 1820 1230 0 1 {name=l155 sig_type=std_logic lab=fc_mid_b}
C {lab_pin.sym} 1820 1200 0 1 {name=l156 sig_type=std_logic lab=vdd_pa}
T {predriver} 1860 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1350 0 0 {name=MNFT l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1320 0 1 {name=l157 sig_type=std_logic lab=fc_mid_b}
C {lab_pin.sym} 1780 1350 0 0 {name=l158 sig_type=std_logic lab=fc_shift}
C {lab_pin.sym} 1820 1380 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1350 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1500 0 0 {name=MPFC l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l161 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 1780 1500 0 0 {name=l162 sig_type=std_logic lab=fc_shift_b}
C {lab_pin.sym} 1820 1530 0 1 {name=l163 sig_type=std_logic lab=fc_mid}
C {lab_pin.sym} 1820 1500 0 1 {name=l164 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1650 0 0 {name=MNFC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1620 0 1 {name=l165 sig_type=std_logic lab=fc_mid}
C {lab_pin.sym} 1780 1650 0 0 {name=l166 sig_type=std_logic lab=fc_shift_b}
C {lab_pin.sym} 1820 1680 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1650 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1800 0 0 {name=MPFCP l=0.4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l169 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 1780 1800 0 0 {name=l170 sig_type=std_logic lab=fc_mid_b}
C {lab_pin.sym} 1820 1830 0 1 {name=l171 sig_type=std_logic lab=fc_pa}
C {lab_pin.sym} 1820 1800 0 1 {name=l172 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1950 0 0 {name=MNFCP l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1920 0 1 {name=l173 sig_type=std_logic lab=fc_pa}
C {lab_pin.sym} 1780 1950 0 0 {name=l174 sig_type=std_logic lab=fc_mid_b}
C {lab_pin.sym} 1820 1980 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1950 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2100 0 0 {name=MPFCB l=0.4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 1 {name=l177 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 1780 2100 0 0 {name=l178 sig_type=std_logic lab=fc_mid}
C {lab_pin.sym} 1820 2130 0 1 {name=l179 sig_type=std_logic lab=fc_pa_b}
C {lab_pin.sym} 1820 2100 0 1 {name=l180 sig_type=std_logic lab=vdd_pa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2250 0 0 {name=MNFCB l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2220 0 1 {name=l181 sig_type=std_logic lab=fc_pa_b}
C {lab_pin.sym} 1780 2250 0 0 {name=l182 sig_type=std_logic lab=fc_mid}
C {lab_pin.sym} 1820 2280 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2250 0 1 {name=l184 sig_type=std_logic lab=vss}
