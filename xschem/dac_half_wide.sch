v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {half of the stage-1 C2: VDDA, VREFP, VREFN or VSS from a three-bit thermometer} -200 -200 0 0 0.25 0.25 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -90 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -30 0 0 {name=p4 lab=enb}
C {ipin.sym} -200 0 0 0 {name=p5 lab=tlow}
C {ipin.sym} -200 30 0 0 {name=p6 lab=tlowb}
C {ipin.sym} -200 60 0 0 {name=p7 lab=tmid}
C {ipin.sym} -200 90 0 0 {name=p8 lab=thigh}
C {ipin.sym} -200 120 0 0 {name=p9 lab=thighb}
C {iopin.sym} -200 150 0 0 {name=p10 lab=vrefp}
C {iopin.sym} -200 180 0 0 {name=p11 lab=vrefn}
C {iopin.sym} -200 210 0 0 {name=p12 lab=out}
T {nand2: VDDA gate} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -150 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -90 0 1 {name=l4 lab=gtop}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=thigh}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=gtop}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l9 lab=en}
C {lab_pin.sym} 20 90 0 1 {name=l10 lab=gtop}
C {lab_pin.sym} 20 120 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l12 lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l13 lab=thigh}
C {lab_pin.sym} 20 210 0 1 {name=l14 lab=s1}
C {lab_pin.sym} 20 240 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 270 0 1 {name=l16 lab=vss}
T {nand3: VREFP gate} 200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=l17 lab=en}
C {lab_pin.sym} 220 -150 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 220 -120 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 220 -90 0 1 {name=l20 lab=gpos}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l21 lab=tmid}
C {lab_pin.sym} 220 -30 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 220 0 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 220 30 0 1 {name=l24 lab=gpos}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l25 lab=thighb}
C {lab_pin.sym} 220 90 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 220 120 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 220 150 0 1 {name=l28 lab=gpos}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=MN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -120 0 0 {name=l29 lab=en}
C {lab_pin.sym} 320 -150 0 1 {name=l30 lab=gpos}
C {lab_pin.sym} 320 -120 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 -90 0 1 {name=l32 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l33 lab=tmid}
C {lab_pin.sym} 320 -30 0 1 {name=l34 lab=s2}
C {lab_pin.sym} 320 0 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 30 0 1 {name=l36 lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MN5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=l37 lab=thighb}
C {lab_pin.sym} 320 90 0 1 {name=l38 lab=s3}
C {lab_pin.sym} 320 120 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l40 lab=vss}
T {stack of three, 1.5x unit} 280 180 0 0 0.2 0.2 {}
T {nor3: VREFN gate} 450 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -120 0 0 {name=MP6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 -120 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 470 -150 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 470 -120 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 470 -90 0 1 {name=l44 lab=s4}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MP7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 0 0 0 {name=l45 lab=tlowb}
C {lab_pin.sym} 470 -30 0 1 {name=l46 lab=s4}
C {lab_pin.sym} 470 0 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 470 30 0 1 {name=l48 lab=s5}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 120 0 0 {name=MP8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 120 0 0 {name=l49 lab=tmid}
C {lab_pin.sym} 470 90 0 1 {name=l50 lab=s5}
C {lab_pin.sym} 470 120 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 470 150 0 1 {name=l52 lab=gneg}
T {series three, 3x unit} 430 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -120 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 -120 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 570 -150 0 1 {name=l54 lab=gneg}
C {lab_pin.sym} 570 -120 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 570 -90 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 0 0 0 {name=l57 lab=tlowb}
C {lab_pin.sym} 570 -30 0 1 {name=l58 lab=gneg}
C {lab_pin.sym} 570 0 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 570 30 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 120 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 120 0 0 {name=l61 lab=tmid}
C {lab_pin.sym} 570 90 0 1 {name=l62 lab=gneg}
C {lab_pin.sym} 570 120 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 570 150 0 1 {name=l64 lab=vss}
T {nor2: VSS gate} 700 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -120 0 0 {name=l65 lab=enb}
C {lab_pin.sym} 720 -150 0 1 {name=l66 lab=vdda}
C {lab_pin.sym} 720 -120 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 720 -90 0 1 {name=l68 lab=s6}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l69 lab=tlow}
C {lab_pin.sym} 720 -30 0 1 {name=l70 lab=s6}
C {lab_pin.sym} 720 0 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 720 30 0 1 {name=l72 lab=gbot}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=l73 lab=enb}
C {lab_pin.sym} 820 -150 0 1 {name=l74 lab=gbot}
C {lab_pin.sym} 820 -120 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 820 -90 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l77 lab=tlow}
C {lab_pin.sym} 820 -30 0 1 {name=l78 lab=gbot}
C {lab_pin.sym} 820 0 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 820 30 0 1 {name=l80 lab=vss}
T {level switches} 1000 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -120 0 0 {name=MSTOP l=0.13u w='wp' ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -120 0 0 {name=l81 lab=gtop}
C {lab_pin.sym} 1020 -150 0 1 {name=l82 lab=vdda}
C {lab_pin.sym} 1020 -120 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 1020 -90 0 1 {name=l84 lab=out}
T {to VDDA, +2 Vref} 1060 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MSPOS l=0.13u w='wp' ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l85 lab=gpos}
C {lab_pin.sym} 1020 -30 0 1 {name=l86 lab=vrefp}
C {lab_pin.sym} 1020 0 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 1020 30 0 1 {name=l88 lab=out}
T {to VREFP} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=MSNEG l=0.13u w='wn' ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 120 0 0 {name=l89 lab=gneg}
C {lab_pin.sym} 1020 90 0 1 {name=l90 lab=out}
C {lab_pin.sym} 1020 120 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l92 lab=vrefn}
T {to VREFN} 1060 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=MSBOT l=0.13u w='wn' ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 240 0 0 {name=l93 lab=gbot}
C {lab_pin.sym} 1020 210 0 1 {name=l94 lab=out}
C {lab_pin.sym} 1020 240 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1020 270 0 1 {name=l96 lab=vss}
T {to VSS, -2 Vref} 1060 230 0 0 0.2 0.2 {}
