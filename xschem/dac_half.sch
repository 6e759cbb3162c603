v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {one half of a split DAC capacitor: VREFP while en and t, VREFN while en and not t} -200 -160 0 0 0.25 0.25 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -10 0 0 {name=p4 lab=enb}
C {ipin.sym} -200 20 0 0 {name=p5 lab=t}
C {iopin.sym} -200 50 0 0 {name=p6 lab=vrefp}
C {iopin.sym} -200 80 0 0 {name=p7 lab=vrefn}
C {iopin.sym} -200 110 0 0 {name=p8 lab=out}
T {nand: VREFP gate} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -110 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -80 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -50 0 1 {name=l4 lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -80 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -80 0 0 {name=l5 lab=t}
C {lab_pin.sym} 140 -110 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 140 -80 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 140 -50 0 1 {name=l8 lab=gp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=l9 lab=en}
C {lab_pin.sym} 20 10 0 1 {name=l10 lab=gp}
C {lab_pin.sym} 20 40 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 70 0 1 {name=l12 lab=stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 40 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 40 0 0 {name=l13 lab=t}
C {lab_pin.sym} 140 10 0 1 {name=l14 lab=stack}
C {lab_pin.sym} 140 40 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 140 70 0 1 {name=l16 lab=vss}
T {stacked pair, 2x unit} 0 90 0 0 0.2 0.2 {}
T {nor: VREFN gate} 300 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MPC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -80 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 320 -110 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 320 -80 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 320 -50 0 1 {name=l20 lab=series}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -80 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -80 0 0 {name=l21 lab=t}
C {lab_pin.sym} 440 -110 0 1 {name=l22 lab=series}
C {lab_pin.sym} 440 -80 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 440 -50 0 1 {name=l24 lab=gn}
T {series pair, 2x unit} 300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=MNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 40 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 320 10 0 1 {name=l26 lab=gn}
C {lab_pin.sym} 320 40 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 70 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 40 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 40 0 0 {name=l29 lab=t}
C {lab_pin.sym} 440 10 0 1 {name=l30 lab=gn}
C {lab_pin.sym} 440 40 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 440 70 0 1 {name=l32 lab=vss}
T {reference switches} 600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=MSP l=0.13u w='wp' ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -80 0 0 {name=l33 lab=gp}
C {lab_pin.sym} 620 -110 0 1 {name=l34 lab=vrefp}
C {lab_pin.sym} 620 -80 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 620 -50 0 1 {name=l36 lab=out}
T {Ron near 0.5 k at VREFP, ss_cold} 660 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MSN l=0.13u w='wn' ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 40 0 0 {name=l37 lab=gn}
C {lab_pin.sym} 620 10 0 1 {name=l38 lab=out}
C {lab_pin.sym} 620 40 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 70 0 1 {name=l40 lab=vrefn}
T {Ron near 0.5 k at VREFN, ss_cold} 660 30 0 0 0.2 0.2 {}
