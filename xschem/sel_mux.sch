v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Stage-1 DAC select: comparator bit, or in calibration the ph1 or ph2 pattern bit} -300 -440 0 0 0.35 0.35 {}
T {ph1 pattern while sel (ph1d) is high} -80 -340 0 0 0.25 0.25 {}
T {ph2 pattern otherwise} -80 200 0 0 0.25 0.25 {}
T {calibration or comparator} 620 -340 0 0 0.25 0.25 {}
T {comparator path wider, it is the fast one} 620 200 0 0 0.25 0.25 {}
T {output buffers} 1220 -340 0 0 0.25 0.25 {}
N -120 -260 20 -260 {lab=cal1}
N 20 -260 280 -260 {lab=cal1}
N 20 -260 20 -230 {lab=cal1}
N 280 -260 280 -230 {lab=cal1}
N 20 -170 20 -140 {lab=pattern}
N 280 -170 280 -140 {lab=pattern}
N 20 -140 280 -140 {lab=pattern}
N 280 -140 520 -140 {lab=pattern}
N -120 40 20 40 {lab=cal2}
N 20 40 280 40 {lab=cal2}
N 20 40 20 70 {lab=cal2}
N 280 40 280 70 {lab=cal2}
N 20 130 20 160 {lab=pattern}
N 280 130 280 160 {lab=pattern}
N 20 160 280 160 {lab=pattern}
N 280 160 520 160 {lab=pattern}
N 520 -260 520 -140 {lab=pattern}
N 520 -140 520 160 {lab=pattern}
N 520 -260 720 -260 {lab=pattern}
N 720 -260 980 -260 {lab=pattern}
N 720 -260 720 -230 {lab=pattern}
N 980 -260 980 -230 {lab=pattern}
N 620 40 720 40 {lab=comp}
N 720 40 980 40 {lab=comp}
N 720 40 720 70 {lab=comp}
N 980 40 980 70 {lab=comp}
N 720 -170 720 -140 {lab=chosen}
N 980 -170 980 -140 {lab=chosen}
N 720 -140 980 -140 {lab=chosen}
N 980 -140 1100 -140 {lab=chosen}
N 720 130 720 160 {lab=chosen}
N 980 130 980 160 {lab=chosen}
N 720 160 980 160 {lab=chosen}
N 980 160 1100 160 {lab=chosen}
N 1100 -140 1100 -50 {lab=chosen}
N 1100 -50 1100 160 {lab=chosen}
N 1100 -50 1240 -50 {lab=chosen}
N 1240 -160 1240 -50 {lab=chosen}
N 1240 -50 1240 40 {lab=chosen}
N 1240 -160 1280 -160 {lab=chosen}
N 1240 40 1280 40 {lab=chosen}
N 1320 -130 1320 -50 {lab=tb}
N 1320 -50 1320 10 {lab=tb}
N 1320 -50 1380 -50 {lab=tb}
N 1380 -50 1440 -50 {lab=tb}
N 1380 -50 1380 220 {lab=tb}
N 1380 220 1640 220 {lab=tb}
N 1440 -160 1440 -50 {lab=tb}
N 1440 -50 1440 40 {lab=tb}
N 1440 -160 1480 -160 {lab=tb}
N 1440 40 1480 40 {lab=tb}
N 1520 -130 1520 -50 {lab=t}
N 1520 -50 1520 10 {lab=t}
N 1520 -50 1640 -50 {lab=t}
N 1220 -260 1320 -260 {lab=vdda}
N 1320 -260 1520 -260 {lab=vdda}
N 1320 -260 1320 -220 {lab=vdda}
N 1320 -220 1320 -190 {lab=vdda}
N 1320 -160 1350 -160 {lab=vdda}
N 1350 -160 1350 -220 {lab=vdda}
N 1350 -220 1320 -220 {lab=vdda}
N 1520 -260 1520 -220 {lab=vdda}
N 1520 -220 1520 -190 {lab=vdda}
N 1520 -160 1550 -160 {lab=vdda}
N 1550 -160 1550 -220 {lab=vdda}
N 1550 -220 1520 -220 {lab=vdda}
N 1220 140 1320 140 {lab=vss}
N 1320 140 1520 140 {lab=vss}
N 1320 70 1320 100 {lab=vss}
N 1320 100 1320 140 {lab=vss}
N 1320 40 1350 40 {lab=vss}
N 1350 40 1350 100 {lab=vss}
N 1350 100 1320 100 {lab=vss}
N 1520 70 1520 100 {lab=vss}
N 1520 100 1520 140 {lab=vss}
N 1520 40 1550 40 {lab=vss}
N 1550 40 1550 100 {lab=vss}
N 1550 100 1520 100 {lab=vss}
N -80 -200 -20 -200 {lab=sel}
N 320 -200 380 -200 {lab=selb}
N -80 100 -20 100 {lab=selb}
N 320 100 380 100 {lab=sel}
N 620 -200 680 -200 {lab=cal_en}
N 1020 -200 1080 -200 {lab=cal_enb}
N 620 100 680 100 {lab=cal_enb}
N 1020 100 1080 100 {lab=cal_en}
N 20 -200 80 -200 {lab=vss}
N 280 -200 220 -200 {lab=vdda}
N 20 100 80 100 {lab=vss}
N 280 100 220 100 {lab=vdda}
N 720 -200 780 -200 {lab=vss}
N 980 -200 920 -200 {lab=vdda}
N 720 100 780 100 {lab=vss}
N 980 100 920 100 {lab=vdda}
C {iopin.sym} 1220 -260 0 1 {name=p1 lab=vdda}
C {iopin.sym} 1220 140 0 1 {name=p2 lab=vss}
C {ipin.sym} -260 340 0 0 {name=p3 lab=cal_en}
C {ipin.sym} -260 370 0 0 {name=p4 lab=cal_enb}
C {ipin.sym} -260 280 0 0 {name=p5 lab=sel}
C {ipin.sym} -260 310 0 0 {name=p6 lab=selb}
C {ipin.sym} 620 40 0 0 {name=p7 lab=comp}
C {ipin.sym} -120 -260 0 0 {name=p8 lab=cal1}
C {ipin.sym} -120 40 0 0 {name=p9 lab=cal2}
C {opin.sym} 1640 -50 0 0 {name=p10 lab=t}
C {opin.sym} 1640 220 0 0 {name=p11 lab=tb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 1 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 1 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 1 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 1 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -160 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -160 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -200 0 0 {name=l1 sig_type=std_logic lab=sel}
C {lab_pin.sym} 380 -200 0 1 {name=l2 sig_type=std_logic lab=selb}
C {lab_pin.sym} -80 100 0 0 {name=l3 sig_type=std_logic lab=selb}
C {lab_pin.sym} 380 100 0 1 {name=l4 sig_type=std_logic lab=sel}
C {lab_pin.sym} 620 -200 0 0 {name=l5 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 1080 -200 0 1 {name=l6 sig_type=std_logic lab=cal_enb}
C {lab_pin.sym} 620 100 0 0 {name=l7 sig_type=std_logic lab=cal_enb}
C {lab_pin.sym} 1080 100 0 1 {name=l8 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 80 -200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -200 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 100 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 -200 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -200 0 0 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l16 sig_type=std_logic lab=vdda}
C {lab_wire.sym} 400 -140 0 0 {name=l17 sig_type=std_logic lab=pattern}
C {lab_wire.sym} 1040 -140 0 0 {name=l18 sig_type=std_logic lab=chosen}
