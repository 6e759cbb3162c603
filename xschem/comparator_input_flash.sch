v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Flash comparator input: sampling capacitors and switches, threshold set by j and the fine bits} -1400 -500 0 0 0.35 0.35 {}
T {phase drivers} -1400 -440 0 0 0.3 0.3 {}
T {outn sampling half} 0 -440 0 0 0.3 0.3 {}
T {outp sampling half} 1980 -440 0 0 0.3 0.3 {}
T {fine decode} -1400 220 0 0 0.3 0.3 {}
T {top plate reset drive} -1340 -370 0 0 0.2 0.2 {}
T {reference delay chain} -1040 -370 0 0 0.2 0.2 {}
T {pmos after input opens} -740 -370 0 0 0.2 0.2 {}
T {nmos one stage later} -440 -370 0 0 0.2 0.2 {}
N -1400 -320 -1280 -320 {lab=vdda}
N -1280 -320 -980 -320 {lab=vdda}
N -980 -320 -680 -320 {lab=vdda}
N -680 -320 -380 -320 {lab=vdda}
N -1400 160 -1280 160 {lab=vss}
N -1280 160 -980 160 {lab=vss}
N -980 160 -680 160 {lab=vss}
N -680 160 -380 160 {lab=vss}
N -1400 -80 -1340 -80 {lab=phe}
N -1340 -160 -1340 -80 {lab=phe}
N -1340 -80 -1340 0 {lab=phe}
N -1340 -160 -1320 -160 {lab=phe}
N -1340 0 -1320 0 {lab=phe}
N -1280 -320 -1280 -220 {lab=vdda}
N -1280 -220 -1280 -190 {lab=vdda}
N -1280 -160 -1250 -160 {lab=vdda}
N -1250 -160 -1250 -220 {lab=vdda}
N -1250 -220 -1280 -220 {lab=vdda}
N -1280 -130 -1280 -80 {lab=pheb}
N -1280 -80 -1280 -30 {lab=pheb}
N -1280 -80 -1200 -80 {lab=pheb}
N -1280 30 -1280 60 {lab=vss}
N -1280 60 -1280 160 {lab=vss}
N -1280 0 -1250 0 {lab=vss}
N -1250 0 -1250 60 {lab=vss}
N -1250 60 -1280 60 {lab=vss}
N -1080 -80 -1040 -80 {lab=phd}
N -1040 -160 -1040 -80 {lab=phd}
N -1040 -80 -1040 0 {lab=phd}
N -1040 -160 -1020 -160 {lab=phd}
N -1040 0 -1020 0 {lab=phd}
N -980 -320 -980 -220 {lab=vdda}
N -980 -220 -980 -190 {lab=vdda}
N -980 -160 -950 -160 {lab=vdda}
N -950 -160 -950 -220 {lab=vdda}
N -950 -220 -980 -220 {lab=vdda}
N -980 -130 -980 -80 {lab=phdb}
N -980 -80 -980 -30 {lab=phdb}
N -980 -80 -740 -80 {lab=phdb}
N -980 30 -980 60 {lab=vss}
N -980 60 -980 160 {lab=vss}
N -980 0 -950 0 {lab=vss}
N -950 0 -950 60 {lab=vss}
N -950 60 -980 60 {lab=vss}
N -740 -160 -740 -80 {lab=phdb}
N -740 -80 -740 0 {lab=phdb}
N -740 -160 -720 -160 {lab=phdb}
N -740 0 -720 0 {lab=phdb}
N -680 -320 -680 -220 {lab=vdda}
N -680 -220 -680 -190 {lab=vdda}
N -680 -160 -650 -160 {lab=vdda}
N -650 -160 -650 -220 {lab=vdda}
N -650 -220 -680 -220 {lab=vdda}
N -680 -130 -680 -80 {lab=refpb}
N -680 -80 -680 -30 {lab=refpb}
N -680 -80 -440 -80 {lab=refpb}
N -680 30 -680 60 {lab=vss}
N -680 60 -680 160 {lab=vss}
N -680 0 -650 0 {lab=vss}
N -650 0 -650 60 {lab=vss}
N -650 60 -680 60 {lab=vss}
N -440 -160 -440 -80 {lab=refpb}
N -440 -80 -440 0 {lab=refpb}
N -440 -160 -420 -160 {lab=refpb}
N -440 0 -420 0 {lab=refpb}
N -380 -320 -380 -220 {lab=vdda}
N -380 -220 -380 -190 {lab=vdda}
N -380 -160 -350 -160 {lab=vdda}
N -350 -160 -350 -220 {lab=vdda}
N -350 -220 -380 -220 {lab=vdda}
N -380 -130 -380 -80 {lab=refn}
N -380 -80 -380 -30 {lab=refn}
N -380 -80 -300 -80 {lab=refn}
N -380 30 -380 60 {lab=vss}
N -380 60 -380 160 {lab=vss}
N -380 0 -350 0 {lab=vss}
N -350 0 -350 60 {lab=vss}
N -350 60 -380 60 {lab=vss}
N 0 -160 120 -160 {lab=outn}
N 120 -160 400 -160 {lab=outn}
N 400 -160 680 -160 {lab=outn}
N 680 -160 1240 -160 {lab=outn}
N 120 -160 120 -130 {lab=outn}
N 680 -160 680 -130 {lab=outn}
N 1240 -160 1240 -130 {lab=outn}
N 400 -230 400 -160 {lab=outn}
N 400 -290 400 -320 {lab=vrefp}
N 400 -320 440 -320 {lab=vrefp}
N 300 -260 360 -260 {lab=pheb}
N 400 -260 460 -260 {lab=vdda}
N 120 -70 120 -20 {lab=pp}
N 20 -20 120 -20 {lab=pp}
N 120 -20 220 -20 {lab=pp}
N 20 -20 20 10 {lab=pp}
N 220 -20 220 10 {lab=pp}
N -80 40 -20 40 {lab=gatep}
N 20 40 60 40 {lab=wellp}
N 20 70 20 100 {lab=vinp}
N 20 100 -20 100 {lab=vinp}
N 260 40 320 40 {lab=refpb}
N 220 40 180 40 {lab=vdda}
N 220 70 220 100 {lab=vrefp}
N 220 100 260 100 {lab=vrefp}
N 680 -70 680 -20 {lab=pn}
N 580 -20 680 -20 {lab=pn}
N 680 -20 780 -20 {lab=pn}
N 580 -20 580 10 {lab=pn}
N 780 -20 780 10 {lab=pn}
N 480 40 540 40 {lab=gatep}
N 580 40 620 40 {lab=wellp}
N 580 70 580 100 {lab=vinp}
N 580 100 540 100 {lab=vinp}
N 820 40 880 40 {lab=refn}
N 780 40 740 40 {lab=vss}
N 780 70 780 100 {lab=vrefn}
N 780 100 820 100 {lab=vrefn}
N 1240 -70 1240 -20 {lab=sp0}
N 1140 -20 1240 -20 {lab=sp0}
N 1240 -20 1340 -20 {lab=sp0}
N 1340 -20 1580 -20 {lab=sp0}
N 1140 -20 1140 10 {lab=sp0}
N 1340 -20 1340 10 {lab=sp0}
N 1580 -20 1580 10 {lab=sp0}
N 1040 40 1100 40 {lab=gatep}
N 1140 40 1180 40 {lab=wellp}
N 1140 70 1140 100 {lab=vinp}
N 1140 100 1100 100 {lab=vinp}
N 1380 40 1440 40 {lab=f0nb}
N 1340 40 1300 40 {lab=vdda}
N 1340 70 1340 100 {lab=vrefp}
N 1340 100 1380 100 {lab=vrefp}
N 1620 40 1680 40 {lab=f0p}
N 1580 40 1540 40 {lab=vss}
N 1580 70 1580 100 {lab=vrefn}
N 1580 100 1620 100 {lab=vrefn}
N 2100 -160 2380 -160 {lab=outp}
N 2380 -160 2660 -160 {lab=outp}
N 2660 -160 3220 -160 {lab=outp}
N 3220 -160 3700 -160 {lab=outp}
N 2100 -160 2100 -130 {lab=outp}
N 2660 -160 2660 -130 {lab=outp}
N 3220 -160 3220 -130 {lab=outp}
N 2380 -230 2380 -160 {lab=outp}
N 2380 -290 2380 -320 {lab=vrefp}
N 2380 -320 2420 -320 {lab=vrefp}
N 2280 -260 2340 -260 {lab=pheb}
N 2380 -260 2440 -260 {lab=vdda}
N 2100 -70 2100 -20 {lab=np}
N 2000 -20 2100 -20 {lab=np}
N 2100 -20 2200 -20 {lab=np}
N 2000 -20 2000 10 {lab=np}
N 2200 -20 2200 10 {lab=np}
N 1900 40 1960 40 {lab=gaten}
N 2000 40 2040 40 {lab=welln}
N 2000 70 2000 100 {lab=vinn}
N 2000 100 1960 100 {lab=vinn}
N 2240 40 2300 40 {lab=refpb}
N 2200 40 2160 40 {lab=vdda}
N 2200 70 2200 100 {lab=vrefp}
N 2200 100 2240 100 {lab=vrefp}
N 2660 -70 2660 -20 {lab=nn}
N 2560 -20 2660 -20 {lab=nn}
N 2660 -20 2760 -20 {lab=nn}
N 2560 -20 2560 10 {lab=nn}
N 2760 -20 2760 10 {lab=nn}
N 2460 40 2520 40 {lab=gaten}
N 2560 40 2600 40 {lab=welln}
N 2560 70 2560 100 {lab=vinn}
N 2560 100 2520 100 {lab=vinn}
N 2800 40 2860 40 {lab=refn}
N 2760 40 2720 40 {lab=vss}
N 2760 70 2760 100 {lab=vrefn}
N 2760 100 2800 100 {lab=vrefn}
N 3220 -70 3220 -20 {lab=sn1}
N 3120 -20 3220 -20 {lab=sn1}
N 3220 -20 3320 -20 {lab=sn1}
N 3320 -20 3560 -20 {lab=sn1}
N 3120 -20 3120 10 {lab=sn1}
N 3320 -20 3320 10 {lab=sn1}
N 3560 -20 3560 10 {lab=sn1}
N 3020 40 3080 40 {lab=gaten}
N 3120 40 3160 40 {lab=welln}
N 3120 70 3120 100 {lab=vinn}
N 3120 100 3080 100 {lab=vinn}
N 3360 40 3420 40 {lab=f1nb}
N 3320 40 3280 40 {lab=vdda}
N 3320 70 3320 100 {lab=vrefp}
N 3320 100 3360 100 {lab=vrefp}
N 3600 40 3660 40 {lab=f1p}
N 3560 40 3520 40 {lab=vss}
N 3560 70 3560 100 {lab=vrefn}
N 3560 100 3600 100 {lab=vrefn}
N -1440 300 -1280 300 {lab=vdda}
N -1280 300 -860 300 {lab=vdda}
N -860 300 -280 300 {lab=vdda}
N -280 300 80 300 {lab=vdda}
N 80 300 660 300 {lab=vdda}
N 660 300 1060 300 {lab=vdda}
N 1060 300 1480 300 {lab=vdda}
N 1480 300 1860 300 {lab=vdda}
N -1440 760 -1280 760 {lab=vss}
N -1280 760 -1040 760 {lab=vss}
N -1040 760 -860 760 {lab=vss}
N -860 760 -460 760 {lab=vss}
N -460 760 -280 760 {lab=vss}
N -280 760 80 760 {lab=vss}
N 80 760 480 760 {lab=vss}
N 480 760 660 760 {lab=vss}
N 660 760 1060 760 {lab=vss}
N 1060 760 1300 760 {lab=vss}
N 1300 760 1480 760 {lab=vss}
N 1480 760 1860 760 {lab=vss}
N -1400 580 -1340 580 {lab=fine0}
N -1340 440 -1340 580 {lab=fine0}
N -1340 580 -1340 640 {lab=fine0}
N -1340 440 -1320 440 {lab=fine0}
N -1340 640 -1320 640 {lab=fine0}
N -1280 470 -1280 500 {lab=f0b}
N -1280 500 -1280 610 {lab=f0b}
N -1280 500 -1100 500 {lab=f0b}
N -1280 440 -1250 440 {lab=vdda}
N -1250 440 -1250 380 {lab=vdda}
N -1250 380 -1280 380 {lab=vdda}
N -1280 410 -1280 380 {lab=vdda}
N -1280 380 -1280 300 {lab=vdda}
N -1280 640 -1250 640 {lab=vss}
N -1250 640 -1250 700 {lab=vss}
N -1250 700 -1280 700 {lab=vss}
N -1280 670 -1280 700 {lab=vss}
N -1280 700 -1280 760 {lab=vss}
N -960 400 -900 400 {lab=phd}
N -1100 500 -900 500 {lab=f0b}
N -1100 500 -1100 640 {lab=f0b}
N -1100 640 -1080 640 {lab=f0b}
N -820 640 -760 640 {lab=phd}
N -860 430 -860 470 {lab=f0p_s}
N -860 530 -860 580 {lab=f0p}
N -860 580 -860 610 {lab=f0p}
N -1040 580 -860 580 {lab=f0p}
N -1040 580 -1040 610 {lab=f0p}
N -860 580 -720 580 {lab=f0p}
N -860 400 -830 400 {lab=vdda}
N -830 400 -830 340 {lab=vdda}
N -830 340 -860 340 {lab=vdda}
N -860 370 -860 340 {lab=vdda}
N -860 340 -860 300 {lab=vdda}
N -860 500 -800 500 {lab=vdda}
N -1040 640 -1010 640 {lab=vss}
N -1010 640 -1010 700 {lab=vss}
N -1010 700 -1040 700 {lab=vss}
N -1040 670 -1040 700 {lab=vss}
N -1040 700 -1040 760 {lab=vss}
N -860 640 -890 640 {lab=vss}
N -890 640 -890 700 {lab=vss}
N -890 700 -860 700 {lab=vss}
N -860 670 -860 700 {lab=vss}
N -860 700 -860 760 {lab=vss}
N -380 400 -320 400 {lab=phd}
N -600 500 -520 500 {lab=fine0}
N -520 500 -320 500 {lab=fine0}
N -520 500 -520 640 {lab=fine0}
N -520 640 -500 640 {lab=fine0}
N -240 640 -180 640 {lab=phd}
N -280 430 -280 470 {lab=f0n_s}
N -280 530 -280 580 {lab=f0n}
N -280 580 -280 610 {lab=f0n}
N -460 580 -280 580 {lab=f0n}
N -460 580 -460 610 {lab=f0n}
N -280 580 20 580 {lab=f0n}
N -280 400 -250 400 {lab=vdda}
N -250 400 -250 340 {lab=vdda}
N -250 340 -280 340 {lab=vdda}
N -280 370 -280 340 {lab=vdda}
N -280 340 -280 300 {lab=vdda}
N -280 500 -220 500 {lab=vdda}
N -460 640 -430 640 {lab=vss}
N -430 640 -430 700 {lab=vss}
N -430 700 -460 700 {lab=vss}
N -460 670 -460 700 {lab=vss}
N -460 700 -460 760 {lab=vss}
N -280 640 -310 640 {lab=vss}
N -310 640 -310 700 {lab=vss}
N -310 700 -280 700 {lab=vss}
N -280 670 -280 700 {lab=vss}
N -280 700 -280 760 {lab=vss}
N 20 440 20 580 {lab=f0n}
N 20 580 20 640 {lab=f0n}
N 20 440 40 440 {lab=f0n}
N 20 640 40 640 {lab=f0n}
N 80 470 80 500 {lab=f0nb}
N 80 500 80 610 {lab=f0nb}
N 80 500 160 500 {lab=f0nb}
N 80 440 110 440 {lab=vdda}
N 110 440 110 380 {lab=vdda}
N 110 380 80 380 {lab=vdda}
N 80 410 80 380 {lab=vdda}
N 80 380 80 300 {lab=vdda}
N 80 640 110 640 {lab=vss}
N 110 640 110 700 {lab=vss}
N 110 700 80 700 {lab=vss}
N 80 670 80 700 {lab=vss}
N 80 700 80 760 {lab=vss}
N 560 400 620 400 {lab=phd}
N 340 500 420 500 {lab=fine1}
N 420 500 620 500 {lab=fine1}
N 420 500 420 640 {lab=fine1}
N 420 640 440 640 {lab=fine1}
N 700 640 760 640 {lab=phd}
N 660 430 660 470 {lab=f1p_s}
N 660 530 660 580 {lab=f1p}
N 660 580 660 610 {lab=f1p}
N 480 580 660 580 {lab=f1p}
N 480 580 480 610 {lab=f1p}
N 660 580 800 580 {lab=f1p}
N 660 400 690 400 {lab=vdda}
N 690 400 690 340 {lab=vdda}
N 690 340 660 340 {lab=vdda}
N 660 370 660 340 {lab=vdda}
N 660 340 660 300 {lab=vdda}
N 660 500 720 500 {lab=vdda}
N 480 640 510 640 {lab=vss}
N 510 640 510 700 {lab=vss}
N 510 700 480 700 {lab=vss}
N 480 670 480 700 {lab=vss}
N 480 700 480 760 {lab=vss}
N 660 640 630 640 {lab=vss}
N 630 640 630 700 {lab=vss}
N 630 700 660 700 {lab=vss}
N 660 670 660 700 {lab=vss}
N 660 700 660 760 {lab=vss}
N 940 580 1000 580 {lab=fine1}
N 1000 440 1000 580 {lab=fine1}
N 1000 580 1000 640 {lab=fine1}
N 1000 440 1020 440 {lab=fine1}
N 1000 640 1020 640 {lab=fine1}
N 1060 470 1060 500 {lab=f1b}
N 1060 500 1060 610 {lab=f1b}
N 1060 500 1240 500 {lab=f1b}
N 1060 440 1090 440 {lab=vdda}
N 1090 440 1090 380 {lab=vdda}
N 1090 380 1060 380 {lab=vdda}
N 1060 410 1060 380 {lab=vdda}
N 1060 380 1060 300 {lab=vdda}
N 1060 640 1090 640 {lab=vss}
N 1090 640 1090 700 {lab=vss}
N 1090 700 1060 700 {lab=vss}
N 1060 670 1060 700 {lab=vss}
N 1060 700 1060 760 {lab=vss}
N 1380 400 1440 400 {lab=phd}
N 1240 500 1440 500 {lab=f1b}
N 1240 500 1240 640 {lab=f1b}
N 1240 640 1260 640 {lab=f1b}
N 1520 640 1580 640 {lab=phd}
N 1480 430 1480 470 {lab=f1n_s}
N 1480 530 1480 580 {lab=f1n}
N 1480 580 1480 610 {lab=f1n}
N 1300 580 1480 580 {lab=f1n}
N 1300 580 1300 610 {lab=f1n}
N 1480 580 1800 580 {lab=f1n}
N 1480 400 1510 400 {lab=vdda}
N 1510 400 1510 340 {lab=vdda}
N 1510 340 1480 340 {lab=vdda}
N 1480 370 1480 340 {lab=vdda}
N 1480 340 1480 300 {lab=vdda}
N 1480 500 1540 500 {lab=vdda}
N 1300 640 1330 640 {lab=vss}
N 1330 640 1330 700 {lab=vss}
N 1330 700 1300 700 {lab=vss}
N 1300 670 1300 700 {lab=vss}
N 1300 700 1300 760 {lab=vss}
N 1480 640 1450 640 {lab=vss}
N 1450 640 1450 700 {lab=vss}
N 1450 700 1480 700 {lab=vss}
N 1480 670 1480 700 {lab=vss}
N 1480 700 1480 760 {lab=vss}
N 1800 440 1800 580 {lab=f1n}
N 1800 580 1800 640 {lab=f1n}
N 1800 440 1820 440 {lab=f1n}
N 1800 640 1820 640 {lab=f1n}
N 1860 470 1860 500 {lab=f1nb}
N 1860 500 1860 610 {lab=f1nb}
N 1860 500 1940 500 {lab=f1nb}
N 1860 440 1890 440 {lab=vdda}
N 1890 440 1890 380 {lab=vdda}
N 1890 380 1860 380 {lab=vdda}
N 1860 410 1860 380 {lab=vdda}
N 1860 380 1860 300 {lab=vdda}
N 1860 640 1890 640 {lab=vss}
N 1890 640 1890 700 {lab=vss}
N 1890 700 1860 700 {lab=vss}
N 1860 670 1860 700 {lab=vss}
N 1860 700 1860 760 {lab=vss}
C {ipin.sym} -1400 -80 0 0 {name=p1 lab=phe}
C {ipin.sym} -1080 -80 0 0 {name=p2 lab=phd}
C {ipin.sym} -1400 860 0 0 {name=p3 lab=vinp}
C {ipin.sym} -1400 890 0 0 {name=p4 lab=vinn}
C {ipin.sym} -1400 920 0 0 {name=p5 lab=gatep}
C {ipin.sym} -1400 950 0 0 {name=p6 lab=gaten}
C {ipin.sym} -1400 980 0 0 {name=pwellp lab=wellp}
C {ipin.sym} -1400 1010 0 0 {name=pwelln lab=welln}
C {ipin.sym} -1400 1040 0 0 {name=p7 lab=vrefp}
C {ipin.sym} -1400 1070 0 0 {name=p8 lab=vrefn}
C {ipin.sym} -1400 580 0 0 {name=p9 lab=fine0}
C {ipin.sym} 940 580 0 0 {name=p10 lab=fine1}
C {opin.sym} 3700 -160 0 0 {name=p11 lab=outp}
C {opin.sym} 0 -160 0 1 {name=p12 lab=outn}
C {iopin.sym} -1400 -320 0 1 {name=p13 lab=vdda}
C {iopin.sym} -1400 160 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -160 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -160 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -160 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -160 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -260 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset to vrefp} 420 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -260 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset to vrefp} 2400 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave, own p-well on wellp} -60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 40 2 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {to vrefp} 200 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 -100 0 0 {name=C1
model=cap_cmim
w=1.14u
l=1.14u
m='7+2*j'
spiceprefix=X
hide_texts=true
}
T {C1
7+2*j units of 2.1 fF} 140 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 40 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave, own p-well on wellp} 500 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 1 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {to vrefn} 760 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 -100 0 0 {name=C2
model=cap_cmim
w=1.14u
l=1.14u
m='8-2*j'
spiceprefix=X
hide_texts=true
}
T {C2
8-2*j units of 2.1 fF} 700 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 40 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave, own p-well on welln} 1920 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 40 2 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {to vrefp} 2180 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -100 0 0 {name=C3
model=cap_cmim
w=1.14u
l=1.14u
m='8-2*j'
spiceprefix=X
hide_texts=true
}
T {C3
8-2*j units of 2.1 fF} 2120 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 40 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave, own p-well on welln} 2480 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 40 0 1 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {to vrefn} 2740 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2660 -100 0 0 {name=C4
model=cap_cmim
w=1.14u
l=1.14u
m='6+2*j'
spiceprefix=X
hide_texts=true
}
T {C4
6+2*j units of 2.1 fF} 2680 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 640 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fine0 decode} -1340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 440 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 640 0 1 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit to vrefn} -960 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 640 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 400 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 500 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 640 0 1 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit to vrefp} -380 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 640 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 400 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 500 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 40 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave, own p-well on wellp} 1060 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 640 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 440 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 40 2 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 40 0 1 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1240 -100 0 0 {name=C5
model=cap_cmim
w=1.14u
l=1.14u
m=1
spiceprefix=X
hide_texts=true
}
T {C5
steered unit} 1260 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fine1 decode} 1000 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 640 0 1 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair to vrefn} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 640 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 500 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 1 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair to vrefp} 1380 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 640 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 400 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 500 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 40 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave, own p-well on welln} 3040 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 640 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 440 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 40 2 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 40 0 1 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3220 -100 0 0 {name=C6
model=cap_cmim
w=1.14u
l=1.14u
m=2
spiceprefix=X
hide_texts=true
}
T {C6
steered pair} 3240 -125 0 0 0.2 0.2 {}
C {lab_pin.sym} -1200 -80 0 1 {name=l1 sig_type=std_logic lab=pheb}
C {lab_wire.sym} -560 -80 0 0 {name=l2 sig_type=std_logic lab=refpb}
C {lab_pin.sym} -300 -80 0 1 {name=l3 sig_type=std_logic lab=refn}
C {lab_wire.sym} -880 -80 0 0 {name=l4 sig_type=std_logic lab=phdb}
C {lab_pin.sym} 440 -320 0 1 {name=l5 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 300 -260 0 0 {name=l6 sig_type=std_logic lab=pheb}
C {lab_pin.sym} 460 -260 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -80 40 0 0 {name=l8 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 60 40 0 1 {name=l9 sig_type=std_logic lab=wellp}
C {lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 320 40 0 1 {name=l11 sig_type=std_logic lab=refpb}
C {lab_pin.sym} 180 40 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 260 100 0 1 {name=l13 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 480 40 0 0 {name=l14 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 620 40 0 1 {name=l15 sig_type=std_logic lab=wellp}
C {lab_pin.sym} 540 100 0 0 {name=l16 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 880 40 0 1 {name=l17 sig_type=std_logic lab=refn}
C {lab_pin.sym} 740 40 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l19 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1040 40 0 0 {name=l20 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 1180 40 0 1 {name=l21 sig_type=std_logic lab=wellp}
C {lab_pin.sym} 1100 100 0 0 {name=l22 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 1440 40 0 1 {name=l23 sig_type=std_logic lab=f0nb}
C {lab_pin.sym} 1300 40 0 0 {name=l24 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1380 100 0 1 {name=l25 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1680 40 0 1 {name=l26 sig_type=std_logic lab=f0p}
C {lab_pin.sym} 1540 40 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l28 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2420 -320 0 1 {name=l29 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2280 -260 0 0 {name=l30 sig_type=std_logic lab=pheb}
C {lab_pin.sym} 2440 -260 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1900 40 0 0 {name=l32 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 2040 40 0 1 {name=l33 sig_type=std_logic lab=welln}
C {lab_pin.sym} 1960 100 0 0 {name=l34 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 2300 40 0 1 {name=l35 sig_type=std_logic lab=refpb}
C {lab_pin.sym} 2160 40 0 0 {name=l36 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2240 100 0 1 {name=l37 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2460 40 0 0 {name=l38 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 2600 40 0 1 {name=l39 sig_type=std_logic lab=welln}
C {lab_pin.sym} 2520 100 0 0 {name=l40 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 2860 40 0 1 {name=l41 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2720 40 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 100 0 1 {name=l43 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 3020 40 0 0 {name=l44 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 3160 40 0 1 {name=l45 sig_type=std_logic lab=welln}
C {lab_pin.sym} 3080 100 0 0 {name=l46 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 3420 40 0 1 {name=l47 sig_type=std_logic lab=f1nb}
C {lab_pin.sym} 3280 40 0 0 {name=l48 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3360 100 0 1 {name=l49 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 3660 40 0 1 {name=l50 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 3520 40 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 100 0 1 {name=l52 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -1440 300 0 0 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1440 760 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -960 400 0 0 {name=l55 sig_type=std_logic lab=phd}
C {lab_pin.sym} -760 640 0 1 {name=l56 sig_type=std_logic lab=phd}
C {lab_pin.sym} -720 580 0 1 {name=l57 sig_type=std_logic lab=f0p}
C {lab_pin.sym} -800 500 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -380 400 0 0 {name=l59 sig_type=std_logic lab=phd}
C {lab_pin.sym} -600 500 0 0 {name=l60 sig_type=std_logic lab=fine0}
C {lab_pin.sym} -180 640 0 1 {name=l61 sig_type=std_logic lab=phd}
C {lab_pin.sym} -220 500 0 1 {name=l62 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 160 500 0 1 {name=l63 sig_type=std_logic lab=f0nb}
C {lab_pin.sym} 560 400 0 0 {name=l64 sig_type=std_logic lab=phd}
C {lab_pin.sym} 340 500 0 0 {name=l65 sig_type=std_logic lab=fine1}
C {lab_pin.sym} 760 640 0 1 {name=l66 sig_type=std_logic lab=phd}
C {lab_pin.sym} 800 580 0 1 {name=l67 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 720 500 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1380 400 0 0 {name=l69 sig_type=std_logic lab=phd}
C {lab_pin.sym} 1580 640 0 1 {name=l70 sig_type=std_logic lab=phd}
C {lab_pin.sym} 1540 500 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1940 500 0 1 {name=l72 sig_type=std_logic lab=f1nb}
C {lab_wire.sym} 80 -20 0 0 {name=l73 sig_type=std_logic lab=pp}
C {lab_wire.sym} 640 -20 0 0 {name=l74 sig_type=std_logic lab=pn}
C {lab_wire.sym} 1200 -20 0 0 {name=l75 sig_type=std_logic lab=sp0}
C {lab_wire.sym} 2060 -20 0 0 {name=l76 sig_type=std_logic lab=np}
C {lab_wire.sym} 2620 -20 0 0 {name=l77 sig_type=std_logic lab=nn}
C {lab_wire.sym} 3180 -20 0 0 {name=l78 sig_type=std_logic lab=sn1}
C {lab_wire.sym} -1160 500 0 0 {name=l79 sig_type=std_logic lab=f0b}
C {lab_wire.sym} -140 580 0 0 {name=l80 sig_type=std_logic lab=f0n}
C {lab_wire.sym} 1180 500 0 0 {name=l81 sig_type=std_logic lab=f1b}
C {lab_wire.sym} 1640 580 0 0 {name=l82 sig_type=std_logic lab=f1n}
C {lab_wire.sym} -860 450 0 1 {name=l83 sig_type=std_logic lab=f0p_s}
C {lab_wire.sym} -280 450 0 1 {name=l84 sig_type=std_logic lab=f0n_s}
C {lab_wire.sym} 660 450 0 1 {name=l85 sig_type=std_logic lab=f1p_s}
C {lab_wire.sym} 1480 450 0 1 {name=l86 sig_type=std_logic lab=f1n_s}
