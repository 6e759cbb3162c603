v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped NMOS switch} -720 -960 0 0 0.35 0.35 {}
T {The bottom plate of Cboost is also the well of the main switch and of every slave, so the wells follow in while the switch is on} -720 -910 0 0 0.2 0.2 {}
T {and sit at vss while it is off. A slave drain held at a DAC level then never forward biases its junction.} -720 -885 0 0 0.2 0.2 {}
T {Mtop and Mdischarge form an inverter supplied by Cboost and driven by gp, so the discharge path never sees more than Cboost's voltage.} -720 -860 0 0 0.2 0.2 {}
T {At turn-off gp rises as the wells start to fall. Low inputs turn Mtop off at once, and at high inputs the gate follows the wells down.} -720 -835 0 0 0.2 0.2 {}
N -720 -700 -600 -700 {lab=vdda}
N -600 -700 -320 -700 {lab=vdda}
N -320 -700 320 -700 {lab=vdda}
N -600 -700 -600 -650 {lab=vdda}
N -320 -700 -320 -650 {lab=vdda}
N 320 -700 320 -670 {lab=vdda}
N -600 -620 -600 -650 {lab=vdda}
N -320 -620 -320 -650 {lab=vdda}
N 520 -390 520 -420 {lab=vdda}
N 520 -420 540 -420 {lab=vdda}
N 760 -390 760 -420 {lab=vdda}
N 760 -420 780 -420 {lab=vdda}
N 520 -360 520 -390 {lab=vdda}
N 760 -360 760 -390 {lab=vdda}
N -720 -20 -600 -20 {lab=vss}
N -600 -20 -480 -20 {lab=vss}
N -480 -20 0 -20 {lab=vss}
N -600 -310 -600 -20 {lab=vss}
N -480 -310 -480 -20 {lab=vss}
N 0 -60 0 -20 {lab=vss}
N -600 -340 -600 -310 {lab=vss}
N 0 -90 0 -60 {lab=vss}
N -600 -460 -520 -460 {lab=vss}
N -600 -590 -600 -540 {lab=nclk}
N -320 -590 -320 -540 {lab=nclk}
N -600 -540 -320 -540 {lab=nclk}
N -600 -540 -600 -490 {lab=nclk}
N -320 -540 -200 -540 {lab=nclk}
N -200 -540 -200 -90 {lab=nclk}
N -200 -90 -40 -90 {lab=nclk}
N 540 -240 560 -240 {lab=nclk}
N -600 -430 -600 -400 {lab=stack}
N -600 -400 -600 -370 {lab=stack}
N -600 -400 -480 -400 {lab=stack}
N -480 -400 -480 -370 {lab=stack}
N -680 -620 -640 -620 {lab=clk}
N -680 -460 -640 -460 {lab=clk}
N 460 -360 480 -360 {lab=clk}
N -400 -620 -360 -620 {lab=en}
N -680 -340 -640 -340 {lab=en}
N 700 -360 720 -360 {lab=en}
N 320 -610 320 -580 {lab=boost}
N 320 -580 320 -550 {lab=boost}
N 0 -580 320 -580 {lab=boost}
N 0 -580 0 -550 {lab=boost}
N 320 -640 320 -610 {lab=boost}
N 320 -520 320 -550 {lab=boost}
N 320 -490 320 -460 {lab=gate}
N 320 -460 320 -430 {lab=gate}
N 320 -460 440 -460 {lab=gate}
N 360 -640 440 -640 {lab=gate}
N 440 -640 440 -460 {lab=gate}
N 440 -460 980 -460 {lab=gate}
N 980 -460 1040 -460 {lab=gate}
N 1040 -460 1220 -460 {lab=gate}
N 1220 -460 1460 -460 {lab=gate}
N 940 -240 980 -240 {lab=gate}
N 980 -240 980 -460 {lab=gate}
N 1080 -240 1040 -240 {lab=gate}
N 1040 -240 1040 -460 {lab=gate}
N 1220 -460 1220 -360 {lab=gate}
N 1220 -360 1280 -360 {lab=gate}
N 360 -520 400 -520 {lab=gp}
N 360 -400 400 -400 {lab=gp}
N 400 -520 400 -400 {lab=gp}
N 400 -400 400 -300 {lab=gp}
N 400 -300 520 -300 {lab=gp}
N 520 -300 600 -300 {lab=gp}
N 600 -300 760 -300 {lab=gp}
N 760 -300 900 -300 {lab=gp}
N 520 -330 520 -300 {lab=gp}
N 760 -330 760 -300 {lab=gp}
N 600 -300 600 -270 {lab=gp}
N 900 -300 900 -270 {lab=gp}
N 600 -240 600 -270 {lab=gp}
N 0 -490 0 -150 {lab=well}
N 0 -150 0 -120 {lab=well}
N 0 -150 320 -150 {lab=well}
N 320 -150 600 -150 {lab=well}
N 600 -150 900 -150 {lab=well}
N 900 -150 1120 -150 {lab=well}
N 1120 -150 1460 -150 {lab=well}
N 320 -370 320 -150 {lab=well}
N 600 -210 600 -150 {lab=well}
N 900 -210 900 -150 {lab=well}
N 1120 -210 1120 -150 {lab=well}
N 320 -400 320 -370 {lab=well}
N 900 -240 900 -210 {lab=well}
N 1120 -240 1120 -210 {lab=well}
N 1320 -360 1400 -360 {lab=well}
N 1120 -270 1120 -300 {lab=in}
N 1120 -300 1320 -300 {lab=in}
N 1320 -300 1320 -330 {lab=in}
N 1320 -300 1460 -300 {lab=in}
N 1320 -390 1320 -420 {lab=out}
N 1320 -420 1460 -420 {lab=out}
C {iopin.sym} -720 -700 0 1 {name=p1 lab=vdda}
C {iopin.sym} -720 -20 0 1 {name=p2 lab=vss}
C {ipin.sym} -680 -620 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -620 0 0 {name=p4 lab=en}
C {iopin.sym} 1460 -300 0 0 {name=p5 lab=in}
C {iopin.sym} 1460 -420 0 0 {name=p6 lab=out}
C {opin.sym} 1460 -460 0 0 {name=p7 lab=gate}
C {opin.sym} 1460 -150 0 0 {name=p8 lab=well}
C {lab_pin.sym} -680 -460 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 460 -360 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} -680 -340 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 700 -360 0 0 {name=l4 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 -240 0 0 {name=l5 sig_type=std_logic lab=nclk}
C {lab_pin.sym} 540 -420 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 -420 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -520 -460 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -360 0 1 {name=l9 sig_type=std_logic lab=well}
C {lab_wire.sym} -240 -540 0 0 {name=l10 sig_type=std_logic lab=nclk}
C {lab_wire.sym} -540 -400 0 0 {name=l11 sig_type=std_logic lab=stack}
C {lab_wire.sym} 160 -580 0 0 {name=l12 sig_type=std_logic lab=boost}
C {lab_wire.sym} 840 -300 0 0 {name=l13 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -360 0 0 {name=Mmain
l=0.13u
w='w'
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W 12u for 60 ohm, bulk on well,
isolated p-well} 1330 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -240 0 0 {name=Minput
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W 3u, also charges the wells,
p-well on well} 1130 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -90 0 0 {name=Mbottom
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W 4u, sets turn-off at high in} 10 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -520 0 1 {name=Mtop
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W 8u, gate follows boost,
n-well on boost} 220 -535 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -640 2 0 {name=Mcharge
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {recharges Cboost,
n-well on boost} 220 -665 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -400 0 1 {name=Mdischarge
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {gate to bottom plate,
p-well on well} 220 -415 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -240 0 1 {name=Mlink
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {weaker than Mrelease,
p-well on well} 890 -200 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -240 0 0 {name=Mstart
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {n-well on gp,
no body effect} 610 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -360 0 0 {name=Mrelease
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {beats Mlink} 530 -322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -360 0 0 {name=Mhold
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {holds gp high
while disabled} 850 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -620 0 0 {name=Mnandp1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W 0.5u, light clk load} -590 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -620 0 0 {name=Mnandp2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {clock NAND} -310 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -460 0 0 {name=Mnandn1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {clock NAND} -700 -500 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -340 0 0 {name=Mnandn2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {W 0.5u, little overlap
into the stack} -700 -300 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -520 0 0 {name=Cboost
model=cap_cmim
w='sqrt((24e-9*(w+wslave)+300e-15)/1.5e-3)'
l='sqrt((24e-9*(w+wslave)+300e-15)/1.5e-3)'
m=1
spiceprefix=X
hide_texts=true
}
T {Cboost
300 fF + 24 fF per um
of w + wslave} -15 -545 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -480 -340 0 0 {name=Cstack
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X
hide_texts=true
}
T {Cstack, 10 fF, keeps the stack
above -0.1 V when en falls} -460 -365 0 0 0.2 0.2 {}
