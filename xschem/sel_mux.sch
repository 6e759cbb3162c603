v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {stage-1 DAC select: comparator bit, or in calibration the ph1 or ph2 pattern bit} -200 -200 0 0 0.25 0.25 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -90 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=cal_en}
C {ipin.sym} -200 -30 0 0 {name=p4 lab=cal_enb}
C {ipin.sym} -200 0 0 0 {name=p5 lab=sel}
C {ipin.sym} -200 30 0 0 {name=p6 lab=selb}
C {ipin.sym} -200 60 0 0 {name=p7 lab=comp}
C {ipin.sym} -200 90 0 0 {name=p8 lab=cal1}
C {ipin.sym} -200 120 0 0 {name=p9 lab=cal2}
C {opin.sym} -200 150 0 0 {name=p10 lab=t}
C {opin.sym} -200 180 0 0 {name=p11 lab=tb}
T {ph1 pattern while sel (ph1d) is high} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=sel}
C {lab_pin.sym} 20 -150 0 1 {name=l2 lab=cal1}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -90 0 1 {name=l4 lab=pattern}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -120 0 0 {name=l5 lab=selb}
C {lab_pin.sym} 120 -150 0 1 {name=l6 lab=cal1}
C {lab_pin.sym} 120 -120 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 120 -90 0 1 {name=l8 lab=pattern}
T {ph2 pattern otherwise} 0 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=l9 lab=selb}
C {lab_pin.sym} 20 10 0 1 {name=l10 lab=cal2}
C {lab_pin.sym} 20 40 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 70 0 1 {name=l12 lab=pattern}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 40 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 40 0 0 {name=l13 lab=sel}
C {lab_pin.sym} 120 10 0 1 {name=l14 lab=cal2}
C {lab_pin.sym} 120 40 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 120 70 0 1 {name=l16 lab=pattern}
T {calibration or comparator} 250 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -120 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 -120 0 0 {name=l17 lab=cal_en}
C {lab_pin.sym} 270 -150 0 1 {name=l18 lab=pattern}
C {lab_pin.sym} 270 -120 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 270 -90 0 1 {name=l20 lab=chosen}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -120 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 -120 0 0 {name=l21 lab=cal_enb}
C {lab_pin.sym} 370 -150 0 1 {name=l22 lab=pattern}
C {lab_pin.sym} 370 -120 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 370 -90 0 1 {name=l24 lab=chosen}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 40 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 40 0 0 {name=l25 lab=cal_enb}
C {lab_pin.sym} 270 10 0 1 {name=l26 lab=comp}
C {lab_pin.sym} 270 40 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 270 70 0 1 {name=l28 lab=chosen}
T {comparator path wider, it is the fast one} 230 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 40 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 40 0 0 {name=l29 lab=cal_en}
C {lab_pin.sym} 370 10 0 1 {name=l30 lab=comp}
C {lab_pin.sym} 370 40 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 370 70 0 1 {name=l32 lab=chosen}
T {output buffers} 500 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -120 0 0 {name=l33 lab=chosen}
C {lab_pin.sym} 520 -150 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 520 -120 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 520 -90 0 1 {name=l36 lab=tb}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 40 0 0 {name=l37 lab=chosen}
C {lab_pin.sym} 520 10 0 1 {name=l38 lab=tb}
C {lab_pin.sym} 520 40 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 520 70 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -120 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 630 -120 0 0 {name=l41 lab=tb}
C {lab_pin.sym} 670 -150 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 670 -120 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 670 -90 0 1 {name=l44 lab=t}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 40 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 40 0 0 {name=l45 lab=tb}
C {lab_pin.sym} 670 10 0 1 {name=l46 lab=t}
C {lab_pin.sym} 670 40 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 670 70 0 1 {name=l48 lab=vss}
