v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {stage-1 DAC enable: ph2, and ph1 too in calibration} -200 -200 0 0 0.25 0.25 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -90 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=ph1}
C {ipin.sym} -200 -30 0 0 {name=p4 lab=ph2}
C {ipin.sym} -200 0 0 0 {name=p5 lab=ph1d}
C {ipin.sym} -200 30 0 0 {name=p6 lab=cal_en}
C {opin.sym} -200 60 0 0 {name=p7 lab=en}
C {opin.sym} -200 90 0 0 {name=p8 lab=enb}
C {opin.sym} -200 120 0 0 {name=p9 lab=cal_enb}
C {opin.sym} -200 150 0 0 {name=p10 lab=ph1db}
T {aoi21: enb = not (ph2 or ph1 and cal_en)} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=ph2}
C {lab_pin.sym} 20 -150 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -90 0 1 {name=l4 lab=mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=ph1}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 0 0 0 {name=l9 lab=cal_en}
C {lab_pin.sym} 140 -30 0 1 {name=l10 lab=mid}
C {lab_pin.sym} 140 0 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 140 30 0 1 {name=l12 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l13 lab=ph2}
C {lab_pin.sym} 20 90 0 1 {name=l14 lab=enb}
C {lab_pin.sym} 20 120 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 120 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 120 0 0 {name=l17 lab=ph1}
C {lab_pin.sym} 140 90 0 1 {name=l18 lab=enb}
C {lab_pin.sym} 140 120 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 140 150 0 1 {name=l20 lab=stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 240 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 240 0 0 {name=l21 lab=cal_en}
C {lab_pin.sym} 140 210 0 1 {name=l22 lab=stack}
C {lab_pin.sym} 140 240 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 140 270 0 1 {name=l24 lab=vss}
T {en driver, about 40 gate loads} 300 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MP4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -120 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 320 -150 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 320 -120 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 320 -90 0 1 {name=l28 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MN4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 320 90 0 1 {name=l30 lab=en}
C {lab_pin.sym} 320 120 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l32 lab=vss}
T {cal_en and ph1d complements} 500 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -120 0 0 {name=l33 lab=cal_en}
C {lab_pin.sym} 520 -150 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 520 -120 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 520 -90 0 1 {name=l36 lab=cal_enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 120 0 0 {name=l37 lab=cal_en}
C {lab_pin.sym} 520 90 0 1 {name=l38 lab=cal_enb}
C {lab_pin.sym} 520 120 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 520 150 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -120 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 630 -120 0 0 {name=l41 lab=ph1d}
C {lab_pin.sym} 670 -150 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 670 -120 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 670 -90 0 1 {name=l44 lab=ph1db}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 120 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 120 0 0 {name=l45 lab=ph1d}
C {lab_pin.sym} 670 90 0 1 {name=l46 lab=ph1db}
C {lab_pin.sym} 670 120 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 670 150 0 1 {name=l48 lab=vss}
