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
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=in}
T {main switch, bulk tied to source in (isolated p-well)} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Cboost
model=cap_cmim
w='sqrt((24e-9*(w+wslave)+40e-15)/1.5e-3)'
l='sqrt((24e-9*(w+wslave)+40e-15)/1.5e-3)'
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=boost}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=bottom}
T {24 fF per um of w + wslave, gate at in + 0.85 VDDA} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mcharge
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=boost}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=boost}
T {recharges Cboost in the off phase, n-well on boost} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mbottom
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 580 0 0 1 {name=l12 sig_type=std_logic lab=clkbd}
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {holds bottom until Minput is on} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=Mbottom2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 0 {name=l15 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 580 -300 0 1 {name=l16 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 620 -270 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=l18 sig_type=std_logic lab=vss}
T {pulls bottom first at turn-off} 540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Minput
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 780 0 0 1 {name=l20 sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 30 0 0 {name=l21 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 820 0 0 0 {name=l22 sig_type=std_logic lab=bottom}
T {bottom plate to in, p-well on bottom} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mtop
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=boost}
C {lab_pin.sym} -20 300 0 1 {name=l24 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 330 0 0 {name=l25 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 300 0 0 {name=l26 sig_type=std_logic lab=boost}
T {boost to gate, n-well on boost} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Mlink
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 0 {name=l27 sig_type=std_logic lab=gp}
C {lab_pin.sym} 180 300 0 1 {name=l28 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 330 0 0 {name=l29 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 220 300 0 0 {name=l30 sig_type=std_logic lab=bottom}
T {holds Mtop on, p-well on bottom} 140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mstart
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 0 {name=l31 sig_type=std_logic lab=gp}
C {lab_pin.sym} 380 300 0 1 {name=l32 sig_type=std_logic lab=clkon}
C {lab_pin.sym} 420 330 0 0 {name=l33 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 420 300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {starts Mtop at the rising clock} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=Mrelease
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 0 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 300 0 1 {name=l36 sig_type=std_logic lab=clkon}
C {lab_pin.sym} 620 330 0 0 {name=l37 sig_type=std_logic lab=gp}
C {lab_pin.sym} 620 300 0 0 {name=l38 sig_type=std_logic lab=vdda}
T {turns Mtop off} 540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=Mcascode
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l39 sig_type=std_logic lab=gate}
C {lab_pin.sym} 780 300 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 330 0 0 {name=l41 sig_type=std_logic lab=mid}
C {lab_pin.sym} 820 300 0 0 {name=l42 sig_type=std_logic lab=mid}
T {limits Mdischarge drain, p-well on mid} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=Mdischarge
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 270 0 0 {name=l43 sig_type=std_logic lab=mid}
C {lab_pin.sym} 980 300 0 1 {name=l44 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1020 330 0 0 {name=l45 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 1020 300 0 0 {name=l46 sig_type=std_logic lab=vss}
T {gate to vss, last at turn-off} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mdischarge2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 0 {name=l47 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 1180 300 0 1 {name=l48 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 1220 330 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l50 sig_type=std_logic lab=vss}
T {released first at turn-on} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mnand1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 600 0 1 {name=l52 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 630 0 0 {name=l53 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 20 600 0 0 {name=l54 sig_type=std_logic lab=vdda}
T {clock gate, small clk load} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mnand2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 0 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 180 600 0 1 {name=l56 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 630 0 0 {name=l57 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 220 600 0 0 {name=l58 sig_type=std_logic lab=vdda}
T {enable} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mnand3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l59 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 380 600 0 1 {name=l60 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 630 0 0 {name=l61 sig_type=std_logic lab=stack}
C {lab_pin.sym} 420 600 0 0 {name=l62 sig_type=std_logic lab=vss}
T {clock gate} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mnand4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l63 sig_type=std_logic lab=stack}
C {lab_pin.sym} 580 600 0 1 {name=l64 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 630 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l66 sig_type=std_logic lab=vss}
T {enable} 540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mbuf1p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 870 0 0 {name=l67 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 900 0 1 {name=l68 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 20 930 0 0 {name=l69 sig_type=std_logic lab=clkon}
C {lab_pin.sym} 20 900 0 0 {name=l70 sig_type=std_logic lab=vdda}
T {buffer} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=Mbuf1n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 870 0 0 {name=l71 sig_type=std_logic lab=clkon}
C {lab_pin.sym} 180 900 0 1 {name=l72 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 220 930 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l74 sig_type=std_logic lab=vss}
T {buffer} 140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=Mbuf2p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 870 0 0 {name=l75 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 900 0 1 {name=l76 sig_type=std_logic lab=clkon}
C {lab_pin.sym} 420 930 0 0 {name=l77 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 420 900 0 0 {name=l78 sig_type=std_logic lab=vdda}
T {drives the off devices} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=Mbuf2n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 870 0 0 {name=l79 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 580 900 0 1 {name=l80 sig_type=std_logic lab=clkon}
C {lab_pin.sym} 620 930 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l82 sig_type=std_logic lab=vss}
T {drives the off devices} 540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=Mdelay1p
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 870 0 0 {name=l83 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 900 0 1 {name=l84 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 820 930 0 0 {name=l85 sig_type=std_logic lab=clkbn}
C {lab_pin.sym} 820 900 0 0 {name=l86 sig_type=std_logic lab=vdda}
T {slow, delays bottom release} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=Mdelay1n
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 870 0 0 {name=l87 sig_type=std_logic lab=clkbn}
C {lab_pin.sym} 980 900 0 1 {name=l88 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1020 930 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l90 sig_type=std_logic lab=vss}
T {slow, delays bottom release} 940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=Mdelay2p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 870 0 0 {name=l91 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 900 0 1 {name=l92 sig_type=std_logic lab=clkbn}
C {lab_pin.sym} 1220 930 0 0 {name=l93 sig_type=std_logic lab=clkbd}
C {lab_pin.sym} 1220 900 0 0 {name=l94 sig_type=std_logic lab=vdda}
T {drives Mbottom} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=Mdelay2n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 870 0 0 {name=l95 sig_type=std_logic lab=clkbd}
C {lab_pin.sym} 1380 900 0 1 {name=l96 sig_type=std_logic lab=clkbn}
C {lab_pin.sym} 1420 930 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 900 0 0 {name=l98 sig_type=std_logic lab=vss}
T {drives Mbottom} 1340 950 0 0 0.2 0.2 {}
