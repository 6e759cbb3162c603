v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Half of the stage-1 C2: VDDA, VREFP, VREFN or VSS from a three-bit thermometer} -800 -1880 0 0 0.3 0.3 {}
T {nand2: VDDA gate} -800 -1800 0 0 0.2 0.2 {}
T {nand3: VREFP gate} -800 -1390 0 0 0.2 0.2 {}
T {nor3: VREFN gate} -800 -860 0 0 0.2 0.2 {}
T {nor2: VSS gate} -800 -340 0 0 0.2 0.2 {}
T {level switches} 240 -1040 0 0 0.2 0.2 {}
N -800 -1760 -600 -1760 {lab=vdda}
N -600 -1760 -340 -1760 {lab=vdda}
N -340 -1760 440 -1760 {lab=vdda}
N -600 -1760 -600 -1730 {lab=vdda}
N -340 -1760 -340 -1730 {lab=vdda}
N 440 -1760 440 -1670 {lab=vdda}
N -600 -1700 -600 -1730 {lab=vdda}
N -340 -1700 -340 -1730 {lab=vdda}
N 440 -1640 440 -1670 {lab=vdda}
N -680 -1350 -600 -1350 {lab=vdda}
N -600 -1350 -340 -1350 {lab=vdda}
N -340 -1350 -80 -1350 {lab=vdda}
N -600 -1350 -600 -1320 {lab=vdda}
N -340 -1350 -340 -1320 {lab=vdda}
N -80 -1350 -80 -1320 {lab=vdda}
N -600 -1290 -600 -1320 {lab=vdda}
N -340 -1290 -340 -1320 {lab=vdda}
N -80 -1290 -80 -1320 {lab=vdda}
N -600 -810 -600 -830 {lab=vdda}
N -600 -830 -560 -830 {lab=vdda}
N -600 -780 -600 -810 {lab=vdda}
N -600 -660 -520 -660 {lab=vdda}
N -600 -540 -520 -540 {lab=vdda}
N -600 -290 -600 -310 {lab=vdda}
N -600 -310 -560 -310 {lab=vdda}
N -600 -260 -600 -290 {lab=vdda}
N -600 -140 -520 -140 {lab=vdda}
N 200 -1230 280 -1230 {lab=vdda}
N -800 60 -600 60 {lab=vss}
N -600 60 -340 60 {lab=vss}
N -340 60 440 60 {lab=vss}
N -600 10 -600 60 {lab=vss}
N -340 10 -340 60 {lab=vss}
N 440 -50 440 60 {lab=vss}
N -600 -20 -600 10 {lab=vss}
N -340 -20 -340 10 {lab=vss}
N 440 -80 440 -50 {lab=vss}
N -600 -1580 -520 -1580 {lab=vss}
N -600 -1430 -600 -1410 {lab=vss}
N -600 -1410 -560 -1410 {lab=vss}
N -600 -1460 -600 -1430 {lab=vss}
N -600 -1170 -520 -1170 {lab=vss}
N -600 -1050 -520 -1050 {lab=vss}
N -600 -900 -600 -880 {lab=vss}
N -600 -880 -560 -880 {lab=vss}
N -600 -930 -600 -900 {lab=vss}
N -680 -360 -600 -360 {lab=vss}
N -600 -360 -340 -360 {lab=vss}
N -340 -360 -80 -360 {lab=vss}
N -600 -390 -600 -360 {lab=vss}
N -340 -390 -340 -360 {lab=vss}
N -80 -390 -80 -360 {lab=vss}
N -600 -420 -600 -390 {lab=vss}
N -340 -420 -340 -390 {lab=vss}
N -80 -420 -80 -390 {lab=vss}
N 200 -480 280 -480 {lab=vss}
N -600 -1670 -600 -1640 {lab=gtop}
N -340 -1670 -340 -1640 {lab=gtop}
N -600 -1640 -340 -1640 {lab=gtop}
N -600 -1640 -600 -1610 {lab=gtop}
N -340 -1640 400 -1640 {lab=gtop}
N -600 -1550 -600 -1490 {lab=s1}
N -600 -1260 -600 -1230 {lab=gpos}
N -340 -1260 -340 -1230 {lab=gpos}
N -80 -1260 -80 -1230 {lab=gpos}
N -600 -1230 -340 -1230 {lab=gpos}
N -340 -1230 -80 -1230 {lab=gpos}
N -80 -1230 160 -1230 {lab=gpos}
N -600 -1230 -600 -1200 {lab=gpos}
N -600 -1140 -600 -1080 {lab=s2}
N -600 -1020 -600 -960 {lab=s3}
N -600 -750 -600 -690 {lab=s4}
N -600 -630 -600 -570 {lab=s5}
N -600 -510 -600 -480 {lab=gneg}
N -600 -480 -600 -450 {lab=gneg}
N -600 -480 -340 -480 {lab=gneg}
N -340 -480 -80 -480 {lab=gneg}
N -80 -480 160 -480 {lab=gneg}
N -340 -480 -340 -450 {lab=gneg}
N -80 -480 -80 -450 {lab=gneg}
N -600 -230 -600 -170 {lab=s6}
N -600 -110 -600 -80 {lab=gbot}
N -600 -80 -600 -50 {lab=gbot}
N -600 -80 -340 -80 {lab=gbot}
N -340 -80 -340 -50 {lab=gbot}
N -340 -80 400 -80 {lab=gbot}
N 200 -1260 200 -1300 {lab=vrefp}
N 200 -1300 280 -1300 {lab=vrefp}
N 200 -450 200 -410 {lab=vrefn}
N 200 -410 280 -410 {lab=vrefn}
N 440 -1610 440 -850 {lab=out}
N 440 -850 440 -110 {lab=out}
N 200 -1200 200 -850 {lab=out}
N 200 -850 200 -510 {lab=out}
N 200 -850 440 -850 {lab=out}
N 440 -850 560 -850 {lab=out}
N -680 -1700 -640 -1700 {lab=en}
N -680 -1580 -640 -1580 {lab=en}
N -680 -1290 -640 -1290 {lab=en}
N -680 -1170 -640 -1170 {lab=en}
N -420 -1700 -380 -1700 {lab=thigh}
N -680 -1460 -640 -1460 {lab=thigh}
N -420 -1290 -380 -1290 {lab=tmid}
N -680 -1050 -640 -1050 {lab=tmid}
N -680 -540 -640 -540 {lab=tmid}
N -140 -420 -120 -420 {lab=tmid}
N -160 -1290 -120 -1290 {lab=thighb}
N -680 -930 -640 -930 {lab=thighb}
N -680 -780 -640 -780 {lab=enb}
N -680 -420 -640 -420 {lab=enb}
N -680 -260 -640 -260 {lab=enb}
N -680 -20 -640 -20 {lab=enb}
N -680 -660 -640 -660 {lab=tlowb}
N -400 -420 -380 -420 {lab=tlowb}
N -680 -140 -640 -140 {lab=tlow}
N -400 -20 -380 -20 {lab=tlow}
C {iopin.sym} -800 -1760 0 1 {name=p1 lab=vdda}
C {iopin.sym} -800 60 0 1 {name=p2 lab=vss}
C {ipin.sym} -680 -1700 0 0 {name=p3 lab=en}
C {ipin.sym} -680 -780 0 0 {name=p4 lab=enb}
C {ipin.sym} -680 -140 0 0 {name=p5 lab=tlow}
C {ipin.sym} -680 -660 0 0 {name=p6 lab=tlowb}
C {ipin.sym} -420 -1290 0 0 {name=p7 lab=tmid}
C {ipin.sym} -420 -1700 0 0 {name=p8 lab=thigh}
C {ipin.sym} -160 -1290 0 0 {name=p9 lab=thighb}
C {iopin.sym} 280 -1300 0 0 {name=p10 lab=vrefp}
C {iopin.sym} 280 -410 0 0 {name=p11 lab=vrefn}
C {iopin.sym} 560 -850 0 0 {name=p12 lab=out}
C {lab_pin.sym} -680 -1580 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} -680 -1290 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -680 -1170 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} -680 -1460 0 0 {name=l4 sig_type=std_logic lab=thigh}
C {lab_pin.sym} -680 -1050 0 0 {name=l5 sig_type=std_logic lab=tmid}
C {lab_pin.sym} -680 -540 0 0 {name=l6 sig_type=std_logic lab=tmid}
C {lab_pin.sym} -140 -420 0 0 {name=l7 sig_type=std_logic lab=tmid}
C {lab_pin.sym} -680 -930 0 0 {name=l8 sig_type=std_logic lab=thighb}
C {lab_pin.sym} -680 -420 0 0 {name=l9 sig_type=std_logic lab=enb}
C {lab_pin.sym} -680 -260 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} -680 -20 0 0 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} -400 -420 0 0 {name=l12 sig_type=std_logic lab=tlowb}
C {lab_pin.sym} -400 -20 0 0 {name=l13 sig_type=std_logic lab=tlow}
C {lab_pin.sym} -680 -1350 0 0 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -560 -830 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -520 -660 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -520 -540 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -560 -310 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -520 -140 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 -1230 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -520 -1580 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 -1410 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -1170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -1050 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 -880 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 -360 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -480 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_wire.sym} -200 -1640 0 0 {name=l28 sig_type=std_logic lab=gtop}
C {lab_wire.sym} 40 -1230 0 0 {name=l29 sig_type=std_logic lab=gpos}
C {lab_wire.sym} 40 -480 0 0 {name=l30 sig_type=std_logic lab=gneg}
C {lab_wire.sym} -200 -80 0 0 {name=l31 sig_type=std_logic lab=gbot}
C {lab_wire.sym} -600 -1520 0 0 {name=l32 sig_type=std_logic lab=s1}
C {lab_wire.sym} -600 -1110 0 0 {name=l33 sig_type=std_logic lab=s2}
C {lab_wire.sym} -600 -990 0 0 {name=l34 sig_type=std_logic lab=s3}
C {lab_wire.sym} -600 -720 0 0 {name=l35 sig_type=std_logic lab=s4}
C {lab_wire.sym} -600 -600 0 0 {name=l36 sig_type=std_logic lab=s5}
C {lab_wire.sym} -600 -200 0 0 {name=l37 sig_type=std_logic lab=s6}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -1700 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit} -535 -1705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -1700 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit} -275 -1705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -1580 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -1460 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked pair, 2x unit} -590 -1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -1290 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -1290 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -1290 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit} -535 -1295 0 0 0.2 0.2 {}
T {unit} -275 -1295 0 0 0.2 0.2 {}
T {unit} -15 -1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -1170 0 0 {name=MN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -1050 0 0 {name=MN4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -930 0 0 {name=MN5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of three,
3x unit} -460 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -780 0 0 {name=MP6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -660 0 0 {name=MP7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -540 0 0 {name=MP8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series three,
3x unit} -460 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -420 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -420 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -420 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit} -535 -425 0 0 0.2 0.2 {}
T {unit} -275 -425 0 0 0.2 0.2 {}
T {unit} -15 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -260 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -140 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2x unit} -590 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -20 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -20 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit} -535 -25 0 0 0.2 0.2 {}
T {unit} -275 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -1640 0 0 {name=MSTOP l=0.13u w='wp' ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {to VDDA, +2 Vref} 530 -1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -1230 0 0 {name=MSPOS l=0.13u w='wp' ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {to VREFP} 360 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -480 0 0 {name=MSNEG l=0.13u w='wn' ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {to VREFN} 360 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -80 0 0 {name=MSBOT l=0.13u w='wn' ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {to VSS, -2 Vref} 530 -90 0 0 0.2 0.2 {}
