v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -40 500 -40 {}
N -100 0 100 0 {}
N -100 205 60 205 {}
N -100 420 100 420 {}
N -100 760 500 760 {}
N -100 800 100 800 {}
N -100 1005 60 1005 {}
N -100 1220 100 1220 {}
N -100 1560 500 1560 {}
N -100 1600 100 1600 {}
N -100 1805 60 1805 {}
N -100 2020 100 2020 {}
N 60 110 60 205 {}
N 60 205 60 300 {}
N 60 910 60 1005 {}
N 60 1005 60 1100 {}
N 60 1710 60 1805 {}
N 60 1805 60 1900 {}
N 100 0 100 80 {}
N 100 0 200 0 {}
N 100 80 100 110 {}
N 100 140 100 200 {}
N 100 200 100 270 {}
N 100 300 100 330 {}
N 100 330 100 420 {}
N 100 420 500 420 {}
N 100 800 100 880 {}
N 100 800 200 800 {}
N 100 880 100 910 {}
N 100 940 100 1000 {}
N 100 1000 100 1070 {}
N 100 1100 100 1130 {}
N 100 1130 100 1220 {}
N 100 1220 500 1220 {}
N 100 1600 100 1680 {}
N 100 1600 200 1600 {}
N 100 1680 100 1710 {}
N 100 1740 100 1800 {}
N 100 1800 100 1870 {}
N 100 1900 100 1930 {}
N 100 1930 100 2020 {}
N 100 2020 500 2020 {}
N 500 -40 500 80 {}
N 500 -40 800 -40 {}
N 500 80 500 110 {}
N 500 140 500 190 {}
N 500 190 500 270 {}
N 500 190 590 190 {}
N 500 300 500 330 {}
N 500 330 500 420 {}
N 500 420 800 420 {}
N 500 760 500 880 {}
N 500 760 800 760 {}
N 500 880 500 910 {}
N 500 940 500 990 {}
N 500 990 500 1070 {}
N 500 990 590 990 {}
N 500 1100 500 1130 {}
N 500 1130 500 1220 {}
N 500 1220 800 1220 {}
N 500 1560 500 1680 {}
N 500 1560 800 1560 {}
N 500 1680 500 1710 {}
N 500 1740 500 1790 {}
N 500 1790 500 1870 {}
N 500 1790 590 1790 {}
N 500 1900 500 1930 {}
N 500 1930 500 2020 {}
N 500 2020 800 2020 {}
N 540 110 650 110 {}
N 540 910 650 910 {}
N 540 1710 650 1710 {}
N 590 190 690 190 {}
N 590 990 690 990 {}
N 590 1790 690 1790 {}
N 650 110 650 220 {}
N 650 220 800 220 {}
N 650 910 650 1020 {}
N 650 1020 800 1020 {}
N 650 1710 650 1820 {}
N 650 1820 800 1820 {}
N 690 110 690 190 {}
N 690 110 760 110 {}
N 690 910 690 990 {}
N 690 910 760 910 {}
N 690 1710 690 1790 {}
N 690 1710 760 1710 {}
N 800 -40 800 80 {}
N 800 -40 1100 -40 {}
N 800 80 800 110 {}
N 800 140 800 220 {}
N 800 220 800 270 {}
N 800 220 930 220 {}
N 800 300 800 330 {}
N 800 330 800 420 {}
N 800 420 1100 420 {}
N 800 760 800 880 {}
N 800 760 1100 760 {}
N 800 880 800 910 {}
N 800 940 800 1020 {}
N 800 1020 800 1070 {}
N 800 1020 930 1020 {}
N 800 1100 800 1130 {}
N 800 1130 800 1220 {}
N 800 1220 1100 1220 {}
N 800 1560 800 1680 {}
N 800 1560 1100 1560 {}
N 800 1680 800 1710 {}
N 800 1740 800 1820 {}
N 800 1820 800 1870 {}
N 800 1820 930 1820 {}
N 800 1900 800 1930 {}
N 800 1930 800 2020 {}
N 800 2020 1100 2020 {}
N 930 220 1060 220 {}
N 930 1020 1060 1020 {}
N 930 1820 1060 1820 {}
N 1060 110 1060 220 {}
N 1060 220 1060 300 {}
N 1060 910 1060 1020 {}
N 1060 1020 1060 1100 {}
N 1060 1710 1060 1820 {}
N 1060 1820 1060 1900 {}
N 1100 -40 1100 80 {}
N 1100 -40 1400 -40 {}
N 1100 80 1100 110 {}
N 1100 140 1100 205 {}
N 1100 205 1100 270 {}
N 1100 205 1230 205 {}
N 1100 300 1100 330 {}
N 1100 330 1100 420 {}
N 1100 420 1400 420 {}
N 1100 760 1100 880 {}
N 1100 760 1400 760 {}
N 1100 880 1100 910 {}
N 1100 940 1100 1005 {}
N 1100 1005 1100 1070 {}
N 1100 1005 1230 1005 {}
N 1100 1100 1100 1130 {}
N 1100 1130 1100 1220 {}
N 1100 1220 1400 1220 {}
N 1100 1560 1100 1680 {}
N 1100 1560 1400 1560 {}
N 1100 1680 1100 1710 {}
N 1100 1740 1100 1805 {}
N 1100 1805 1100 1870 {}
N 1100 1805 1230 1805 {}
N 1100 1900 1100 1930 {}
N 1100 1930 1100 2020 {}
N 1100 2020 1400 2020 {}
N 1230 205 1360 205 {}
N 1230 1005 1360 1005 {}
N 1230 1805 1360 1805 {}
N 1360 110 1360 205 {}
N 1360 205 1360 300 {}
N 1360 910 1360 1005 {}
N 1360 1005 1360 1100 {}
N 1360 1710 1360 1805 {}
N 1360 1805 1360 1900 {}
N 1400 -40 1400 80 {}
N 1400 -40 1700 -40 {}
N 1400 80 1400 110 {}
N 1400 140 1400 205 {}
N 1400 205 1400 270 {}
N 1400 205 1500 205 {}
N 1400 300 1400 330 {}
N 1400 330 1400 420 {}
N 1400 420 1700 420 {}
N 1400 760 1400 880 {}
N 1400 760 1700 760 {}
N 1400 880 1400 910 {}
N 1400 940 1400 1005 {}
N 1400 1005 1400 1070 {}
N 1400 1005 1500 1005 {}
N 1400 1100 1400 1130 {}
N 1400 1130 1400 1220 {}
N 1400 1220 1700 1220 {}
N 1400 1560 1400 1680 {}
N 1400 1560 1700 1560 {}
N 1400 1680 1400 1710 {}
N 1400 1740 1400 1805 {}
N 1400 1805 1400 1870 {}
N 1400 1805 1500 1805 {}
N 1400 1900 1400 1930 {}
N 1400 1930 1400 2020 {}
N 1400 2020 1700 2020 {}
N 1660 110 1660 200 {}
N 1660 200 1660 300 {}
N 1660 910 1660 1000 {}
N 1660 1000 1660 1100 {}
N 1660 1710 1660 1800 {}
N 1660 1800 1660 1900 {}
N 1700 -40 1700 80 {}
N 1700 -40 2000 -40 {}
N 1700 80 1700 110 {}
N 1700 140 1700 205 {}
N 1700 205 1700 270 {}
N 1700 205 1800 205 {}
N 1700 300 1700 330 {}
N 1700 330 1700 420 {}
N 1700 420 2000 420 {}
N 1700 760 1700 880 {}
N 1700 760 2000 760 {}
N 1700 880 1700 910 {}
N 1700 940 1700 1005 {}
N 1700 1005 1700 1070 {}
N 1700 1005 1830 1005 {}
N 1700 1100 1700 1130 {}
N 1700 1130 1700 1220 {}
N 1700 1220 2000 1220 {}
N 1700 1560 1700 1680 {}
N 1700 1560 2000 1560 {}
N 1700 1680 1700 1710 {}
N 1700 1740 1700 1805 {}
N 1700 1805 1700 1870 {}
N 1700 1805 1830 1805 {}
N 1700 1900 1700 1930 {}
N 1700 1930 1700 2020 {}
N 1700 2020 2000 2020 {}
N 1830 1005 1960 1005 {}
N 1830 1805 1960 1805 {}
N 1960 110 1960 200 {}
N 1960 200 1960 300 {}
N 1960 910 1960 1005 {}
N 1960 1005 1960 1100 {}
N 1960 1710 1960 1805 {}
N 1960 1805 1960 1900 {}
N 2000 -40 2000 80 {}
N 2000 -40 2300 -40 {}
N 2000 80 2000 110 {}
N 2000 140 2000 205 {}
N 2000 205 2000 270 {}
N 2000 205 2130 205 {}
N 2000 300 2000 330 {}
N 2000 330 2000 420 {}
N 2000 420 2300 420 {}
N 2000 760 2000 880 {}
N 2000 760 2200 760 {}
N 2000 880 2000 910 {}
N 2000 940 2000 1005 {}
N 2000 1005 2000 1070 {}
N 2000 1005 2100 1005 {}
N 2000 1100 2000 1130 {}
N 2000 1130 2000 1220 {}
N 2000 1220 2200 1220 {}
N 2000 1560 2000 1680 {}
N 2000 1560 2200 1560 {}
N 2000 1680 2000 1710 {}
N 2000 1740 2000 1805 {}
N 2000 1805 2000 1870 {}
N 2000 1805 2100 1805 {}
N 2000 1900 2000 1930 {}
N 2000 1930 2000 2020 {}
N 2000 2020 2200 2020 {}
N 2130 205 2260 205 {}
N 2260 110 2260 205 {}
N 2260 205 2260 300 {}
N 2300 -40 2300 80 {}
N 2300 -40 2600 -40 {}
N 2300 80 2300 110 {}
N 2300 140 2300 205 {}
N 2300 205 2300 270 {}
N 2300 205 2400 205 {}
N 2300 300 2300 330 {}
N 2300 330 2300 420 {}
N 2300 420 2600 420 {}
N 2560 110 2560 200 {}
N 2560 200 2560 300 {}
N 2600 -40 2600 80 {}
N 2600 -40 2800 -40 {}
N 2600 80 2600 110 {}
N 2600 140 2600 205 {}
N 2600 205 2600 270 {}
N 2600 205 2700 205 {}
N 2600 300 2600 330 {}
N 2600 330 2600 420 {}
N 2600 420 2800 420 {}
C {iopin.sym} -100 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} -100 -40 0 1 {name=p1 lab=vdd_pa}
C {iopin.sym} -100 -120 0 1 {name=p_io lab=vdd_io}
C {iopin.sym} -100 420 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 205 0 0 {name=p3 lab=xband}
C {ipin.sym} -100 1005 0 0 {name=p4 lab=bias_en}
C {ipin.sym} -100 1805 0 0 {name=p5 lab=fc}
C {opin.sym} 1500 205 0 0 {name=p6 lab=s1_g}
C {opin.sym} 2400 205 0 0 {name=p7 lab=s1_ch}
C {opin.sym} 2700 205 0 0 {name=p8 lab=s2_g}
C {opin.sym} 1800 205 0 0 {name=p9 lab=s2_ch}
C {opin.sym} 1500 1005 0 0 {name=p10 lab=en_pa}
C {opin.sym} 2100 1005 0 0 {name=p11 lab=en_pa_b}
C {opin.sym} 1500 1805 0 0 {name=p12 lab=fc_pa}
C {opin.sym} 2100 1805 0 0 {name=p13 lab=fc_pa_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 110 0 0 {name=MPIX l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 300 0 0 {name=MNIX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 300 0 1 {name=MHNX1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 300 0 0 {name=MHNX2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 110 0 1 {name=MHPX1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 110 0 0 {name=MHPX2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 110 0 0 {name=MPXT l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 300 0 0 {name=MNXT l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 110 0 0 {name=MPXC l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 300 0 0 {name=MNXC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 110 0 0 {name=MPS1G l=0.4u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 300 0 0 {name=MNS1G l=0.45u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 110 0 0 {name=MPS2CH l=0.4u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 300 0 0 {name=MNS2CH l=0.45u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 110 0 0 {name=MPS1CH l=0.4u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 300 0 0 {name=MNS1CH l=0.45u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 110 0 0 {name=MPS2G l=0.4u w=90u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 300 0 0 {name=MNS2G l=0.45u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 910 0 0 {name=MPIE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1100 0 0 {name=MNIE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1100 0 1 {name=MHNE1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1100 0 0 {name=MHNE2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 910 0 1 {name=MHPE1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 910 0 0 {name=MHPE2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 910 0 0 {name=MPET l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1100 0 0 {name=MNET l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 910 0 0 {name=MPEC l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1100 0 0 {name=MNEC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 910 0 0 {name=MPENP l=0.4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1100 0 0 {name=MNENP l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 910 0 0 {name=MPENB l=0.4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 1100 0 0 {name=MNENB l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1710 0 0 {name=MPIF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1900 0 0 {name=MNIF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1900 0 1 {name=MHNF1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1900 0 0 {name=MHNF2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1710 0 1 {name=MHPF1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1710 0 0 {name=MHPF2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1710 0 0 {name=MPFT l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1900 0 0 {name=MNFT l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1710 0 0 {name=MPFC l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1900 0 0 {name=MNFC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1710 0 0 {name=MPFCP l=0.4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1900 0 0 {name=MNFCP l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 1710 0 0 {name=MPFCB l=0.4u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 1900 0 0 {name=MNFCB l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 760 0 0 {name=l1 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} -100 800 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 1220 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 1560 0 0 {name=l4 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} -100 1600 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 2020 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 200 0 0 {name=l7 sig_type=std_logic lab=xband_b}
C {lab_wire.sym} 590 190 0 0 {name=l8 sig_type=std_logic lab=xband_shift_b}
C {lab_wire.sym} 930 220 0 0 {name=l9 sig_type=std_logic lab=xband_shift}
C {lab_pin.sym} 540 300 0 1 {name=l10 sig_type=std_logic lab=xband}
C {lab_pin.sym} 760 300 0 0 {name=l11 sig_type=std_logic lab=xband_b}
C {lab_wire.sym} 1230 205 0 0 {name=l12 sig_type=std_logic lab=xband_mid_b}
C {lab_wire.sym} 1660 200 0 0 {name=l13 sig_type=std_logic lab=xband_mid_b}
C {lab_wire.sym} 2130 205 0 0 {name=l14 sig_type=std_logic lab=xband_mid}
C {lab_wire.sym} 1960 200 0 0 {name=l15 sig_type=std_logic lab=xband_shift_b}
C {lab_wire.sym} 2560 200 0 0 {name=l16 sig_type=std_logic lab=xband_mid}
C {lab_wire.sym} 100 1000 0 0 {name=l17 sig_type=std_logic lab=bias_en_b}
C {lab_wire.sym} 590 990 0 0 {name=l18 sig_type=std_logic lab=bias_en_shift_b}
C {lab_wire.sym} 930 1020 0 0 {name=l19 sig_type=std_logic lab=bias_en_shift}
C {lab_pin.sym} 540 1100 0 1 {name=l20 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 760 1100 0 0 {name=l21 sig_type=std_logic lab=bias_en_b}
C {lab_wire.sym} 1230 1005 0 0 {name=l22 sig_type=std_logic lab=bias_en_mid_b}
C {lab_wire.sym} 1830 1005 0 0 {name=l23 sig_type=std_logic lab=bias_en_mid}
C {lab_wire.sym} 1660 1000 0 0 {name=l24 sig_type=std_logic lab=bias_en_shift_b}
C {lab_wire.sym} 100 1800 0 0 {name=l25 sig_type=std_logic lab=fc_b}
C {lab_wire.sym} 590 1790 0 0 {name=l26 sig_type=std_logic lab=fc_shift_b}
C {lab_wire.sym} 930 1820 0 0 {name=l27 sig_type=std_logic lab=fc_shift}
C {lab_pin.sym} 540 1900 0 1 {name=l28 sig_type=std_logic lab=fc}
C {lab_pin.sym} 760 1900 0 0 {name=l29 sig_type=std_logic lab=fc_b}
C {lab_wire.sym} 1230 1805 0 0 {name=l30 sig_type=std_logic lab=fc_mid_b}
C {lab_wire.sym} 1830 1805 0 0 {name=l31 sig_type=std_logic lab=fc_mid}
C {lab_wire.sym} 1660 1800 0 0 {name=l32 sig_type=std_logic lab=fc_shift_b}
T {XBAND SHIFTER} -100 -160 0 0 0.4 0.4 {}
T {10 um, overpowers the latch from a 1.14 V input} 330 450 0 0 0.25 0.25 {}
T {1 um, weak latch} 515 40 0 0 0.25 0.25 {}
T {predrivers} 1040 450 0 0 0.25 0.25 {}
T {output drivers, about 150 ohm, small against the switch RC} 1340 450 0 0 0.25 0.25 {}
T {BIAS_EN SHIFTER} -100 640 0 0 0.4 0.4 {}
T {10 um, overpowers the latch from a 1.14 V input} 330 1250 0 0 0.25 0.25 {}
T {1 um, weak latch} 515 840 0 0 0.25 0.25 {}
T {predrivers} 1040 1250 0 0 0.25 0.25 {}
T {output drivers, about 150 ohm, small against the switch RC} 1340 1250 0 0 0.25 0.25 {}
T {FC SHIFTER} -100 1440 0 0 0.4 0.4 {}
T {10 um, overpowers the latch from a 1.14 V input} 330 2050 0 0 0.25 0.25 {}
T {1 um, weak latch} 515 1640 0 0 0.25 0.25 {}
T {predrivers} 1040 2050 0 0 0.25 0.25 {}
T {output drivers, about 150 ohm, small against the switch RC} 1340 2050 0 0 0.25 0.25 {}
