v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Stage-1 DAC enable: ph2, and ph1 too in calibration} -100 -540 0 0 0.35 0.35 {}
T {aoi21: enb = not (ph2 or ph1 and cal_en)} 0 -460 0 0 0.25 0.25 {}
T {en driver, about 40 gate loads} 580 -460 0 0 0.25 0.25 {}
T {cal_en and ph1d complements} 940 -460 0 0 0.25 0.25 {}
N -100 -400 270 -400 {lab=vdda}
N 270 -400 660 -400 {lab=vdda}
N 660 -400 1020 -400 {lab=vdda}
N 1020 -400 1480 -400 {lab=vdda}
N 270 -400 270 -375 {lab=vdda}
N 270 -375 270 -350 {lab=vdda}
N 270 -320 300 -320 {lab=vdda}
N 300 -320 300 -375 {lab=vdda}
N 300 -375 270 -375 {lab=vdda}
N 270 -290 270 -260 {lab=mid}
N 120 -260 270 -260 {lab=mid}
N 270 -260 420 -260 {lab=mid}
N 120 -260 120 -230 {lab=mid}
N 420 -260 420 -230 {lab=mid}
N 120 -170 120 -120 {lab=enb}
N 420 -170 420 -120 {lab=enb}
N 120 -120 420 -120 {lab=enb}
N 120 -120 120 -70 {lab=enb}
N 420 -120 420 -70 {lab=enb}
N 420 -120 560 -120 {lab=enb}
N 560 -120 600 -120 {lab=enb}
N 560 -120 560 260 {lab=enb}
N 560 260 760 260 {lab=enb}
N 420 -10 420 50 {lab=stack}
N 120 -10 120 20 {lab=vss}
N 120 20 120 180 {lab=vss}
N 120 -40 150 -40 {lab=vss}
N 150 -40 150 20 {lab=vss}
N 150 20 120 20 {lab=vss}
N 420 110 420 140 {lab=vss}
N 420 140 420 180 {lab=vss}
N 420 80 450 80 {lab=vss}
N 450 80 450 140 {lab=vss}
N 450 140 420 140 {lab=vss}
N -100 180 120 180 {lab=vss}
N 120 180 420 180 {lab=vss}
N 420 180 660 180 {lab=vss}
N 660 180 1020 180 {lab=vss}
N 1020 180 1480 180 {lab=vss}
N 170 -320 230 -320 {lab=ph2}
N 20 -200 80 -200 {lab=ph1}
N 320 -200 380 -200 {lab=cal_en}
N 20 -40 80 -40 {lab=ph2}
N 320 -40 380 -40 {lab=ph1}
N 320 80 380 80 {lab=cal_en}
N 120 -200 180 -200 {lab=vdda}
N 420 -200 480 -200 {lab=vdda}
N 420 -40 480 -40 {lab=vss}
N 600 -200 620 -200 {lab=enb}
N 600 -200 600 -120 {lab=enb}
N 600 -120 600 -40 {lab=enb}
N 600 -40 620 -40 {lab=enb}
N 660 -400 660 -260 {lab=vdda}
N 660 -260 660 -230 {lab=vdda}
N 660 -200 690 -200 {lab=vdda}
N 690 -200 690 -260 {lab=vdda}
N 690 -260 660 -260 {lab=vdda}
N 660 -170 660 -120 {lab=en}
N 660 -120 660 -70 {lab=en}
N 660 -120 760 -120 {lab=en}
N 660 -10 660 20 {lab=vss}
N 660 20 660 180 {lab=vss}
N 660 -40 690 -40 {lab=vss}
N 690 -40 690 20 {lab=vss}
N 690 20 660 20 {lab=vss}
N 900 -120 960 -120 {lab=cal_en}
N 960 -200 960 -120 {lab=cal_en}
N 960 -120 960 -40 {lab=cal_en}
N 960 -200 980 -200 {lab=cal_en}
N 960 -40 980 -40 {lab=cal_en}
N 1020 -400 1020 -260 {lab=vdda}
N 1020 -260 1020 -230 {lab=vdda}
N 1020 -200 1050 -200 {lab=vdda}
N 1050 -200 1050 -260 {lab=vdda}
N 1050 -260 1020 -260 {lab=vdda}
N 1020 -170 1020 -120 {lab=cal_enb}
N 1020 -120 1020 -70 {lab=cal_enb}
N 1020 -120 1100 -120 {lab=cal_enb}
N 1020 -10 1020 20 {lab=vss}
N 1020 20 1020 180 {lab=vss}
N 1020 -40 1050 -40 {lab=vss}
N 1050 -40 1050 20 {lab=vss}
N 1050 20 1020 20 {lab=vss}
N 1360 -120 1420 -120 {lab=ph1d}
N 1420 -200 1420 -120 {lab=ph1d}
N 1420 -120 1420 -40 {lab=ph1d}
N 1420 -200 1440 -200 {lab=ph1d}
N 1420 -40 1440 -40 {lab=ph1d}
N 1480 -400 1480 -260 {lab=vdda}
N 1480 -260 1480 -230 {lab=vdda}
N 1480 -200 1510 -200 {lab=vdda}
N 1510 -200 1510 -260 {lab=vdda}
N 1510 -260 1480 -260 {lab=vdda}
N 1480 -170 1480 -120 {lab=ph1db}
N 1480 -120 1480 -70 {lab=ph1db}
N 1480 -120 1580 -120 {lab=ph1db}
N 1480 -10 1480 20 {lab=vss}
N 1480 20 1480 180 {lab=vss}
N 1480 -40 1510 -40 {lab=vss}
N 1510 -40 1510 20 {lab=vss}
N 1510 20 1480 20 {lab=vss}
C {iopin.sym} -100 -400 0 1 {name=p1 lab=vdda}
C {iopin.sym} -100 180 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 280 0 0 {name=p3 lab=ph1}
C {ipin.sym} -100 310 0 0 {name=p4 lab=ph2}
C {ipin.sym} 1360 -120 0 0 {name=p5 lab=ph1d}
C {ipin.sym} 900 -120 0 0 {name=p6 lab=cal_en}
C {opin.sym} 760 -120 0 0 {name=p7 lab=en}
C {opin.sym} 760 260 0 0 {name=p8 lab=enb}
C {opin.sym} 1100 -120 0 0 {name=p9 lab=cal_enb}
C {opin.sym} 1580 -120 0 0 {name=p10 lab=ph1db}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -320 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=MP4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -40 0 0 {name=MN4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -40 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -200 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -40 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -320 0 0 {name=l1 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 20 -200 0 0 {name=l2 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 320 -200 0 0 {name=l3 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 20 -40 0 0 {name=l4 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 320 -40 0 0 {name=l5 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 320 80 0 0 {name=l6 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 180 -200 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -200 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -40 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 220 -260 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_wire.sym} 420 20 0 1 {name=l11 sig_type=std_logic lab=stack}
