v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=outp}
C {ipin.sym} -200 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 160 0 0 {name=p5 lab=vcm}
C {ipin.sym} -200 200 0 0 {name=p6 lab=vbn}
C {opin.sym} -200 240 0 0 {name=p7 lab=vcmfb}
C {ipin.sym} -200 280 0 0 {name=p8 lab=ph1}
C {ipin.sym} -200 320 0 0 {name=p9 lab=ph1b}
C {ipin.sym} -200 360 0 0 {name=p10 lab=ph2}
C {ipin.sym} -200 400 0 0 {name=p11 lab=ph2b}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CSp
model=cap_cmim
w='sqrt((20/1.5*scale)*1e-12)'
l='sqrt((20/1.5*scale)*1e-12)'
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=vcmfb}
T {20/1.5*scale um2, CM sense} 160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CRp
model=cap_cmim
w='sqrt((10/1.5*scale)*1e-12)'
l='sqrt((10/1.5*scale)*1e-12)'
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=ap}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=bp}
T {10/1.5*scale um2, refreshed to vcm - vbn} 380 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MAp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=ap}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {W/L 1/0.13, TG, 37 kohm at VCM ss_cold} 600 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 0 0 {name=MAPp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 -30 0 0 {name=l15 sig_type=std_logic lab=ap}
C {lab_pin.sym} 840 0 0 0 {name=l16 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 880 30 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 880 0 0 0 {name=l18 sig_type=std_logic lab=vdda}
T {W/L 2/0.13, TG, 37 kohm at VCM ss_cold} 820 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MRp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -30 0 0 {name=l21 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1060 0 0 0 {name=l22 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1100 30 0 0 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1100 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {W/L 1/0.13, TG, 37 kohm at VCM ss_cold} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MRPp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 0 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1280 0 0 0 {name=l28 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 1320 30 0 0 {name=l29 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1320 0 0 0 {name=l30 sig_type=std_logic lab=vdda}
T {W/L 2/0.13, TG, 37 kohm at VCM ss_cold} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MBp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 0 {name=l33 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 180 160 0 0 {name=l34 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 220 190 0 0 {name=l35 sig_type=std_logic lab=bp}
C {lab_pin.sym} 220 160 0 0 {name=l36 sig_type=std_logic lab=vss}
T {W/L 1/0.13, near 0.35 V, 2 kohm} 160 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 160 0 0 {name=MDp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 130 0 0 {name=l39 sig_type=std_logic lab=bp}
C {lab_pin.sym} 400 160 0 0 {name=l40 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 440 190 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 160 0 0 {name=l42 sig_type=std_logic lab=vss}
T {W/L 1/0.13, near 0.35 V, 2 kohm} 380 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 160 0 0 {name=CSn
model=cap_cmim
w='sqrt((20/1.5*scale)*1e-12)'
l='sqrt((20/1.5*scale)*1e-12)'
m=1
spiceprefix=X
}
C {lab_pin.sym} 640 130 0 0 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 640 190 0 0 {name=l46 sig_type=std_logic lab=vcmfb}
T {20/1.5*scale um2, CM sense} 600 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 160 0 0 {name=CRn
model=cap_cmim
w='sqrt((10/1.5*scale)*1e-12)'
l='sqrt((10/1.5*scale)*1e-12)'
m=1
spiceprefix=X
}
C {lab_pin.sym} 860 130 0 0 {name=l49 sig_type=std_logic lab=an}
C {lab_pin.sym} 860 190 0 0 {name=l50 sig_type=std_logic lab=bn}
T {10/1.5*scale um2, refreshed to vcm - vbn} 820 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=MAn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 130 0 0 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 160 0 0 {name=l54 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1100 190 0 0 {name=l55 sig_type=std_logic lab=an}
C {lab_pin.sym} 1100 160 0 0 {name=l56 sig_type=std_logic lab=vss}
T {W/L 1/0.13, TG, 37 kohm at VCM ss_cold} 1040 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 160 0 0 {name=MAPn
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 130 0 0 {name=l59 sig_type=std_logic lab=an}
C {lab_pin.sym} 1280 160 0 0 {name=l60 sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 1320 190 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1320 160 0 0 {name=l62 sig_type=std_logic lab=vdda}
T {W/L 2/0.13, TG, 37 kohm at VCM ss_cold} 1260 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MRn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 0 {name=l65 sig_type=std_logic lab=an}
C {lab_pin.sym} 180 320 0 0 {name=l66 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 220 350 0 0 {name=l67 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 320 0 0 {name=l68 sig_type=std_logic lab=vss}
T {W/L 1/0.13, TG, 37 kohm at VCM ss_cold} 160 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=MRPn
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 290 0 0 {name=l71 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 400 320 0 0 {name=l72 sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 440 350 0 0 {name=l73 sig_type=std_logic lab=an}
C {lab_pin.sym} 440 320 0 0 {name=l74 sig_type=std_logic lab=vdda}
T {W/L 2/0.13, TG, 37 kohm at VCM ss_cold} 380 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 320 0 0 {name=MBn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 290 0 0 {name=l77 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 620 320 0 0 {name=l78 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 660 350 0 0 {name=l79 sig_type=std_logic lab=bn}
C {lab_pin.sym} 660 320 0 0 {name=l80 sig_type=std_logic lab=vss}
T {W/L 1/0.13, near 0.35 V, 2 kohm} 600 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 320 0 0 {name=MDn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 290 0 0 {name=l83 sig_type=std_logic lab=bn}
C {lab_pin.sym} 840 320 0 0 {name=l84 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 880 350 0 0 {name=l85 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 320 0 0 {name=l86 sig_type=std_logic lab=vss}
T {W/L 1/0.13, near 0.35 V, 2 kohm} 820 365 0 0 0.2 0.2 {}
