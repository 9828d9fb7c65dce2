v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 170 60 170 {}
N -300 550 60 550 {}
N -300 930 60 930 {}
N -200 0 100 0 {}
N -200 340 100 340 {}
N -200 380 100 380 {}
N -200 720 100 720 {}
N -200 760 100 760 {}
N -200 1100 100 1100 {}
N 60 100 60 170 {}
N 60 170 60 240 {}
N 60 480 60 550 {}
N 60 550 60 620 {}
N 60 860 60 930 {}
N 60 930 60 1000 {}
N 100 0 100 70 {}
N 100 0 400 0 {}
N 100 70 100 100 {}
N 100 130 100 170 {}
N 100 170 100 210 {}
N 100 170 230 170 {}
N 100 240 100 270 {}
N 100 270 100 340 {}
N 100 340 400 340 {}
N 100 380 100 450 {}
N 100 380 400 380 {}
N 100 450 100 480 {}
N 100 510 100 550 {}
N 100 550 100 590 {}
N 100 550 230 550 {}
N 100 620 100 650 {}
N 100 650 100 720 {}
N 100 720 400 720 {}
N 100 760 100 830 {}
N 100 760 500 760 {}
N 100 830 100 860 {}
N 100 890 100 930 {}
N 100 930 100 970 {}
N 100 1000 100 1030 {}
N 100 1030 100 1100 {}
N 100 1100 500 1100 {}
N 230 170 360 170 {}
N 230 550 360 550 {}
N 360 100 360 170 {}
N 360 170 360 240 {}
N 360 480 360 550 {}
N 360 550 360 620 {}
N 400 0 400 70 {}
N 400 0 500 0 {}
N 400 70 400 100 {}
N 400 130 400 170 {}
N 400 170 400 210 {}
N 400 240 400 270 {}
N 400 270 400 340 {}
N 400 340 500 340 {}
N 400 380 400 450 {}
N 400 380 500 380 {}
N 400 450 400 480 {}
N 400 510 400 550 {}
N 400 550 400 590 {}
N 400 620 400 650 {}
N 400 650 400 720 {}
N 400 720 500 720 {}
N 900 0 1000 0 {}
N 900 1100 1300 1100 {}
N 1000 0 1000 110 {}
N 1000 0 1300 0 {}
N 1000 110 1000 140 {}
N 1000 170 1000 190 {}
N 1000 190 1000 330 {}
N 1000 190 1040 190 {}
N 1000 390 1000 460 {}
N 1000 460 1000 530 {}
N 1000 590 1150 590 {}
N 1040 140 1040 190 {}
N 1040 140 1150 140 {}
N 1040 360 1150 360 {}
N 1150 140 1260 140 {}
N 1150 360 1260 360 {}
N 1150 590 1300 590 {}
N 1260 310 1260 360 {}
N 1260 310 1300 310 {}
N 1300 0 1300 110 {}
N 1300 0 1650 0 {}
N 1300 110 1300 140 {}
N 1300 170 1300 310 {}
N 1300 310 1300 330 {}
N 1300 390 1300 590 {}
N 1300 590 1300 730 {}
N 1300 760 1300 790 {}
N 1300 790 1300 1100 {}
N 1300 1100 1650 1100 {}
N 1610 310 1610 360 {}
N 1610 310 1650 310 {}
N 1650 0 1650 110 {}
N 1650 0 1950 0 {}
N 1650 110 1650 140 {}
N 1650 170 1650 240 {}
N 1650 240 1650 310 {}
N 1650 310 1650 330 {}
N 1650 360 1650 390 {}
N 1650 390 1650 1100 {}
N 1650 1100 1950 1100 {}
N 1910 310 1910 360 {}
N 1910 310 1950 310 {}
N 1950 0 1950 110 {}
N 1950 0 2100 0 {}
N 1950 110 1950 140 {}
N 1950 170 1950 240 {}
N 1950 240 1950 310 {}
N 1950 310 1950 330 {}
N 1950 360 1950 390 {}
N 1950 390 1950 1100 {}
N 1950 1100 2100 1100 {}
N 2400 0 2500 0 {}
N 2400 1100 2500 1100 {}
N 2500 0 2500 110 {}
N 2500 0 3300 0 {}
N 2500 110 2500 140 {}
N 2500 170 2500 220 {}
N 2500 220 2500 250 {}
N 2500 220 2800 220 {}
N 2500 250 2500 330 {}
N 2500 250 2760 250 {}
N 2500 360 2500 390 {}
N 2500 390 2500 1100 {}
N 2500 1100 2800 1100 {}
N 2760 250 2760 360 {}
N 2800 220 3100 220 {}
N 2800 290 2800 330 {}
N 2800 360 2800 390 {}
N 2800 390 2800 1100 {}
N 2800 1100 3100 1100 {}
N 3100 220 3100 330 {}
N 3100 360 3100 390 {}
N 3100 390 3100 1100 {}
N 3100 1100 3300 1100 {}
N 3500 0 3600 0 {}
N 3500 1100 3800 1100 {}
N 3600 0 3600 110 {}
N 3600 0 5100 0 {}
N 3600 110 3600 140 {}
N 3600 170 3600 210 {}
N 3660 870 3760 870 {}
N 3760 870 3760 960 {}
N 3760 870 3960 870 {}
N 3800 890 3800 930 {}
N 3800 960 3800 990 {}
N 3800 990 3800 1100 {}
N 3800 1100 4000 1100 {}
N 3960 870 3960 960 {}
N 3960 870 4160 870 {}
N 4000 890 4000 930 {}
N 4000 960 4000 990 {}
N 4000 990 4000 1100 {}
N 4000 1100 4200 1100 {}
N 4160 870 4160 960 {}
N 4160 870 4360 870 {}
N 4200 890 4200 930 {}
N 4200 960 4200 990 {}
N 4200 990 4200 1100 {}
N 4200 1100 4400 1100 {}
N 4360 870 4360 960 {}
N 4360 870 4560 870 {}
N 4400 890 4400 930 {}
N 4400 960 4400 990 {}
N 4400 990 4400 1100 {}
N 4400 1100 4600 1100 {}
N 4560 870 4560 960 {}
N 4560 870 4760 870 {}
N 4600 890 4600 930 {}
N 4600 960 4600 990 {}
N 4600 990 4600 1100 {}
N 4600 1100 4800 1100 {}
N 4760 870 4760 960 {}
N 4760 870 4960 870 {}
N 4800 890 4800 930 {}
N 4800 960 4800 990 {}
N 4800 990 4800 1100 {}
N 4800 1100 5000 1100 {}
N 4960 870 4960 960 {}
N 5000 890 5000 930 {}
N 5000 960 5000 990 {}
N 5000 990 5000 1100 {}
N 5000 1100 5100 1100 {}
N 5300 0 5400 0 {}
N 5300 1100 5700 1100 {}
N 5400 0 5400 110 {}
N 5400 0 5700 0 {}
N 5400 110 5400 140 {}
N 5400 170 5400 230 {}
N 5400 230 5700 230 {}
N 5700 0 5700 110 {}
N 5700 0 6100 0 {}
N 5700 110 5700 140 {}
N 5700 170 5700 190 {}
N 5700 190 5700 230 {}
N 5700 190 5740 190 {}
N 5700 230 5700 330 {}
N 5700 390 5700 460 {}
N 5700 460 5700 530 {}
N 5700 460 5920 460 {}
N 5700 560 5700 590 {}
N 5700 590 5700 1100 {}
N 5700 1100 5920 1100 {}
N 5740 140 5740 190 {}
N 5740 140 5900 140 {}
N 5900 140 6060 140 {}
N 5920 460 5920 590 {}
N 5920 590 5920 730 {}
N 5920 790 5920 860 {}
N 5920 860 5920 930 {}
N 5920 960 5920 990 {}
N 5920 990 5920 1100 {}
N 5920 1100 6650 1100 {}
N 6100 0 6100 110 {}
N 6100 0 6350 0 {}
N 6100 110 6100 140 {}
N 6100 170 6100 210 {}
N 6350 0 6350 110 {}
N 6350 0 6650 0 {}
N 6350 110 6350 140 {}
N 6350 170 6350 230 {}
N 6350 230 6650 230 {}
N 6650 0 6650 110 {}
N 6650 0 7050 0 {}
N 6650 110 6650 140 {}
N 6650 170 6650 190 {}
N 6650 190 6650 230 {}
N 6650 190 6690 190 {}
N 6650 230 6650 330 {}
N 6650 390 6650 460 {}
N 6650 460 6650 530 {}
N 6650 460 6870 460 {}
N 6650 560 6650 590 {}
N 6650 590 6650 1100 {}
N 6650 1100 6870 1100 {}
N 6690 140 6690 190 {}
N 6690 140 6850 140 {}
N 6850 140 7010 140 {}
N 6870 460 6870 590 {}
N 6870 590 6870 730 {}
N 6870 790 6870 860 {}
N 6870 860 6870 930 {}
N 6870 960 6870 990 {}
N 6870 990 6870 1100 {}
N 6870 1100 7250 1100 {}
N 7050 0 7050 110 {}
N 7050 0 7250 0 {}
N 7050 110 7050 140 {}
N 7050 170 7050 210 {}
N 7400 1100 7500 1100 {}
N 7500 240 7500 330 {}
N 7500 240 7650 240 {}
N 7500 390 7500 460 {}
N 7500 460 7500 530 {}
N 7500 560 7500 590 {}
N 7500 590 7500 1100 {}
N 7500 1100 7800 1100 {}
N 7540 460 7540 560 {}
N 7540 460 7800 460 {}
N 7650 240 7800 240 {}
N 7800 240 7800 330 {}
N 7800 390 7800 430 {}
N 7800 430 7800 460 {}
N 7800 430 8000 430 {}
N 7800 460 7800 530 {}
N 7800 590 7800 660 {}
N 7800 660 7800 730 {}
N 7800 760 7800 790 {}
N 7800 790 7800 1100 {}
N 7800 1100 8000 1100 {}
N 8000 430 8000 530 {}
N 8000 430 8200 430 {}
N 8000 590 8000 1100 {}
N 8000 1100 8400 1100 {}
N 8200 430 8400 430 {}
N 8400 430 8400 530 {}
N 8400 590 8400 660 {}
N 8400 660 8400 730 {}
N 8400 660 8520 660 {}
N 8400 790 8400 860 {}
N 8400 860 8400 930 {}
N 8400 990 8400 1100 {}
N 8400 1100 8550 1100 {}
N 8700 1100 8800 1100 {}
N 8800 240 8800 330 {}
N 8800 240 8950 240 {}
N 8800 390 8800 460 {}
N 8800 460 8800 530 {}
N 8800 560 8800 590 {}
N 8800 590 8800 1100 {}
N 8800 1100 9100 1100 {}
N 8950 240 9100 240 {}
N 9100 240 9100 330 {}
N 9100 390 9100 460 {}
N 9100 460 9100 530 {}
N 9100 460 9220 460 {}
N 9100 590 9100 660 {}
N 9100 660 9100 730 {}
N 9100 790 9100 860 {}
N 9100 860 9100 930 {}
N 9100 960 9100 990 {}
N 9100 990 9100 1100 {}
N 9100 1100 9950 1100 {}
N 9220 460 9350 460 {}
N 9350 460 9350 530 {}
N 9350 460 9550 460 {}
N 9350 590 9350 640 {}
N 9350 640 9450 640 {}
N 9450 640 9550 640 {}
N 9550 460 9550 530 {}
N 9550 590 9550 640 {}
N 9750 0 9950 0 {}
N 9910 140 9910 250 {}
N 9910 250 9910 360 {}
N 9950 0 9950 110 {}
N 9950 0 10050 0 {}
N 9950 110 9950 140 {}
N 9950 170 9950 250 {}
N 9950 250 9950 330 {}
N 9950 250 10070 250 {}
N 9950 360 9950 390 {}
N 9950 390 9950 1100 {}
N 9950 1100 10200 1100 {}
N 10400 0 10500 0 {}
N 10400 1100 10800 1100 {}
N 10500 0 10500 110 {}
N 10500 0 10800 0 {}
N 10500 110 10500 140 {}
N 10500 170 10500 230 {}
N 10500 230 10800 230 {}
N 10800 0 10800 110 {}
N 10800 0 11200 0 {}
N 10800 110 10800 140 {}
N 10800 170 10800 190 {}
N 10800 190 10800 230 {}
N 10800 190 10840 190 {}
N 10800 230 10800 330 {}
N 10800 390 10800 460 {}
N 10800 460 10800 530 {}
N 10800 460 11020 460 {}
N 10800 560 10800 590 {}
N 10800 590 10800 1100 {}
N 10800 1100 11020 1100 {}
N 10840 140 10840 190 {}
N 10840 140 11000 140 {}
N 11000 140 11160 140 {}
N 11020 460 11020 590 {}
N 11020 590 11020 730 {}
N 11020 790 11020 860 {}
N 11020 860 11020 930 {}
N 11020 960 11020 990 {}
N 11020 990 11020 1100 {}
N 11020 1100 11750 1100 {}
N 11200 0 11200 110 {}
N 11200 0 11450 0 {}
N 11200 110 11200 140 {}
N 11200 170 11200 210 {}
N 11450 0 11450 110 {}
N 11450 0 11750 0 {}
N 11450 110 11450 140 {}
N 11450 170 11450 230 {}
N 11450 230 11750 230 {}
N 11750 0 11750 110 {}
N 11750 0 12150 0 {}
N 11750 110 11750 140 {}
N 11750 170 11750 190 {}
N 11750 190 11750 230 {}
N 11750 190 11790 190 {}
N 11750 230 11750 330 {}
N 11750 390 11750 460 {}
N 11750 460 11750 530 {}
N 11750 460 11970 460 {}
N 11750 560 11750 590 {}
N 11750 590 11750 1100 {}
N 11750 1100 11970 1100 {}
N 11790 140 11790 190 {}
N 11790 140 11950 140 {}
N 11950 140 12110 140 {}
N 11970 460 11970 590 {}
N 11970 590 11970 730 {}
N 11970 790 11970 860 {}
N 11970 860 11970 930 {}
N 11970 960 11970 990 {}
N 11970 990 11970 1100 {}
N 11970 1100 12350 1100 {}
N 12150 0 12150 110 {}
N 12150 0 12350 0 {}
N 12150 110 12150 140 {}
N 12150 170 12150 210 {}
N 12500 1100 12600 1100 {}
N 12600 240 12600 330 {}
N 12600 240 12750 240 {}
N 12600 390 12600 460 {}
N 12600 460 12600 530 {}
N 12600 590 12600 660 {}
N 12600 660 12600 730 {}
N 12600 790 12600 1100 {}
N 12600 1100 12900 1100 {}
N 12640 460 12640 560 {}
N 12640 460 12770 460 {}
N 12750 240 12900 240 {}
N 12770 460 12900 460 {}
N 12900 240 12900 330 {}
N 12900 390 12900 430 {}
N 12900 430 12900 460 {}
N 12900 430 13100 430 {}
N 12900 460 12900 530 {}
N 12900 590 12900 660 {}
N 12900 660 12900 730 {}
N 12900 760 12900 790 {}
N 12900 790 12900 1100 {}
N 12900 1100 13100 1100 {}
N 13100 430 13100 530 {}
N 13100 430 13300 430 {}
N 13100 560 13100 590 {}
N 13100 590 13100 1100 {}
N 13100 1100 13300 1100 {}
N 13300 430 13300 530 {}
N 13300 430 13500 430 {}
N 13300 590 13300 1100 {}
N 13300 1100 13500 1100 {}
N 13500 430 13500 530 {}
N 13500 590 13500 660 {}
N 13500 660 13500 730 {}
N 13500 660 13620 660 {}
N 13500 790 13500 860 {}
N 13500 860 13500 930 {}
N 13500 990 13500 1100 {}
N 13500 1100 13650 1100 {}
N 14000 1100 14100 1100 {}
N 14100 240 14100 330 {}
N 14100 240 14250 240 {}
N 14100 390 14100 460 {}
N 14100 460 14100 530 {}
N 14100 590 14100 660 {}
N 14100 660 14100 730 {}
N 14100 790 14100 1100 {}
N 14100 1100 14400 1100 {}
N 14250 240 14400 240 {}
N 14400 240 14400 330 {}
N 14400 390 14400 460 {}
N 14400 460 14400 530 {}
N 14400 460 14600 460 {}
N 14400 590 14400 660 {}
N 14400 660 14400 730 {}
N 14400 660 14500 660 {}
N 14400 760 14400 790 {}
N 14400 790 14400 1100 {}
N 14400 1100 14600 1100 {}
N 14500 660 14600 660 {}
N 14600 460 14800 460 {}
N 14600 660 14600 730 {}
N 14600 790 14600 860 {}
N 14600 860 14600 930 {}
N 14600 960 14600 990 {}
N 14600 990 14600 1100 {}
N 14600 1100 15400 1100 {}
N 14700 0 15100 0 {}
N 14800 460 14800 530 {}
N 14800 460 15000 460 {}
N 14800 590 14800 640 {}
N 14800 640 14900 640 {}
N 14900 640 15000 640 {}
N 15000 460 15000 530 {}
N 15000 590 15000 640 {}
N 15700 0 15800 0 {}
N 15700 1100 15800 1100 {}
N 15800 0 15800 110 {}
N 15800 0 16100 0 {}
N 15800 110 15800 140 {}
N 15800 170 15800 190 {}
N 15800 190 15800 330 {}
N 15800 190 15840 190 {}
N 15800 390 15800 460 {}
N 15800 460 15800 530 {}
N 15800 560 15800 590 {}
N 15800 590 15800 1100 {}
N 15800 1100 16100 1100 {}
N 15840 140 15840 190 {}
N 15840 140 15950 140 {}
N 15950 140 16060 140 {}
N 16060 310 16060 360 {}
N 16060 310 16100 310 {}
N 16060 510 16060 560 {}
N 16060 510 16100 510 {}
N 16060 710 16060 760 {}
N 16060 710 16100 710 {}
N 16100 0 16100 110 {}
N 16100 0 16900 0 {}
N 16100 110 16100 140 {}
N 16100 170 16100 250 {}
N 16100 250 16100 310 {}
N 16100 250 16500 250 {}
N 16100 310 16100 330 {}
N 16100 390 16100 450 {}
N 16100 450 16100 510 {}
N 16100 510 16100 530 {}
N 16100 590 16100 650 {}
N 16100 650 16100 710 {}
N 16100 710 16100 730 {}
N 16100 790 16100 860 {}
N 16100 860 16100 930 {}
N 16100 960 16100 990 {}
N 16100 990 16100 1100 {}
N 16100 1100 16900 1100 {}
N 16500 250 16500 330 {}
N 16500 250 16640 250 {}
N 16500 390 16500 430 {}
N 16540 360 16540 460 {}
N 16540 460 16720 460 {}
N 16720 460 16900 460 {}
N 16900 0 16900 330 {}
N 16900 0 17600 0 {}
N 16900 390 16900 460 {}
N 16900 460 16900 530 {}
N 16900 460 17160 460 {}
N 16900 560 16900 590 {}
N 16900 590 16900 1100 {}
N 16900 1100 17200 1100 {}
N 17160 460 17160 560 {}
N 17160 460 17410 460 {}
N 17200 490 17200 530 {}
N 17200 560 17200 590 {}
N 17200 590 17200 1100 {}
N 17200 1100 17450 1100 {}
N 17410 460 17410 560 {}
N 17450 490 17450 530 {}
N 17450 560 17450 590 {}
N 17450 590 17450 1100 {}
N 17450 1100 17600 1100 {}
C {iopin.sym} -300 -300 0 1 {name=p0 lab=vdd}
C {iopin.sym} -300 -260 0 1 {name=p1 lab=vdd_pa}
C {iopin.sym} -300 -220 0 1 {name=p_io lab=vdd_io}
C {iopin.sym} -300 1300 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 170 0 0 {name=p3 lab=bias_en}
C {ipin.sym} -300 550 0 0 {name=p4 lab=fc}
C {ipin.sym} -300 930 0 0 {name=p5 lab=drv_hi}
C {ipin.sym} -100 1300 0 0 {name=p6 lab=en_pa}
C {ipin.sym} 100 1300 0 0 {name=p7 lab=en_pa_b}
C {ipin.sym} 300 1300 0 0 {name=p8 lab=fc_pa}
C {ipin.sym} 500 1300 0 0 {name=p9 lab=fc_pa_b}
C {opin.sym} 8520 660 0 0 {name=p10 lab=vb_drv}
C {opin.sym} 10070 250 0 0 {name=p11 lab=vc_drv}
C {opin.sym} 13620 660 0 0 {name=p12 lab=vb_main}
C {opin.sym} 16640 250 0 0 {name=p13 lab=vc_main}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 100 0 0 {name=MPI1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 240 0 0 {name=MNI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 100 0 0 {name=MPI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 240 0 0 {name=MNI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 480 0 0 {name=MPI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 620 0 0 {name=MNI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 480 0 0 {name=MPI4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 620 0 0 {name=MNI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 860 0 0 {name=MPI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1000 0 0 {name=MNI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 140 0 1 {name=MP1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 140 0 0 {name=MP2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 360 0 0 {name=MN1 l=0.33u w=2.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 360 0 1 {name=MN2 l=0.33u w=10.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 560 0 0 {name=RREF w=2e-6 l=9.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 760 0 0 {name=MNEN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1630 140 0 0 {name=MPNS l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1630 360 0 0 {name=MNNS l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1930 140 0 0 {name=MPNF l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1930 360 0 0 {name=MNNF l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 140 0 0 {name=MPST l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 360 0 0 {name=MNST l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 360 0 0 {name=MNSS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 360 0 0 {name=MNSC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 140 0 0 {name=MPCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 960 0 0 {name=MNCNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 960 0 0 {name=MNCNS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 960 0 0 {name=MNCNF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 960 0 0 {name=MNCDI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4580 960 0 0 {name=MNCMI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 960 0 0 {name=MNCDO l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 960 0 0 {name=MNCMO l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5720 140 0 1 {name=MHPD l=0.4u w=45u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5380 140 0 0 {name=MHUD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6080 140 0 0 {name=MHSD l=0.4u w=120u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 7030 140 0 0 {name=MHFD l=0.4u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6670 140 0 1 {name=MHPDF l=0.4u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6330 140 0 0 {name=MHUDF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6630 360 0 0 {name=MHKDF l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6630 560 0 0 {name=MNKDF l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6850 960 0 0 {name=MNKXF l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6850 760 0 0 {name=MNKXFS l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5680 360 0 0 {name=MHKD l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5680 560 0 0 {name=MNKD l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 960 0 0 {name=MNKX l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 760 0 0 {name=MNKXS l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7520 360 0 1 {name=MNRDC l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7520 560 0 1 {name=MNRD l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 7800 360 0 0 {name=RLSD w=1e-6 l=11e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7780 760 0 0 {name=MNLD l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7780 560 0 0 {name=MNLDS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8000 560 0 0 {name=CLD model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 8400 560 0 0 {name=RISD w=1e-6 l=4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 8400 760 0 0 {name=RDMD w=10e-6 l=1e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/cap_cmim.sym} 8400 960 0 0 {name=CDD model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8820 360 0 1 {name=MNFDC l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8820 560 0 1 {name=MNFD l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 9100 360 0 0 {name=RLFD w=2e-6 l=11e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 9080 960 0 0 {name=MNLF l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9080 760 0 0 {name=MNLFX l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 9080 560 0 0 {name=MHLFS l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9330 560 0 0 {name=MPLD l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9530 560 0 0 {name=MNLKD l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9930 140 0 0 {name=MPVD l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9930 360 0 0 {name=MNVD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 10820 140 0 1 {name=MHPM l=0.4u w=240u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 10480 140 0 0 {name=MHUM l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 11180 140 0 0 {name=MHSM l=0.4u w=240u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 12130 140 0 0 {name=MHFM l=0.4u w=640u ng=128 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 11770 140 0 1 {name=MHPMF l=0.4u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 11430 140 0 0 {name=MHUMF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 11730 360 0 0 {name=MHKMF l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 11730 560 0 0 {name=MNKMF l=1u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 11950 960 0 0 {name=MNKMFX l=1u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 11950 760 0 0 {name=MNKMFXS l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 10780 360 0 0 {name=MHKM l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 10780 560 0 0 {name=MNKM l=1u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 11000 960 0 0 {name=MNKMX l=1u w=38u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 11000 760 0 0 {name=MNKMXS l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 12620 360 0 1 {name=MHRM l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 12620 560 0 1 {name=MNRM l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 12600 760 0 0 {name=RSRM w=6e-6 l=2e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 12900 360 0 0 {name=RLSM w=1e-6 l=36e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 13080 560 0 0 {name=MNLM l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 12880 760 0 0 {name=MNLMS l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 12880 560 0 0 {name=MNLMSS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 13300 560 0 0 {name=CLM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 13500 560 0 0 {name=RISM w=1e-6 l=3e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 13500 760 0 0 {name=RDMM w=10e-6 l=1e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/cap_cmim.sym} 13500 960 0 0 {name=CDM model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 14120 360 0 1 {name=MHFC l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 14120 560 0 1 {name=MNFM l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 14100 760 0 0 {name=RSFM w=48e-6 l=2e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 14400 360 0 0 {name=RLFM w=16e-6 l=36e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 14380 760 0 0 {name=MNLG l=1u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 14580 960 0 0 {name=MNLGS l=1u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 14580 760 0 0 {name=MNLGSS l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 14380 560 0 0 {name=MHLGS l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 14780 560 0 0 {name=MPLM l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 14980 560 0 0 {name=MNLKM l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 15780 560 0 0 {name=MNKI l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 15780 360 0 0 {name=MHKI l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 15820 140 0 1 {name=MHPI l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 16080 140 0 0 {name=MHSI l=0.4u w=65u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 16080 360 0 0 {name=MHRC l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 16080 560 0 0 {name=MNSTK1 l=0.3u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 16080 760 0 0 {name=MNSTK2 l=0.3u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 16080 960 0 0 {name=MNSTE l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 16520 360 0 1 {name=MHHS l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 16880 560 0 0 {name=MHHR l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 16900 360 0 0 {name=RHG w=0.5e-6 l=25e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 17180 560 0 0 {name=MHCM l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 17430 560 0 0 {name=MHCD l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -200 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 340 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 380 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 720 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 760 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 1100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 0 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 1100 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3500 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3500 1100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 870 0 0 {name=l13 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 5300 0 0 0 {name=l14 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 5300 1100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7400 1100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8700 1100 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9750 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 10400 0 0 0 {name=l19 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 10400 1100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 12500 1100 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 14000 1100 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 14700 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 15700 0 0 0 {name=l24 sig_type=std_logic lab=vdd_io}
C {lab_pin.sym} 15700 1100 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_wire.sym} 230 170 0 0 {name=l26 sig_type=std_logic lab=bias_en_b}
C {lab_wire.sym} 400 170 0 0 {name=l27 sig_type=std_logic lab=bias_en_buf}
C {lab_wire.sym} 230 550 0 0 {name=l28 sig_type=std_logic lab=fc_b}
C {lab_wire.sym} 400 550 0 0 {name=l29 sig_type=std_logic lab=fc_buf}
C {lab_wire.sym} 100 930 0 0 {name=l30 sig_type=std_logic lab=drv_hi_b}
C {lab_wire.sym} 1150 140 0 0 {name=l31 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 1150 360 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {lab_wire.sym} 1000 460 0 0 {name=l33 sig_type=std_logic lab=rref_top}
C {lab_pin.sym} 1000 360 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1150 590 0 0 {name=l35 sig_type=std_logic lab=rref_bot}
C {lab_pin.sym} 1300 360 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 760 0 0 {name=l37 sig_type=std_logic lab=bias_en_buf}
C {lab_wire.sym} 1650 240 0 0 {name=l38 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 1610 140 0 0 {name=l39 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 1950 240 0 0 {name=l40 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 1910 140 0 0 {name=l41 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 2800 220 0 0 {name=l42 sig_type=std_logic lab=startup}
C {lab_pin.sym} 2460 140 0 0 {name=l43 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 2460 360 0 0 {name=l44 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2800 290 0 1 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3060 360 0 0 {name=l46 sig_type=std_logic lab=bias_en_b}
C {lab_pin.sym} 3600 210 0 1 {name=l47 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3560 140 0 0 {name=l48 sig_type=std_logic lab=bias_en_buf}
C {lab_pin.sym} 3800 890 0 1 {name=l49 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 4000 890 0 1 {name=l50 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 4200 890 0 1 {name=l51 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 4400 890 0 1 {name=l52 sig_type=std_logic lab=vb_drv_int}
C {lab_pin.sym} 4600 890 0 1 {name=l53 sig_type=std_logic lab=vb_main_int}
C {lab_pin.sym} 4800 890 0 1 {name=l54 sig_type=std_logic lab=vb_drv}
C {lab_pin.sym} 5000 890 0 1 {name=l55 sig_type=std_logic lab=vb_main}
C {lab_wire.sym} 5900 140 0 0 {name=l56 sig_type=std_logic lab=pgate_drv}
C {lab_pin.sym} 5360 140 0 0 {name=l57 sig_type=std_logic lab=en_pa}
C {lab_pin.sym} 5660 360 0 0 {name=l58 sig_type=std_logic lab=en_pa}
C {lab_wire.sym} 5920 590 0 0 {name=l59 sig_type=std_logic lab=sink_drv}
C {lab_pin.sym} 5700 360 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5660 560 0 0 {name=l61 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 6100 210 0 1 {name=l62 sig_type=std_logic lab=rep_drv_top}
C {lab_pin.sym} 5880 760 0 0 {name=l63 sig_type=std_logic lab=drv_hi}
C {lab_wire.sym} 5920 860 0 0 {name=l64 sig_type=std_logic lab=sink_drv_x}
C {lab_pin.sym} 5920 760 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5880 960 0 0 {name=l66 sig_type=std_logic lab=nsink}
C {lab_wire.sym} 6850 140 0 0 {name=l67 sig_type=std_logic lab=pgate_drv_fast}
C {lab_pin.sym} 6310 140 0 0 {name=l68 sig_type=std_logic lab=fc_pa}
C {lab_pin.sym} 6610 360 0 0 {name=l69 sig_type=std_logic lab=fc_pa}
C {lab_wire.sym} 6870 590 0 0 {name=l70 sig_type=std_logic lab=sink_drv_fast}
C {lab_pin.sym} 6650 360 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6610 560 0 0 {name=l72 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 7050 210 0 1 {name=l73 sig_type=std_logic lab=fast_drv_top}
C {lab_pin.sym} 6830 760 0 0 {name=l74 sig_type=std_logic lab=drv_hi}
C {lab_wire.sym} 6870 860 0 0 {name=l75 sig_type=std_logic lab=sink_drv_fast_x}
C {lab_pin.sym} 6870 760 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6830 960 0 0 {name=l77 sig_type=std_logic lab=nsink_fast}
C {lab_wire.sym} 7650 240 0 0 {name=l78 sig_type=std_logic lab=rep_drv_top}
C {lab_pin.sym} 7540 360 0 1 {name=l79 sig_type=std_logic lab=vc_drv}
C {lab_wire.sym} 7500 460 0 0 {name=l80 sig_type=std_logic lab=rep_drv_mid}
C {lab_pin.sym} 7500 360 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_wire.sym} 8200 430 0 0 {name=l82 sig_type=std_logic lab=vb_drv_int}
C {lab_pin.sym} 7760 560 0 0 {name=l83 sig_type=std_logic lab=drv_hi_b}
C {lab_wire.sym} 7800 660 0 0 {name=l84 sig_type=std_logic lab=ls_drv}
C {lab_pin.sym} 7800 560 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7760 760 0 0 {name=l86 sig_type=std_logic lab=nsink}
C {lab_wire.sym} 8400 860 0 0 {name=l87 sig_type=std_logic lab=dec_drv}
C {lab_wire.sym} 8950 240 0 0 {name=l88 sig_type=std_logic lab=fast_drv_top}
C {lab_pin.sym} 8840 360 0 1 {name=l89 sig_type=std_logic lab=vc_drv}
C {lab_wire.sym} 8800 460 0 0 {name=l90 sig_type=std_logic lab=fast_drv_mid}
C {lab_pin.sym} 8800 360 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8840 560 0 1 {name=l92 sig_type=std_logic lab=vb_drv}
C {lab_wire.sym} 9220 460 0 0 {name=l93 sig_type=std_logic lab=fast_drv_link}
C {lab_pin.sym} 9060 560 0 0 {name=l94 sig_type=std_logic lab=fc_pa}
C {lab_wire.sym} 9100 660 0 0 {name=l95 sig_type=std_logic lab=ls_drv_fc}
C {lab_pin.sym} 9100 560 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9060 760 0 0 {name=l97 sig_type=std_logic lab=drv_hi_b}
C {lab_wire.sym} 9100 860 0 0 {name=l98 sig_type=std_logic lab=ls_drv_fast}
C {lab_pin.sym} 9100 760 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9060 960 0 0 {name=l100 sig_type=std_logic lab=nsink_fast}
C {lab_wire.sym} 9450 640 0 0 {name=l101 sig_type=std_logic lab=vb_drv}
C {lab_pin.sym} 9310 560 0 0 {name=l102 sig_type=std_logic lab=fc_b}
C {lab_pin.sym} 9350 560 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9510 560 0 0 {name=l104 sig_type=std_logic lab=fc_buf}
C {lab_pin.sym} 9550 560 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_wire.sym} 9910 250 0 0 {name=l106 sig_type=std_logic lab=bias_en_b}
C {lab_wire.sym} 11000 140 0 0 {name=l107 sig_type=std_logic lab=pgate_main}
C {lab_pin.sym} 10460 140 0 0 {name=l108 sig_type=std_logic lab=en_pa}
C {lab_pin.sym} 10760 360 0 0 {name=l109 sig_type=std_logic lab=en_pa}
C {lab_wire.sym} 11020 590 0 0 {name=l110 sig_type=std_logic lab=sink_main}
C {lab_pin.sym} 10800 360 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10760 560 0 0 {name=l112 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 11200 210 0 1 {name=l113 sig_type=std_logic lab=rep_main_top}
C {lab_pin.sym} 10980 760 0 0 {name=l114 sig_type=std_logic lab=drv_hi}
C {lab_wire.sym} 11020 860 0 0 {name=l115 sig_type=std_logic lab=sink_main_x}
C {lab_pin.sym} 11020 760 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10980 960 0 0 {name=l117 sig_type=std_logic lab=nsink}
C {lab_wire.sym} 11950 140 0 0 {name=l118 sig_type=std_logic lab=pgate_main_fast}
C {lab_pin.sym} 11410 140 0 0 {name=l119 sig_type=std_logic lab=fc_pa}
C {lab_pin.sym} 11710 360 0 0 {name=l120 sig_type=std_logic lab=fc_pa}
C {lab_wire.sym} 11970 590 0 0 {name=l121 sig_type=std_logic lab=sink_main_fast}
C {lab_pin.sym} 11750 360 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11710 560 0 0 {name=l123 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 12150 210 0 1 {name=l124 sig_type=std_logic lab=fast_main_top}
C {lab_pin.sym} 11930 760 0 0 {name=l125 sig_type=std_logic lab=drv_hi}
C {lab_wire.sym} 11970 860 0 0 {name=l126 sig_type=std_logic lab=sink_main_fast_x}
C {lab_pin.sym} 11970 760 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11930 960 0 0 {name=l128 sig_type=std_logic lab=nsink_fast}
C {lab_wire.sym} 12750 240 0 0 {name=l129 sig_type=std_logic lab=rep_main_top}
C {lab_pin.sym} 12640 360 0 1 {name=l130 sig_type=std_logic lab=vc_main}
C {lab_wire.sym} 12600 460 0 0 {name=l131 sig_type=std_logic lab=rep_main_mid}
C {lab_pin.sym} 12600 360 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_wire.sym} 12770 460 0 0 {name=l133 sig_type=std_logic lab=vb_main_int}
C {lab_wire.sym} 12600 660 0 0 {name=l134 sig_type=std_logic lab=rep_main_src}
C {lab_pin.sym} 12600 560 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 12860 560 0 0 {name=l136 sig_type=std_logic lab=drv_hi_b}
C {lab_wire.sym} 12900 660 0 0 {name=l137 sig_type=std_logic lab=ls_main}
C {lab_pin.sym} 12900 560 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 12860 760 0 0 {name=l139 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 13060 560 0 0 {name=l140 sig_type=std_logic lab=nsink}
C {lab_wire.sym} 13500 860 0 0 {name=l141 sig_type=std_logic lab=dec_main}
C {lab_wire.sym} 14250 240 0 0 {name=l142 sig_type=std_logic lab=fast_main_top}
C {lab_pin.sym} 14140 360 0 1 {name=l143 sig_type=std_logic lab=vc_main}
C {lab_wire.sym} 14100 460 0 0 {name=l144 sig_type=std_logic lab=fast_main_mid}
C {lab_pin.sym} 14100 360 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 14140 560 0 1 {name=l146 sig_type=std_logic lab=vb_main}
C {lab_wire.sym} 14100 660 0 0 {name=l147 sig_type=std_logic lab=fast_main_src}
C {lab_pin.sym} 14100 560 0 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_wire.sym} 14600 460 0 0 {name=l149 sig_type=std_logic lab=fast_main_link}
C {lab_pin.sym} 14360 560 0 0 {name=l150 sig_type=std_logic lab=fc_pa}
C {lab_wire.sym} 14500 660 0 0 {name=l151 sig_type=std_logic lab=ls_main_fast}
C {lab_pin.sym} 14400 560 0 1 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 14360 760 0 0 {name=l153 sig_type=std_logic lab=nsink_fast}
C {lab_pin.sym} 14560 760 0 0 {name=l154 sig_type=std_logic lab=drv_hi_b}
C {lab_wire.sym} 14600 860 0 0 {name=l155 sig_type=std_logic lab=ls_main_fast_s}
C {lab_pin.sym} 14600 760 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 14560 960 0 0 {name=l157 sig_type=std_logic lab=nsink_fast}
C {lab_wire.sym} 14900 640 0 0 {name=l158 sig_type=std_logic lab=vb_main}
C {lab_pin.sym} 14760 560 0 0 {name=l159 sig_type=std_logic lab=fc_b}
C {lab_pin.sym} 14800 560 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 14960 560 0 0 {name=l161 sig_type=std_logic lab=fc_buf}
C {lab_pin.sym} 15000 560 0 1 {name=l162 sig_type=std_logic lab=vss}
C {lab_wire.sym} 15950 140 0 0 {name=l163 sig_type=std_logic lab=pgate_io}
C {lab_pin.sym} 15760 360 0 0 {name=l164 sig_type=std_logic lab=en_pa}
C {lab_wire.sym} 15800 460 0 0 {name=l165 sig_type=std_logic lab=sink_io}
C {lab_pin.sym} 15800 360 0 1 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 15760 560 0 0 {name=l167 sig_type=std_logic lab=nsink}
C {lab_wire.sym} 16100 450 0 0 {name=l168 sig_type=std_logic lab=stack_top}
C {lab_pin.sym} 16100 360 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_wire.sym} 16100 650 0 0 {name=l170 sig_type=std_logic lab=stack_mid}
C {lab_pin.sym} 16100 560 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_wire.sym} 16100 860 0 0 {name=l172 sig_type=std_logic lab=stack_bot}
C {lab_pin.sym} 16100 760 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 16060 960 0 0 {name=l174 sig_type=std_logic lab=bias_en_buf}
C {lab_wire.sym} 16720 460 0 0 {name=l175 sig_type=std_logic lab=hold_g}
C {lab_pin.sym} 16500 430 0 0 {name=l176 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 16500 360 0 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 16860 560 0 0 {name=l178 sig_type=std_logic lab=bias_en_buf}
C {lab_pin.sym} 17200 490 0 1 {name=l179 sig_type=std_logic lab=vb_main}
C {lab_pin.sym} 17450 490 0 1 {name=l180 sig_type=std_logic lab=vb_drv}
T {CONTROL} -300 -150 0 0 0.4 0.4 {}
T {CONSTANT-GM REFERENCE} 900 -150 0 0 0.4 0.4 {}
T {START-UP} 2400 -150 0 0 0.4 0.4 {}
T {POWER-DOWN CLAMPS} 3500 -150 0 0 0.4 0.4 {}
T {every bias node held low asleep} 3700 800 0 0 0.25 0.25 {}
T {DRIVER CURRENT (VDD_PA)} 5300 -150 0 0 0.4 0.4 {}
T {DRIVER REPLICA} 7400 -150 0 0 0.4 0.4 {}
T {DRIVER FAST CHARGE} 8700 -150 0 0 0.4 0.4 {}
T {MAIN CURRENT (VDD_PA)} 10400 -150 0 0 0.4 0.4 {}
T {MAIN REPLICA} 12500 -150 0 0 0.4 0.4 {}
T {MAIN FAST CHARGE} 14000 -150 0 0 0.4 0.4 {}
T {COMMON-GATE BIAS (VDD_IO)} 15700 -150 0 0 0.4 0.4 {}
T {minimum nmos widths against their off leakage} -220 1100 0 0 0.25 0.25 {}
T {mirror diode, 100 uA} 730 130 0 0 0.25 0.25 {}
T {1:1 with MP1} 1390 130 0 0 0.25 0.25 {}
T {1x side, short like the RF devices} 1390 350 0 0 0.25 0.25 {}
T {4x side} 820 350 0 0 0.25 0.25 {}
T {1.31 kohm sets 100 uA} 780 610 0 0 0.25 0.25 {}
T {shared, so its drop cancels} 1390 750 0 0 0.25 0.25 {}
T {100 uA} 1740 100 0 0 0.25 0.25 {}
T {12.5 uA a finger, long} 1740 410 0 0 0.25 0.25 {}
T {200 uA} 2040 100 0 0 0.25 0.25 {}
T {own diode, so fc edges leave nsink alone} 2040 410 0 0 0.25 0.25 {}
T {weak pull-up, long channel} 2590 130 0 0 0.25 0.25 {}
T {kicks pbias out of the zero state} 2890 410 0 0 0.25 0.25 {}
T {overpowers MPST once running} 2590 440 0 0 0.25 0.25 {}
T {4 um on the outputs} 4890 1020 0 0 0.25 0.25 {}
T {wide, so MHSD stays saturated at ss} 5500 70 0 0 0.25 0.25 {}
T {8/3, replica plus level shift} 6190 100 0 0 0.25 0.25 {}
T {keeps vdd_pa off the lv sinks} 5790 350 0 0 0.25 0.25 {}
T {8 units for S} 5790 550 0 0 0.25 0.25 {}
T {2 more for X} 6010 950 0 0 0.25 0.25 {}
T {twice MHSD, fast copy} 7140 100 0 0 0.25 0.25 {}
T {own diode, no switch drop} 6470 70 0 0 0.25 0.25 {}
T {as MNKD} 6740 550 0 0 0.25 0.25 {}
T {as MNKX} 6960 950 0 0 0.25 0.25 {}
T {1/36 of the driver cascode} 7580 300 0 0 0.25 0.25 {}
T {1/36 of the driver input device} 7580 600 0 0 0.25 0.25 {}
T {0.3 V shift keeps MNRDC saturated in S} 7910 300 0 0 0.25 0.25 {}
T {100 uA level shift} 7890 810 0 0 0.25 0.25 {}
T {no shift in X} 7890 550 0 0 0.25 0.25 {}
T {loop compensation} 8110 610 0 0 0.25 0.25 {}
T {isolation, 3.4 ns with CDD} 8510 550 0 0 0.25 0.25 {}
T {damping, about 30 ohm} 8510 750 0 0 0.25 0.25 {}
T {3 pF AC ground} 8510 950 0 0 0.25 0.25 {}
T {2x the replica} 8880 300 0 0 0.25 0.25 {}
T {2x the replica} 8880 600 0 0 0.25 0.25 {}
T {half of RLSD} 9210 300 0 0 0.25 0.25 {}
T {200 uA} 9190 950 0 0 0.25 0.25 {}
T {link opens ahead of the fast current} 9270 670 0 0 0.25 0.25 {}
T {charges the cascode gates in a few ns} 10040 100 0 0 0.25 0.25 {}
T {wide, so MHSM stays saturated at ss} 10600 70 0 0 0.25 0.25 {}
T {1:1, replica plus level shift} 11290 100 0 0 0.25 0.25 {}
T {keeps vdd_pa off the lv sinks} 10890 350 0 0 0.25 0.25 {}
T {11 units for S, 4.8 mA a side at tt} 10890 550 0 0 0.25 0.25 {}
T {19 more for X, 21 mA a side at tt} 11110 950 0 0 0.25 0.25 {}
T {eight times MHSM, fast copy} 12240 100 0 0 0.25 0.25 {}
T {own diode, no switch drop} 11570 70 0 0 0.25 0.25 {}
T {15 units for S} 11840 550 0 0 0.25 0.25 {}
T {18 more for X} 12060 950 0 0 0.25 0.25 {}
T {1/60 of the main cascode} 12680 300 0 0 0.25 0.25 {}
T {1/60 of the main input device} 12680 600 0 0 0.25 0.25 {}
T {85 ohm, 120x the src_main wires} 12660 820 0 0 0.25 0.25 {}
T {0.6 V shift in S, 0.35 V in X} 13010 300 0 0 0.25 0.25 {}
T {37.5 uA level shift} 13190 610 0 0 0.25 0.25 {}
T {25 uA more in S} 12990 810 0 0 0.25 0.25 {}
T {loop compensation} 13410 610 0 0 0.25 0.25 {}
T {isolation, 4.3 ns with CDM} 13610 550 0 0 0.25 0.25 {}
T {damping, about 30 ohm} 13610 750 0 0 0.25 0.25 {}
T {5 pF AC ground} 13610 950 0 0 0.25 0.25 {}
T {8x the replica} 14180 300 0 0 0.25 0.25 {}
T {8x the replica} 14180 600 0 0 0.25 0.25 {}
T {eighth of RSRM} 14160 820 0 0 0.25 0.25 {}
T {sixteenth of RLSM, no throttle on the charge} 14510 300 0 0 0.25 0.25 {}
T {600 uA, 16x MNLM} 14490 750 0 0 0.25 0.25 {}
T {16x MNLMS} 14690 950 0 0 0.25 0.25 {}
T {link opens ahead of the fast current} 14720 670 0 0 0.25 0.25 {}
T {50 uA} 15890 550 0 0 0.25 0.25 {}
T {keeps vdd_io off the lv sink} 15890 410 0 0 0.25 0.25 {}
T {0.4 mA steps vc_main 0.5 V in 9 ns} 16190 100 0 0 0.25 0.25 {}
T {threshold replica of the main cascode, 1 uA/um} 16190 315 0 0 0.25 0.25 {}
T {two diodes of about 0.48 V, flat over temperature} 16190 620 0 0 0.25 0.25 {}
T {opens the stack asleep} 16190 950 0 0 0.25 0.25 {}
T {holds vc_main at vdd_pa asleep} 16580 400 0 0 0.25 0.25 {}
T {releases MHHS only from vdd} 16990 610 0 0 0.25 0.25 {}
T {68 kohm, hold_g rises in a few ns} 17010 300 0 0 0.25 0.25 {}
T {with vdd absent, also clamps vb_main} 17290 620 0 0 0.25 0.25 {}
T {and vb_drv} 17540 620 0 0 0.25 0.25 {}
