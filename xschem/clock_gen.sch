v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Two-phase non-overlapping clock generator with early and delayed phases and comparator strobes} -140 -420 0 0 0.35 0.35 {}
T {Each phase is a NOR of the clock and the other phase's fed-back output. The early, delayed and main phases rise together
and fall in that order, the last two after RC delays. Each strobe is a NOR of the clock and the delayed phase after a slow chain.} -140 -370 0 0 0.2 0.2 {}
T {phase 1} -140 280 0 0 0.3 0.3 {}
T {phase 2} -140 2880 0 0 0.3 0.3 {}
T {clock input} 20 -250 0 0 0.2 0.2 {}
T {non-overlap NOR} 20 350 0 0 0.2 0.2 {}
T {matches the other NORs} 460 350 0 0 0.2 0.2 {}
T {driver taper} 900 350 0 0 0.2 0.2 {}
T {1.5 pF under 150 ps
weak lv pmos, 4x} 1300 330 0 0 0.2 0.2 {}
T {ph1d lag after ph1e} 20 850 0 0 0.2 0.2 {}
T {R1
rppd 0.5u x 13u
ph1d lag after ph1e} 150 1005 0 0 0.2 0.2 {}
T {C1
delay cap, 3u x 3u} 255 1215 0 0 0.2 0.2 {}
T {delayed phase} 560 850 0 0 0.2 0.2 {}
T {driver taper} 1000 850 0 0 0.2 0.2 {}
T {1.5 pF under 150 ps
weak lv pmos, 4x} 1400 830 0 0 0.2 0.2 {}
T {phase lag after early phase} 20 1350 0 0 0.2 0.2 {}
T {R2
rppd 0.5u x 13.4u
phase lag after early phase} 150 1505 0 0 0.2 0.2 {}
T {C2
delay cap, 4u x 4u} 255 1715 0 0 0.2 0.2 {}
T {main phase} 560 1350 0 0 0.2 0.2 {}
T {driver taper} 1000 1350 0 0 0.2 0.2 {}
T {1.5 pF under 150 ps
weak lv pmos, 4x} 1400 1330 0 0 0.2 0.2 {}
T {complement} 20 1850 0 0 0.2 0.2 {}
T {1.5 pF under 150 ps
weak lv pmos, 4x} 220 1830 0 0 0.2 0.2 {}
T {sets the non-overlap gap} 620 1850 0 0 0.2 0.2 {}
T {settling before strobe} 20 2350 0 0 0.2 0.2 {}
T {strobe window} 920 2350 0 0 0.2 0.2 {}
T {strobe driver} 1360 2350 0 0 0.2 0.2 {}
T {0.5 pF under 150 ps} 1560 2350 0 0 0.2 0.2 {}
T {non-overlap NOR} 20 2950 0 0 0.2 0.2 {}
T {matches the other NORs} 460 2950 0 0 0.2 0.2 {}
T {driver taper} 900 2950 0 0 0.2 0.2 {}
T {1.5 pF under 150 ps
weak lv pmos, 4x} 1300 2930 0 0 0.2 0.2 {}
T {ph2d lag after ph2e} 20 3450 0 0 0.2 0.2 {}
T {R3
rppd 0.5u x 13u
ph2d lag after ph2e} 150 3605 0 0 0.2 0.2 {}
T {C3
delay cap, 3u x 3u} 255 3815 0 0 0.2 0.2 {}
T {delayed phase} 560 3450 0 0 0.2 0.2 {}
T {driver taper} 1000 3450 0 0 0.2 0.2 {}
T {1.5 pF under 150 ps
weak lv pmos, 4x} 1400 3430 0 0 0.2 0.2 {}
T {phase lag after early phase} 20 3950 0 0 0.2 0.2 {}
T {R4
rppd 0.5u x 13.4u
phase lag after early phase} 150 4105 0 0 0.2 0.2 {}
T {C4
delay cap, 4u x 4u} 255 4315 0 0 0.2 0.2 {}
T {main phase} 560 3950 0 0 0.2 0.2 {}
T {driver taper} 1000 3950 0 0 0.2 0.2 {}
T {1.5 pF under 150 ps
weak lv pmos, 4x} 1400 3930 0 0 0.2 0.2 {}
T {complement} 20 4450 0 0 0.2 0.2 {}
T {1.5 pF under 150 ps
weak lv pmos, 4x} 220 4430 0 0 0.2 0.2 {}
T {sets the non-overlap gap} 620 4450 0 0 0.2 0.2 {}
T {settling before strobe} 20 4950 0 0 0.2 0.2 {}
T {strobe window} 920 4950 0 0 0.2 0.2 {}
T {strobe driver} 1360 4950 0 0 0.2 0.2 {}
T {0.5 pF under 150 ps} 1560 4950 0 0 0.2 0.2 {}
N -140 -200 520 -200 {}
N -140 200 520 200 {}
N -60 0 0 0 {}
N 0 -80 0 80 {}
N 0 -80 20 -80 {}
N 0 80 20 80 {}
N 60 -50 60 50 {}
N 60 -110 60 -200 {}
N 60 110 60 200 {}
N 60 -80 90 -80 {}
N 90 -80 90 -200 {}
N 60 80 90 80 {}
N 90 80 90 200 {}
N 60 0 200 0 {}
N 200 -80 200 80 {}
N 200 -80 220 -80 {}
N 200 80 220 80 {}
N 260 -50 260 50 {}
N 260 -110 260 -200 {}
N 260 110 260 200 {}
N 260 -80 290 -80 {}
N 290 -80 290 -200 {}
N 260 80 290 80 {}
N 290 80 290 200 {}
N 260 0 400 0 {}
N 400 -80 400 80 {}
N 400 -80 420 -80 {}
N 400 80 420 80 {}
N 460 -50 460 50 {}
N 460 -110 460 -200 {}
N 460 110 460 200 {}
N 460 -80 490 -80 {}
N 490 -80 490 -200 {}
N 460 80 490 80 {}
N 490 80 490 200 {}
N 460 0 560 0 {}
N -140 400 1400 400 {}
N -140 800 1400 800 {}
N -60 600 0 600 {}
N 0 550 0 680 {}
N 0 550 40 550 {}
N 0 680 40 680 {}
N -20 450 40 450 {}
N 80 480 80 520 {}
N 80 580 80 650 {}
N 80 600 280 600 {}
N 280 600 280 650 {}
N 80 420 80 400 {}
N 80 450 110 450 {}
N 110 450 110 400 {}
N 80 550 110 550 {}
N 110 550 110 450 {}
N 80 710 80 800 {}
N 80 680 110 680 {}
N 110 680 110 800 {}
N 280 710 280 800 {}
N 280 680 250 680 {}
N 250 680 250 800 {}
N 320 680 380 680 {}
N 280 600 440 600 {}
N 440 550 440 680 {}
N 440 550 480 550 {}
N 440 680 480 680 {}
N 420 450 480 450 {}
N 520 480 520 520 {}
N 520 580 520 650 {}
N 520 600 720 600 {}
N 720 600 720 650 {}
N 520 420 520 400 {}
N 520 450 550 450 {}
N 550 450 550 400 {}
N 520 550 550 550 {}
N 550 550 550 450 {}
N 520 710 520 800 {}
N 520 680 550 680 {}
N 550 680 550 800 {}
N 720 710 720 800 {}
N 720 680 690 680 {}
N 690 680 690 800 {}
N 760 680 820 680 {}
N 720 600 880 600 {}
N 880 520 880 680 {}
N 880 520 900 520 {}
N 880 680 900 680 {}
N 940 550 940 650 {}
N 940 490 940 400 {}
N 940 710 940 800 {}
N 940 520 970 520 {}
N 970 520 970 400 {}
N 940 680 970 680 {}
N 970 680 970 800 {}
N 940 600 1080 600 {}
N 1080 520 1080 680 {}
N 1080 520 1100 520 {}
N 1080 680 1100 680 {}
N 1140 550 1140 650 {}
N 1140 490 1140 400 {}
N 1140 710 1140 800 {}
N 1140 520 1170 520 {}
N 1170 520 1170 400 {}
N 1140 680 1170 680 {}
N 1170 680 1170 800 {}
N 1140 600 1280 600 {}
N 1280 520 1280 680 {}
N 1280 520 1300 520 {}
N 1280 680 1300 680 {}
N 1340 550 1340 650 {}
N 1340 490 1340 400 {}
N 1340 710 1340 800 {}
N 1340 520 1370 520 {}
N 1370 520 1370 400 {}
N 1340 680 1370 680 {}
N 1370 680 1370 800 {}
N 1340 600 1480 600 {}
N -140 900 1500 900 {}
N -140 1300 1500 1300 {}
N -60 1100 0 1100 {}
N 0 1020 0 1180 {}
N 0 1020 20 1020 {}
N 0 1180 20 1180 {}
N 60 1050 60 1150 {}
N 60 990 60 900 {}
N 60 1210 60 1300 {}
N 60 1020 90 1020 {}
N 90 1020 90 900 {}
N 60 1180 90 1180 {}
N 90 1180 90 1300 {}
N 60 1100 140 1100 {}
N 200 1100 340 1100 {}
N 240 1100 240 1150 {}
N 240 1210 240 1300 {}
N 340 1020 340 1180 {}
N 340 1020 360 1020 {}
N 340 1180 360 1180 {}
N 400 1050 400 1150 {}
N 400 990 400 900 {}
N 400 1210 400 1300 {}
N 400 1020 430 1020 {}
N 430 1020 430 900 {}
N 400 1180 430 1180 {}
N 430 1180 430 1300 {}
N 400 1100 540 1100 {}
N 540 1050 540 1180 {}
N 540 1050 580 1050 {}
N 540 1180 580 1180 {}
N 520 950 580 950 {}
N 620 980 620 1020 {}
N 620 1080 620 1150 {}
N 620 1100 820 1100 {}
N 820 1100 820 1150 {}
N 620 920 620 900 {}
N 620 950 650 950 {}
N 650 950 650 900 {}
N 620 1050 650 1050 {}
N 650 1050 650 950 {}
N 620 1210 620 1300 {}
N 620 1180 650 1180 {}
N 650 1180 650 1300 {}
N 820 1210 820 1300 {}
N 820 1180 790 1180 {}
N 790 1180 790 1300 {}
N 860 1180 920 1180 {}
N 820 1100 980 1100 {}
N 980 1020 980 1180 {}
N 980 1020 1000 1020 {}
N 980 1180 1000 1180 {}
N 1040 1050 1040 1150 {}
N 1040 990 1040 900 {}
N 1040 1210 1040 1300 {}
N 1040 1020 1070 1020 {}
N 1070 1020 1070 900 {}
N 1040 1180 1070 1180 {}
N 1070 1180 1070 1300 {}
N 1040 1100 1180 1100 {}
N 1180 1020 1180 1180 {}
N 1180 1020 1200 1020 {}
N 1180 1180 1200 1180 {}
N 1240 1050 1240 1150 {}
N 1240 990 1240 900 {}
N 1240 1210 1240 1300 {}
N 1240 1020 1270 1020 {}
N 1270 1020 1270 900 {}
N 1240 1180 1270 1180 {}
N 1270 1180 1270 1300 {}
N 1240 1100 1380 1100 {}
N 1380 1020 1380 1180 {}
N 1380 1020 1400 1020 {}
N 1380 1180 1400 1180 {}
N 1440 1050 1440 1150 {}
N 1440 990 1440 900 {}
N 1440 1210 1440 1300 {}
N 1440 1020 1470 1020 {}
N 1470 1020 1470 900 {}
N 1440 1180 1470 1180 {}
N 1470 1180 1470 1300 {}
N 1440 1100 1540 1100 {}
N -140 1400 1500 1400 {}
N -140 1800 1500 1800 {}
N -60 1600 0 1600 {}
N 0 1520 0 1680 {}
N 0 1520 20 1520 {}
N 0 1680 20 1680 {}
N 60 1550 60 1650 {}
N 60 1490 60 1400 {}
N 60 1710 60 1800 {}
N 60 1520 90 1520 {}
N 90 1520 90 1400 {}
N 60 1680 90 1680 {}
N 90 1680 90 1800 {}
N 60 1600 140 1600 {}
N 200 1600 340 1600 {}
N 240 1600 240 1650 {}
N 240 1710 240 1800 {}
N 340 1520 340 1680 {}
N 340 1520 360 1520 {}
N 340 1680 360 1680 {}
N 400 1550 400 1650 {}
N 400 1490 400 1400 {}
N 400 1710 400 1800 {}
N 400 1520 430 1520 {}
N 430 1520 430 1400 {}
N 400 1680 430 1680 {}
N 430 1680 430 1800 {}
N 400 1600 540 1600 {}
N 540 1550 540 1680 {}
N 540 1550 580 1550 {}
N 540 1680 580 1680 {}
N 520 1450 580 1450 {}
N 620 1480 620 1520 {}
N 620 1580 620 1650 {}
N 620 1600 820 1600 {}
N 820 1600 820 1650 {}
N 620 1420 620 1400 {}
N 620 1450 650 1450 {}
N 650 1450 650 1400 {}
N 620 1550 650 1550 {}
N 650 1550 650 1450 {}
N 620 1710 620 1800 {}
N 620 1680 650 1680 {}
N 650 1680 650 1800 {}
N 820 1710 820 1800 {}
N 820 1680 790 1680 {}
N 790 1680 790 1800 {}
N 860 1680 920 1680 {}
N 820 1600 980 1600 {}
N 980 1520 980 1680 {}
N 980 1520 1000 1520 {}
N 980 1680 1000 1680 {}
N 1040 1550 1040 1650 {}
N 1040 1490 1040 1400 {}
N 1040 1710 1040 1800 {}
N 1040 1520 1070 1520 {}
N 1070 1520 1070 1400 {}
N 1040 1680 1070 1680 {}
N 1070 1680 1070 1800 {}
N 1040 1600 1180 1600 {}
N 1180 1520 1180 1680 {}
N 1180 1520 1200 1520 {}
N 1180 1680 1200 1680 {}
N 1240 1550 1240 1650 {}
N 1240 1490 1240 1400 {}
N 1240 1710 1240 1800 {}
N 1240 1520 1270 1520 {}
N 1270 1520 1270 1400 {}
N 1240 1680 1270 1680 {}
N 1270 1680 1270 1800 {}
N 1240 1600 1380 1600 {}
N 1380 1520 1380 1680 {}
N 1380 1520 1400 1520 {}
N 1380 1680 1400 1680 {}
N 1440 1550 1440 1650 {}
N 1440 1490 1440 1400 {}
N 1440 1710 1440 1800 {}
N 1440 1520 1470 1520 {}
N 1470 1520 1470 1400 {}
N 1440 1680 1470 1680 {}
N 1470 1680 1470 1800 {}
N 1440 1600 1540 1600 {}
N -140 1900 1320 1900 {}
N -140 2300 1320 2300 {}
N -60 2100 0 2100 {}
N 0 2020 0 2180 {}
N 0 2020 20 2020 {}
N 0 2180 20 2180 {}
N 60 2050 60 2150 {}
N 60 1990 60 1900 {}
N 60 2210 60 2300 {}
N 60 2020 90 2020 {}
N 90 2020 90 1900 {}
N 60 2180 90 2180 {}
N 90 2180 90 2300 {}
N 60 2100 200 2100 {}
N 200 2020 200 2180 {}
N 200 2020 220 2020 {}
N 200 2180 220 2180 {}
N 260 2050 260 2150 {}
N 260 1990 260 1900 {}
N 260 2210 260 2300 {}
N 260 2020 290 2020 {}
N 290 2020 290 1900 {}
N 260 2180 290 2180 {}
N 290 2180 290 2300 {}
N 260 2100 400 2100 {}
N 540 2100 600 2100 {}
N 600 2020 600 2180 {}
N 600 2020 620 2020 {}
N 600 2180 620 2180 {}
N 660 2050 660 2150 {}
N 660 1990 660 1900 {}
N 660 2210 660 2300 {}
N 660 2020 690 2020 {}
N 690 2020 690 1900 {}
N 660 2180 690 2180 {}
N 690 2180 690 2300 {}
N 660 2100 800 2100 {}
N 800 2020 800 2180 {}
N 800 2020 820 2020 {}
N 800 2180 820 2180 {}
N 860 2050 860 2150 {}
N 860 1990 860 1900 {}
N 860 2210 860 2300 {}
N 860 2020 890 2020 {}
N 890 2020 890 1900 {}
N 860 2180 890 2180 {}
N 890 2180 890 2300 {}
N 860 2100 1000 2100 {}
N 1000 2020 1000 2180 {}
N 1000 2020 1020 2020 {}
N 1000 2180 1020 2180 {}
N 1060 2050 1060 2150 {}
N 1060 1990 1060 1900 {}
N 1060 2210 1060 2300 {}
N 1060 2020 1090 2020 {}
N 1090 2020 1090 1900 {}
N 1060 2180 1090 2180 {}
N 1090 2180 1090 2300 {}
N 1060 2100 1200 2100 {}
N 1200 2020 1200 2180 {}
N 1200 2020 1220 2020 {}
N 1200 2180 1220 2180 {}
N 1260 2050 1260 2150 {}
N 1260 1990 1260 1900 {}
N 1260 2210 1260 2300 {}
N 1260 2020 1290 2020 {}
N 1290 2020 1290 1900 {}
N 1260 2180 1290 2180 {}
N 1290 2180 1290 2300 {}
N 1260 2100 1360 2100 {}
N -140 2400 1660 2400 {}
N -140 2800 1660 2800 {}
N -60 2600 0 2600 {}
N 0 2520 0 2680 {}
N 0 2520 20 2520 {}
N 0 2680 20 2680 {}
N 60 2550 60 2650 {}
N 60 2490 60 2400 {}
N 60 2710 60 2800 {}
N 60 2520 90 2520 {}
N 90 2520 90 2400 {}
N 60 2680 90 2680 {}
N 90 2680 90 2800 {}
N 60 2600 200 2600 {}
N 200 2520 200 2680 {}
N 200 2520 220 2520 {}
N 200 2680 220 2680 {}
N 260 2550 260 2650 {}
N 260 2490 260 2400 {}
N 260 2710 260 2800 {}
N 260 2520 290 2520 {}
N 290 2520 290 2400 {}
N 260 2680 290 2680 {}
N 290 2680 290 2800 {}
N 260 2600 400 2600 {}
N 400 2520 400 2680 {}
N 400 2520 420 2520 {}
N 400 2680 420 2680 {}
N 460 2550 460 2650 {}
N 460 2490 460 2400 {}
N 460 2710 460 2800 {}
N 460 2520 490 2520 {}
N 490 2520 490 2400 {}
N 460 2680 490 2680 {}
N 490 2680 490 2800 {}
N 460 2600 600 2600 {}
N 600 2520 600 2680 {}
N 600 2520 620 2520 {}
N 600 2680 620 2680 {}
N 660 2550 660 2650 {}
N 660 2490 660 2400 {}
N 660 2710 660 2800 {}
N 660 2520 690 2520 {}
N 690 2520 690 2400 {}
N 660 2680 690 2680 {}
N 690 2680 690 2800 {}
N 660 2600 740 2600 {}
N 840 2600 900 2600 {}
N 900 2550 900 2680 {}
N 900 2550 940 2550 {}
N 900 2680 940 2680 {}
N 880 2450 940 2450 {}
N 980 2480 980 2520 {}
N 980 2580 980 2650 {}
N 980 2600 1180 2600 {}
N 1180 2600 1180 2650 {}
N 980 2420 980 2400 {}
N 980 2450 1010 2450 {}
N 1010 2450 1010 2400 {}
N 980 2550 1010 2550 {}
N 1010 2550 1010 2450 {}
N 980 2710 980 2800 {}
N 980 2680 1010 2680 {}
N 1010 2680 1010 2800 {}
N 1180 2710 1180 2800 {}
N 1180 2680 1150 2680 {}
N 1150 2680 1150 2800 {}
N 1220 2680 1280 2680 {}
N 1180 2600 1340 2600 {}
N 1340 2520 1340 2680 {}
N 1340 2520 1360 2520 {}
N 1340 2680 1360 2680 {}
N 1400 2550 1400 2650 {}
N 1400 2490 1400 2400 {}
N 1400 2710 1400 2800 {}
N 1400 2520 1430 2520 {}
N 1430 2520 1430 2400 {}
N 1400 2680 1430 2680 {}
N 1430 2680 1430 2800 {}
N 1400 2600 1540 2600 {}
N 1540 2520 1540 2680 {}
N 1540 2520 1560 2520 {}
N 1540 2680 1560 2680 {}
N 1600 2550 1600 2650 {}
N 1600 2490 1600 2400 {}
N 1600 2710 1600 2800 {}
N 1600 2520 1630 2520 {}
N 1630 2520 1630 2400 {}
N 1600 2680 1630 2680 {}
N 1630 2680 1630 2800 {}
N 1600 2600 1700 2600 {}
N -140 3000 1400 3000 {}
N -140 3400 1400 3400 {}
N -60 3200 0 3200 {}
N 0 3150 0 3280 {}
N 0 3150 40 3150 {}
N 0 3280 40 3280 {}
N -20 3050 40 3050 {}
N 80 3080 80 3120 {}
N 80 3180 80 3250 {}
N 80 3200 280 3200 {}
N 280 3200 280 3250 {}
N 80 3020 80 3000 {}
N 80 3050 110 3050 {}
N 110 3050 110 3000 {}
N 80 3150 110 3150 {}
N 110 3150 110 3050 {}
N 80 3310 80 3400 {}
N 80 3280 110 3280 {}
N 110 3280 110 3400 {}
N 280 3310 280 3400 {}
N 280 3280 250 3280 {}
N 250 3280 250 3400 {}
N 320 3280 380 3280 {}
N 280 3200 440 3200 {}
N 440 3150 440 3280 {}
N 440 3150 480 3150 {}
N 440 3280 480 3280 {}
N 420 3050 480 3050 {}
N 520 3080 520 3120 {}
N 520 3180 520 3250 {}
N 520 3200 720 3200 {}
N 720 3200 720 3250 {}
N 520 3020 520 3000 {}
N 520 3050 550 3050 {}
N 550 3050 550 3000 {}
N 520 3150 550 3150 {}
N 550 3150 550 3050 {}
N 520 3310 520 3400 {}
N 520 3280 550 3280 {}
N 550 3280 550 3400 {}
N 720 3310 720 3400 {}
N 720 3280 690 3280 {}
N 690 3280 690 3400 {}
N 760 3280 820 3280 {}
N 720 3200 880 3200 {}
N 880 3120 880 3280 {}
N 880 3120 900 3120 {}
N 880 3280 900 3280 {}
N 940 3150 940 3250 {}
N 940 3090 940 3000 {}
N 940 3310 940 3400 {}
N 940 3120 970 3120 {}
N 970 3120 970 3000 {}
N 940 3280 970 3280 {}
N 970 3280 970 3400 {}
N 940 3200 1080 3200 {}
N 1080 3120 1080 3280 {}
N 1080 3120 1100 3120 {}
N 1080 3280 1100 3280 {}
N 1140 3150 1140 3250 {}
N 1140 3090 1140 3000 {}
N 1140 3310 1140 3400 {}
N 1140 3120 1170 3120 {}
N 1170 3120 1170 3000 {}
N 1140 3280 1170 3280 {}
N 1170 3280 1170 3400 {}
N 1140 3200 1280 3200 {}
N 1280 3120 1280 3280 {}
N 1280 3120 1300 3120 {}
N 1280 3280 1300 3280 {}
N 1340 3150 1340 3250 {}
N 1340 3090 1340 3000 {}
N 1340 3310 1340 3400 {}
N 1340 3120 1370 3120 {}
N 1370 3120 1370 3000 {}
N 1340 3280 1370 3280 {}
N 1370 3280 1370 3400 {}
N 1340 3200 1480 3200 {}
N -140 3500 1500 3500 {}
N -140 3900 1500 3900 {}
N -60 3700 0 3700 {}
N 0 3620 0 3780 {}
N 0 3620 20 3620 {}
N 0 3780 20 3780 {}
N 60 3650 60 3750 {}
N 60 3590 60 3500 {}
N 60 3810 60 3900 {}
N 60 3620 90 3620 {}
N 90 3620 90 3500 {}
N 60 3780 90 3780 {}
N 90 3780 90 3900 {}
N 60 3700 140 3700 {}
N 200 3700 340 3700 {}
N 240 3700 240 3750 {}
N 240 3810 240 3900 {}
N 340 3620 340 3780 {}
N 340 3620 360 3620 {}
N 340 3780 360 3780 {}
N 400 3650 400 3750 {}
N 400 3590 400 3500 {}
N 400 3810 400 3900 {}
N 400 3620 430 3620 {}
N 430 3620 430 3500 {}
N 400 3780 430 3780 {}
N 430 3780 430 3900 {}
N 400 3700 540 3700 {}
N 540 3650 540 3780 {}
N 540 3650 580 3650 {}
N 540 3780 580 3780 {}
N 520 3550 580 3550 {}
N 620 3580 620 3620 {}
N 620 3680 620 3750 {}
N 620 3700 820 3700 {}
N 820 3700 820 3750 {}
N 620 3520 620 3500 {}
N 620 3550 650 3550 {}
N 650 3550 650 3500 {}
N 620 3650 650 3650 {}
N 650 3650 650 3550 {}
N 620 3810 620 3900 {}
N 620 3780 650 3780 {}
N 650 3780 650 3900 {}
N 820 3810 820 3900 {}
N 820 3780 790 3780 {}
N 790 3780 790 3900 {}
N 860 3780 920 3780 {}
N 820 3700 980 3700 {}
N 980 3620 980 3780 {}
N 980 3620 1000 3620 {}
N 980 3780 1000 3780 {}
N 1040 3650 1040 3750 {}
N 1040 3590 1040 3500 {}
N 1040 3810 1040 3900 {}
N 1040 3620 1070 3620 {}
N 1070 3620 1070 3500 {}
N 1040 3780 1070 3780 {}
N 1070 3780 1070 3900 {}
N 1040 3700 1180 3700 {}
N 1180 3620 1180 3780 {}
N 1180 3620 1200 3620 {}
N 1180 3780 1200 3780 {}
N 1240 3650 1240 3750 {}
N 1240 3590 1240 3500 {}
N 1240 3810 1240 3900 {}
N 1240 3620 1270 3620 {}
N 1270 3620 1270 3500 {}
N 1240 3780 1270 3780 {}
N 1270 3780 1270 3900 {}
N 1240 3700 1380 3700 {}
N 1380 3620 1380 3780 {}
N 1380 3620 1400 3620 {}
N 1380 3780 1400 3780 {}
N 1440 3650 1440 3750 {}
N 1440 3590 1440 3500 {}
N 1440 3810 1440 3900 {}
N 1440 3620 1470 3620 {}
N 1470 3620 1470 3500 {}
N 1440 3780 1470 3780 {}
N 1470 3780 1470 3900 {}
N 1440 3700 1540 3700 {}
N -140 4000 1500 4000 {}
N -140 4400 1500 4400 {}
N -60 4200 0 4200 {}
N 0 4120 0 4280 {}
N 0 4120 20 4120 {}
N 0 4280 20 4280 {}
N 60 4150 60 4250 {}
N 60 4090 60 4000 {}
N 60 4310 60 4400 {}
N 60 4120 90 4120 {}
N 90 4120 90 4000 {}
N 60 4280 90 4280 {}
N 90 4280 90 4400 {}
N 60 4200 140 4200 {}
N 200 4200 340 4200 {}
N 240 4200 240 4250 {}
N 240 4310 240 4400 {}
N 340 4120 340 4280 {}
N 340 4120 360 4120 {}
N 340 4280 360 4280 {}
N 400 4150 400 4250 {}
N 400 4090 400 4000 {}
N 400 4310 400 4400 {}
N 400 4120 430 4120 {}
N 430 4120 430 4000 {}
N 400 4280 430 4280 {}
N 430 4280 430 4400 {}
N 400 4200 540 4200 {}
N 540 4150 540 4280 {}
N 540 4150 580 4150 {}
N 540 4280 580 4280 {}
N 520 4050 580 4050 {}
N 620 4080 620 4120 {}
N 620 4180 620 4250 {}
N 620 4200 820 4200 {}
N 820 4200 820 4250 {}
N 620 4020 620 4000 {}
N 620 4050 650 4050 {}
N 650 4050 650 4000 {}
N 620 4150 650 4150 {}
N 650 4150 650 4050 {}
N 620 4310 620 4400 {}
N 620 4280 650 4280 {}
N 650 4280 650 4400 {}
N 820 4310 820 4400 {}
N 820 4280 790 4280 {}
N 790 4280 790 4400 {}
N 860 4280 920 4280 {}
N 820 4200 980 4200 {}
N 980 4120 980 4280 {}
N 980 4120 1000 4120 {}
N 980 4280 1000 4280 {}
N 1040 4150 1040 4250 {}
N 1040 4090 1040 4000 {}
N 1040 4310 1040 4400 {}
N 1040 4120 1070 4120 {}
N 1070 4120 1070 4000 {}
N 1040 4280 1070 4280 {}
N 1070 4280 1070 4400 {}
N 1040 4200 1180 4200 {}
N 1180 4120 1180 4280 {}
N 1180 4120 1200 4120 {}
N 1180 4280 1200 4280 {}
N 1240 4150 1240 4250 {}
N 1240 4090 1240 4000 {}
N 1240 4310 1240 4400 {}
N 1240 4120 1270 4120 {}
N 1270 4120 1270 4000 {}
N 1240 4280 1270 4280 {}
N 1270 4280 1270 4400 {}
N 1240 4200 1380 4200 {}
N 1380 4120 1380 4280 {}
N 1380 4120 1400 4120 {}
N 1380 4280 1400 4280 {}
N 1440 4150 1440 4250 {}
N 1440 4090 1440 4000 {}
N 1440 4310 1440 4400 {}
N 1440 4120 1470 4120 {}
N 1470 4120 1470 4000 {}
N 1440 4280 1470 4280 {}
N 1470 4280 1470 4400 {}
N 1440 4200 1540 4200 {}
N -140 4500 1320 4500 {}
N -140 4900 1320 4900 {}
N -60 4700 0 4700 {}
N 0 4620 0 4780 {}
N 0 4620 20 4620 {}
N 0 4780 20 4780 {}
N 60 4650 60 4750 {}
N 60 4590 60 4500 {}
N 60 4810 60 4900 {}
N 60 4620 90 4620 {}
N 90 4620 90 4500 {}
N 60 4780 90 4780 {}
N 90 4780 90 4900 {}
N 60 4700 200 4700 {}
N 200 4620 200 4780 {}
N 200 4620 220 4620 {}
N 200 4780 220 4780 {}
N 260 4650 260 4750 {}
N 260 4590 260 4500 {}
N 260 4810 260 4900 {}
N 260 4620 290 4620 {}
N 290 4620 290 4500 {}
N 260 4780 290 4780 {}
N 290 4780 290 4900 {}
N 260 4700 400 4700 {}
N 540 4700 600 4700 {}
N 600 4620 600 4780 {}
N 600 4620 620 4620 {}
N 600 4780 620 4780 {}
N 660 4650 660 4750 {}
N 660 4590 660 4500 {}
N 660 4810 660 4900 {}
N 660 4620 690 4620 {}
N 690 4620 690 4500 {}
N 660 4780 690 4780 {}
N 690 4780 690 4900 {}
N 660 4700 800 4700 {}
N 800 4620 800 4780 {}
N 800 4620 820 4620 {}
N 800 4780 820 4780 {}
N 860 4650 860 4750 {}
N 860 4590 860 4500 {}
N 860 4810 860 4900 {}
N 860 4620 890 4620 {}
N 890 4620 890 4500 {}
N 860 4780 890 4780 {}
N 890 4780 890 4900 {}
N 860 4700 1000 4700 {}
N 1000 4620 1000 4780 {}
N 1000 4620 1020 4620 {}
N 1000 4780 1020 4780 {}
N 1060 4650 1060 4750 {}
N 1060 4590 1060 4500 {}
N 1060 4810 1060 4900 {}
N 1060 4620 1090 4620 {}
N 1090 4620 1090 4500 {}
N 1060 4780 1090 4780 {}
N 1090 4780 1090 4900 {}
N 1060 4700 1200 4700 {}
N 1200 4620 1200 4780 {}
N 1200 4620 1220 4620 {}
N 1200 4780 1220 4780 {}
N 1260 4650 1260 4750 {}
N 1260 4590 1260 4500 {}
N 1260 4810 1260 4900 {}
N 1260 4620 1290 4620 {}
N 1290 4620 1290 4500 {}
N 1260 4780 1290 4780 {}
N 1290 4780 1290 4900 {}
N 1260 4700 1360 4700 {}
N -140 5000 1660 5000 {}
N -140 5400 1660 5400 {}
N -60 5200 0 5200 {}
N 0 5120 0 5280 {}
N 0 5120 20 5120 {}
N 0 5280 20 5280 {}
N 60 5150 60 5250 {}
N 60 5090 60 5000 {}
N 60 5310 60 5400 {}
N 60 5120 90 5120 {}
N 90 5120 90 5000 {}
N 60 5280 90 5280 {}
N 90 5280 90 5400 {}
N 60 5200 200 5200 {}
N 200 5120 200 5280 {}
N 200 5120 220 5120 {}
N 200 5280 220 5280 {}
N 260 5150 260 5250 {}
N 260 5090 260 5000 {}
N 260 5310 260 5400 {}
N 260 5120 290 5120 {}
N 290 5120 290 5000 {}
N 260 5280 290 5280 {}
N 290 5280 290 5400 {}
N 260 5200 400 5200 {}
N 400 5120 400 5280 {}
N 400 5120 420 5120 {}
N 400 5280 420 5280 {}
N 460 5150 460 5250 {}
N 460 5090 460 5000 {}
N 460 5310 460 5400 {}
N 460 5120 490 5120 {}
N 490 5120 490 5000 {}
N 460 5280 490 5280 {}
N 490 5280 490 5400 {}
N 460 5200 600 5200 {}
N 600 5120 600 5280 {}
N 600 5120 620 5120 {}
N 600 5280 620 5280 {}
N 660 5150 660 5250 {}
N 660 5090 660 5000 {}
N 660 5310 660 5400 {}
N 660 5120 690 5120 {}
N 690 5120 690 5000 {}
N 660 5280 690 5280 {}
N 690 5280 690 5400 {}
N 660 5200 740 5200 {}
N 840 5200 900 5200 {}
N 900 5150 900 5280 {}
N 900 5150 940 5150 {}
N 900 5280 940 5280 {}
N 880 5050 940 5050 {}
N 980 5080 980 5120 {}
N 980 5180 980 5250 {}
N 980 5200 1180 5200 {}
N 1180 5200 1180 5250 {}
N 980 5020 980 5000 {}
N 980 5050 1010 5050 {}
N 1010 5050 1010 5000 {}
N 980 5150 1010 5150 {}
N 1010 5150 1010 5050 {}
N 980 5310 980 5400 {}
N 980 5280 1010 5280 {}
N 1010 5280 1010 5400 {}
N 1180 5310 1180 5400 {}
N 1180 5280 1150 5280 {}
N 1150 5280 1150 5400 {}
N 1220 5280 1280 5280 {}
N 1180 5200 1340 5200 {}
N 1340 5120 1340 5280 {}
N 1340 5120 1360 5120 {}
N 1340 5280 1360 5280 {}
N 1400 5150 1400 5250 {}
N 1400 5090 1400 5000 {}
N 1400 5310 1400 5400 {}
N 1400 5120 1430 5120 {}
N 1430 5120 1430 5000 {}
N 1400 5280 1430 5280 {}
N 1430 5280 1430 5400 {}
N 1400 5200 1540 5200 {}
N 1540 5120 1540 5280 {}
N 1540 5120 1560 5120 {}
N 1540 5280 1560 5280 {}
N 1600 5150 1600 5250 {}
N 1600 5090 1600 5000 {}
N 1600 5310 1600 5400 {}
N 1600 5120 1630 5120 {}
N 1630 5120 1630 5000 {}
N 1600 5280 1630 5280 {}
N 1630 5280 1630 5400 {}
N 1600 5200 1700 5200 {}
N 80 500 20 500 {}
N 520 500 460 500 {}
N 620 1000 560 1000 {}
N 620 1500 560 1500 {}
N 980 2500 920 2500 {}
N 80 3100 20 3100 {}
N 520 3100 460 3100 {}
N 620 3600 560 3600 {}
N 620 4100 560 4100 {}
N 980 5100 920 5100 {}
C {ipin.sym} -60 0 0 0 {name=p1 lab=clk}
C {opin.sym} 1540 1600 0 0 {name=p2 lab=ph1}
C {opin.sym} 400 2100 0 0 {name=p3 lab=ph1b}
C {opin.sym} 1480 600 0 0 {name=p4 lab=ph1e}
C {opin.sym} 1540 1100 0 0 {name=p5 lab=ph1d}
C {opin.sym} 1540 4200 0 0 {name=p6 lab=ph2}
C {opin.sym} 400 4700 0 0 {name=p7 lab=ph2b}
C {opin.sym} 1480 3200 0 0 {name=p8 lab=ph2e}
C {opin.sym} 1540 3700 0 0 {name=p9 lab=ph2d}
C {opin.sym} 1700 2600 0 0 {name=p10 lab=stb1}
C {opin.sym} 1700 5200 0 0 {name=p11 lab=stb2}
C {iopin.sym} -140 -200 0 1 {name=p12 lab=vdda}
C {iopin.sym} -140 200 0 1 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 80 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -80 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 80 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -80 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 80 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -80 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 680 0 1 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 680 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 450 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 550 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1180 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1020 0 0 {name=M12 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 170 1100 3 0 {name=R1 w=0.5u l=13u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 240 1180 0 0 {name=C1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1180 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1020 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1680 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1520 0 0 {name=M16 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 170 1600 3 0 {name=R2 w=0.5u l=13.4u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 240 1680 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1680 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1520 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 680 0 1 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 680 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 450 0 0 {name=M21 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 550 0 0 {name=M22 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1180 0 1 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1180 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 950 0 0 {name=M25 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1050 0 0 {name=M26 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1680 0 1 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1680 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1450 0 0 {name=M29 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1550 0 0 {name=M30 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 680 0 0 {name=M31 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 520 0 0 {name=M32 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 680 0 0 {name=M33 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 520 0 0 {name=M34 l=0.13u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 680 0 0 {name=M35 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 520 0 0 {name=M36 l=0.13u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1180 0 0 {name=M37 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1020 0 0 {name=M38 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1180 0 0 {name=M39 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1020 0 0 {name=M40 l=0.13u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1180 0 0 {name=M41 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1020 0 0 {name=M42 l=0.13u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1680 0 0 {name=M43 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1520 0 0 {name=M44 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1680 0 0 {name=M45 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1520 0 0 {name=M46 l=0.13u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1680 0 0 {name=M47 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1520 0 0 {name=M48 l=0.13u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 2180 0 0 {name=M49 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2020 0 0 {name=M50 l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2180 0 0 {name=M51 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2020 0 0 {name=M52 l=0.13u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2180 0 0 {name=M53 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2020 0 0 {name=M54 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2180 0 0 {name=M55 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2020 0 0 {name=M56 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2180 0 0 {name=M57 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2020 0 0 {name=M58 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2180 0 0 {name=M59 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2020 0 0 {name=M60 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 2680 0 0 {name=M61 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2520 0 0 {name=M62 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2680 0 0 {name=M63 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2520 0 0 {name=M64 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2680 0 0 {name=M65 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2520 0 0 {name=M66 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2680 0 0 {name=M67 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2520 0 0 {name=M68 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2680 0 1 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2680 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2450 0 0 {name=M71 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2550 0 0 {name=M72 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 2680 0 0 {name=M73 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 2520 0 0 {name=M74 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 2680 0 0 {name=M75 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 2520 0 0 {name=M76 l=0.13u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3280 0 1 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 3280 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 3050 0 0 {name=M79 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 3150 0 0 {name=M80 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 3780 0 0 {name=M81 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 3620 0 0 {name=M82 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 170 3700 3 0 {name=R3 w=0.5u l=13u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 240 3780 0 0 {name=C3 model=cap_cmim w=3u l=3u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 3780 0 0 {name=M83 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 3620 0 0 {name=M84 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 4280 0 0 {name=M85 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 4120 0 0 {name=M86 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 170 4200 3 0 {name=R4 w=0.5u l=13.4u model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 240 4280 0 0 {name=C4 model=cap_cmim w=4u l=4u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 4280 0 0 {name=M87 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 4120 0 0 {name=M88 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 3280 0 1 {name=M89 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3280 0 0 {name=M90 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3050 0 0 {name=M91 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3150 0 0 {name=M92 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3780 0 1 {name=M93 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3780 0 0 {name=M94 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3550 0 0 {name=M95 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3650 0 0 {name=M96 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4280 0 1 {name=M97 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4280 0 0 {name=M98 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4050 0 0 {name=M99 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4150 0 0 {name=M100 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 3280 0 0 {name=M101 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 3120 0 0 {name=M102 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3280 0 0 {name=M103 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3120 0 0 {name=M104 l=0.13u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 3280 0 0 {name=M105 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 3120 0 0 {name=M106 l=0.13u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 3780 0 0 {name=M107 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 3620 0 0 {name=M108 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 3780 0 0 {name=M109 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 3620 0 0 {name=M110 l=0.13u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 3780 0 0 {name=M111 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 3620 0 0 {name=M112 l=0.13u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 4280 0 0 {name=M113 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 4120 0 0 {name=M114 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 4280 0 0 {name=M115 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 4120 0 0 {name=M116 l=0.13u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 4280 0 0 {name=M117 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 4120 0 0 {name=M118 l=0.13u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 4780 0 0 {name=M119 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 4620 0 0 {name=M120 l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 4780 0 0 {name=M121 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 4620 0 0 {name=M122 l=0.13u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4780 0 0 {name=M123 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 4620 0 0 {name=M124 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4780 0 0 {name=M125 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 4620 0 0 {name=M126 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4780 0 0 {name=M127 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4620 0 0 {name=M128 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 4780 0 0 {name=M129 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 4620 0 0 {name=M130 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 5280 0 0 {name=M131 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 5120 0 0 {name=M132 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 5280 0 0 {name=M133 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 5120 0 0 {name=M134 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 5280 0 0 {name=M135 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 5120 0 0 {name=M136 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 5280 0 0 {name=M137 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 5120 0 0 {name=M138 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5280 0 1 {name=M139 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 5280 0 0 {name=M140 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 5050 0 0 {name=M141 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 5150 0 0 {name=M142 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 5280 0 0 {name=M143 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 5120 0 0 {name=M144 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 5280 0 0 {name=M145 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 5120 0 0 {name=M146 l=0.13u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 130 0 0 0 {name=l1 sig_type=std_logic lab=ckb0}
C {lab_wire.sym} 330 0 0 0 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} 560 0 0 1 {name=l3 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -140 400 0 0 {name=l4 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -140 800 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 600 0 0 {name=l6 sig_type=std_logic lab=fb2}
C {lab_pin.sym} -20 450 0 0 {name=l7 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 380 680 0 1 {name=l8 sig_type=std_logic lab=ckb}
C {lab_wire.sym} 360 600 0 0 {name=l9 sig_type=std_logic lab=a1}
C {lab_pin.sym} 420 450 0 0 {name=l10 sig_type=std_logic lab=a1}
C {lab_pin.sym} 820 680 0 1 {name=l11 sig_type=std_logic lab=a1}
C {lab_pin.sym} -140 900 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -140 1300 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 1100 0 0 {name=l14 sig_type=std_logic lab=a1}
C {lab_pin.sym} 520 950 0 0 {name=l15 sig_type=std_logic lab=a1}
C {lab_pin.sym} 920 1180 0 1 {name=l16 sig_type=std_logic lab=a1}
C {lab_wire.sym} 110 1100 0 0 {name=l17 sig_type=std_logic lab=d1_i}
C {lab_wire.sym} 300 1100 0 0 {name=l18 sig_type=std_logic lab=d1_r}
C {lab_wire.sym} 500 1100 0 0 {name=l19 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 500 0 0 {name=l20 sig_type=std_logic lab=a1_s}
C {lab_pin.sym} 460 500 0 0 {name=l21 sig_type=std_logic lab=e1n_s}
C {lab_wire.sym} 800 600 0 0 {name=l22 sig_type=std_logic lab=e1n}
C {lab_wire.sym} 1010 600 0 0 {name=l23 sig_type=std_logic lab=ph1e_1}
C {lab_wire.sym} 1210 600 0 0 {name=l24 sig_type=std_logic lab=ph1e_2}
C {lab_pin.sym} 560 1000 0 0 {name=l25 sig_type=std_logic lab=d1n_s}
C {lab_wire.sym} 900 1100 0 0 {name=l26 sig_type=std_logic lab=d1n}
C {lab_wire.sym} 1110 1100 0 0 {name=l27 sig_type=std_logic lab=ph1d_1}
C {lab_wire.sym} 1310 1100 0 0 {name=l28 sig_type=std_logic lab=ph1d_2}
C {lab_pin.sym} -140 1400 0 0 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -140 1800 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 1600 0 0 {name=l31 sig_type=std_logic lab=a1}
C {lab_pin.sym} 520 1450 0 0 {name=l32 sig_type=std_logic lab=a1}
C {lab_pin.sym} 920 1680 0 1 {name=l33 sig_type=std_logic lab=a1}
C {lab_wire.sym} 110 1600 0 0 {name=l34 sig_type=std_logic lab=f1_i}
C {lab_wire.sym} 300 1600 0 0 {name=l35 sig_type=std_logic lab=f1_r}
C {lab_wire.sym} 500 1600 0 0 {name=l36 sig_type=std_logic lab=f1}
C {lab_pin.sym} 560 1500 0 0 {name=l37 sig_type=std_logic lab=ph1n_s}
C {lab_wire.sym} 900 1600 0 0 {name=l38 sig_type=std_logic lab=ph1n}
C {lab_wire.sym} 1110 1600 0 0 {name=l39 sig_type=std_logic lab=ph1_1}
C {lab_wire.sym} 1310 1600 0 0 {name=l40 sig_type=std_logic lab=ph1_2}
C {lab_pin.sym} -140 1900 0 0 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -140 2300 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 2100 0 0 {name=l43 sig_type=std_logic lab=ph1n}
C {lab_pin.sym} 540 2100 0 0 {name=l44 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1360 2100 0 1 {name=l45 sig_type=std_logic lab=fb1}
C {lab_wire.sym} 130 2100 0 0 {name=l46 sig_type=std_logic lab=ph1b_1}
C {lab_wire.sym} 730 2100 0 0 {name=l47 sig_type=std_logic lab=fb1_1}
C {lab_wire.sym} 930 2100 0 0 {name=l48 sig_type=std_logic lab=fb1_2}
C {lab_wire.sym} 1130 2100 0 0 {name=l49 sig_type=std_logic lab=fb1_3}
C {lab_pin.sym} -140 2400 0 0 {name=l50 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -140 2800 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 2600 0 0 {name=l52 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 740 2600 0 1 {name=l53 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 840 2600 0 0 {name=l54 sig_type=std_logic lab=ck}
C {lab_pin.sym} 880 2450 0 0 {name=l55 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 1280 2680 0 1 {name=l56 sig_type=std_logic lab=sd1}
C {lab_wire.sym} 130 2600 0 0 {name=l57 sig_type=std_logic lab=sd1_1}
C {lab_wire.sym} 330 2600 0 0 {name=l58 sig_type=std_logic lab=sd1_2}
C {lab_wire.sym} 530 2600 0 0 {name=l59 sig_type=std_logic lab=sd1_3}
C {lab_pin.sym} 920 2500 0 0 {name=l60 sig_type=std_logic lab=s1n_s}
C {lab_wire.sym} 1260 2600 0 0 {name=l61 sig_type=std_logic lab=s1n}
C {lab_wire.sym} 1470 2600 0 0 {name=l62 sig_type=std_logic lab=stb1_1}
C {lab_pin.sym} -140 3000 0 0 {name=l104 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -140 3400 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 3200 0 0 {name=l106 sig_type=std_logic lab=fb1}
C {lab_pin.sym} -20 3050 0 0 {name=l107 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 3280 0 1 {name=l108 sig_type=std_logic lab=ck}
C {lab_wire.sym} 360 3200 0 0 {name=l109 sig_type=std_logic lab=a2}
C {lab_pin.sym} 420 3050 0 0 {name=l110 sig_type=std_logic lab=a2}
C {lab_pin.sym} 820 3280 0 1 {name=l111 sig_type=std_logic lab=a2}
C {lab_pin.sym} -140 3500 0 0 {name=l112 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -140 3900 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 3700 0 0 {name=l114 sig_type=std_logic lab=a2}
C {lab_pin.sym} 520 3550 0 0 {name=l115 sig_type=std_logic lab=a2}
C {lab_pin.sym} 920 3780 0 1 {name=l116 sig_type=std_logic lab=a2}
C {lab_wire.sym} 110 3700 0 0 {name=l117 sig_type=std_logic lab=d2_i}
C {lab_wire.sym} 300 3700 0 0 {name=l118 sig_type=std_logic lab=d2_r}
C {lab_wire.sym} 500 3700 0 0 {name=l119 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 3100 0 0 {name=l120 sig_type=std_logic lab=a2_s}
C {lab_pin.sym} 460 3100 0 0 {name=l121 sig_type=std_logic lab=e2n_s}
C {lab_wire.sym} 800 3200 0 0 {name=l122 sig_type=std_logic lab=e2n}
C {lab_wire.sym} 1010 3200 0 0 {name=l123 sig_type=std_logic lab=ph2e_1}
C {lab_wire.sym} 1210 3200 0 0 {name=l124 sig_type=std_logic lab=ph2e_2}
C {lab_pin.sym} 560 3600 0 0 {name=l125 sig_type=std_logic lab=d2n_s}
C {lab_wire.sym} 900 3700 0 0 {name=l126 sig_type=std_logic lab=d2n}
C {lab_wire.sym} 1110 3700 0 0 {name=l127 sig_type=std_logic lab=ph2d_1}
C {lab_wire.sym} 1310 3700 0 0 {name=l128 sig_type=std_logic lab=ph2d_2}
C {lab_pin.sym} -140 4000 0 0 {name=l129 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -140 4400 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 4200 0 0 {name=l131 sig_type=std_logic lab=a2}
C {lab_pin.sym} 520 4050 0 0 {name=l132 sig_type=std_logic lab=a2}
C {lab_pin.sym} 920 4280 0 1 {name=l133 sig_type=std_logic lab=a2}
C {lab_wire.sym} 110 4200 0 0 {name=l134 sig_type=std_logic lab=f2_i}
C {lab_wire.sym} 300 4200 0 0 {name=l135 sig_type=std_logic lab=f2_r}
C {lab_wire.sym} 500 4200 0 0 {name=l136 sig_type=std_logic lab=f2}
C {lab_pin.sym} 560 4100 0 0 {name=l137 sig_type=std_logic lab=ph2n_s}
C {lab_wire.sym} 900 4200 0 0 {name=l138 sig_type=std_logic lab=ph2n}
C {lab_wire.sym} 1110 4200 0 0 {name=l139 sig_type=std_logic lab=ph2_1}
C {lab_wire.sym} 1310 4200 0 0 {name=l140 sig_type=std_logic lab=ph2_2}
C {lab_pin.sym} -140 4500 0 0 {name=l141 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -140 4900 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 4700 0 0 {name=l143 sig_type=std_logic lab=ph2n}
C {lab_pin.sym} 540 4700 0 0 {name=l144 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1360 4700 0 1 {name=l145 sig_type=std_logic lab=fb2}
C {lab_wire.sym} 130 4700 0 0 {name=l146 sig_type=std_logic lab=ph2b_1}
C {lab_wire.sym} 730 4700 0 0 {name=l147 sig_type=std_logic lab=fb2_1}
C {lab_wire.sym} 930 4700 0 0 {name=l148 sig_type=std_logic lab=fb2_2}
C {lab_wire.sym} 1130 4700 0 0 {name=l149 sig_type=std_logic lab=fb2_3}
C {lab_pin.sym} -140 5000 0 0 {name=l150 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -140 5400 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 5200 0 0 {name=l152 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 740 5200 0 1 {name=l153 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 840 5200 0 0 {name=l154 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 880 5050 0 0 {name=l155 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 1280 5280 0 1 {name=l156 sig_type=std_logic lab=sd2}
C {lab_wire.sym} 130 5200 0 0 {name=l157 sig_type=std_logic lab=sd2_1}
C {lab_wire.sym} 330 5200 0 0 {name=l158 sig_type=std_logic lab=sd2_2}
C {lab_wire.sym} 530 5200 0 0 {name=l159 sig_type=std_logic lab=sd2_3}
C {lab_pin.sym} 920 5100 0 0 {name=l160 sig_type=std_logic lab=s2n_s}
C {lab_wire.sym} 1260 5200 0 0 {name=l161 sig_type=std_logic lab=s2n}
C {lab_wire.sym} 1470 5200 0 0 {name=l162 sig_type=std_logic lab=stb2_1}
