v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 120 0 0 {name=p4 lab=en}
C {iopin.sym} -200 160 0 0 {name=p5 lab=in}
C {iopin.sym} -200 200 0 0 {name=p6 lab=out}
C {opin.sym} -200 240 0 0 {name=p7 lab=gate}
C {opin.sym} -200 280 0 0 {name=p8 lab=well}
T {Bootstrapped NMOS switch} -200 -700 0 0 0.3 0.3 {}
T {The bottom plate of Cboost is also the well of the main switch and of every slave, so the wells follow in while the switch is on} -200 -670 0 0 0.3 0.3 {}
T {and sit at vss while it is off. A slave drain held at a DAC level then never forward biases its junction.} -200 -640 0 0 0.3 0.3 {}
T {Mtop and Mdischarge form an inverter supplied by Cboost and driven by gp, so the discharge path never sees more than Cboost's voltage.} -200 -610 0 0 0.3 0.3 {}
T {At turn-off gp rises as the wells start to fall. Low inputs turn Mtop off at once, and at high inputs the gate follows the wells down.} -200 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mmain
l=0.13u
w='w'
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=well}
T {W 12u for 60 ohm, bulk on well, isolated p-well} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Minput
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=well}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=well}
T {W 3u, also charges the wells, p-well on well} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mbottom
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=well}
C {lab_pin.sym} 380 0 0 1 {name=l10 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {W 4u, sets turn-off at high in} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mtop
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=boost}
C {lab_pin.sym} 580 0 0 1 {name=l14 sig_type=std_logic lab=gp}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=boost}
T {W 8u, gate follows boost, n-well on boost} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mcharge
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=boost}
C {lab_pin.sym} 780 0 0 1 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=boost}
T {recharges Cboost, n-well on boost} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mdischarge
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=gate}
C {lab_pin.sym} 980 0 0 1 {name=l22 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=well}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=well}
T {gate to bottom plate, p-well on well} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mlink
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1180 0 0 1 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=well}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=well}
T {weaker than Mrelease, p-well on well} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mstart
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l29 sig_type=std_logic lab=gp}
C {lab_pin.sym} -20 300 0 1 {name=l30 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 20 330 0 0 {name=l31 sig_type=std_logic lab=well}
C {lab_pin.sym} 20 300 0 0 {name=l32 sig_type=std_logic lab=gp}
T {n-well on gp, no body effect} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=Mrelease
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 180 300 0 1 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 330 0 0 {name=l35 sig_type=std_logic lab=gp}
C {lab_pin.sym} 220 300 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {beats Mlink} 140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Mhold
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 300 0 1 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 330 0 0 {name=l39 sig_type=std_logic lab=gp}
C {lab_pin.sym} 420 300 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {holds gp high while disabled} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=Mnandp1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 0 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 300 0 1 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 330 0 0 {name=l43 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 620 300 0 0 {name=l44 sig_type=std_logic lab=vdda}
T {W 0.5u, light clk load} 540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=Mnandp2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 300 0 1 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 330 0 0 {name=l47 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 820 300 0 0 {name=l48 sig_type=std_logic lab=vdda}
T {clock NAND} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=Mnandn1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 270 0 0 {name=l49 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 980 300 0 1 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1020 330 0 0 {name=l51 sig_type=std_logic lab=stack}
C {lab_pin.sym} 1020 300 0 0 {name=l52 sig_type=std_logic lab=vss}
T {clock NAND} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mnandn2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 0 {name=l53 sig_type=std_logic lab=stack}
C {lab_pin.sym} 1180 300 0 1 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 330 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l56 sig_type=std_logic lab=vss}
T {W 0.5u, little overlap into the stack} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Cboost
model=cap_cmim
w='sqrt((24e-9*(w+wslave)+300e-15)/1.5e-3)'
l='sqrt((24e-9*(w+wslave)+300e-15)/1.5e-3)'
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 570 0 0 {name=l57 sig_type=std_logic lab=boost}
C {lab_pin.sym} 0 630 0 0 {name=l58 sig_type=std_logic lab=well}
T {300 fF + 24 fF per um of w + wslave} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=Cstack
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 570 0 0 {name=l59 sig_type=std_logic lab=stack}
C {lab_pin.sym} 200 630 0 0 {name=l60 sig_type=std_logic lab=vss}
T {10 fF, keeps the stack above -0.1 V when en falls} 140 650 0 0 0.2 0.2 {}
