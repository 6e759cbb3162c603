* stage1: domain-extended 2.5-bit front stage, mdac1 with its DAC select, and eight comparators

* Comparator i has threshold (2i - 7)/8 Vref and drives thermometer bit i. The N side of the
* DAC runs on the mirrored thermometer, bit i being the complement of bit 7 - i.

.subckt stage1 vdda vss ph1 ph1b ph1e ph1d ph2 ph2b stb1 vinp vinn cal_en
+ calp1_0 calp1_1 calp1_2 calp1_3 calp1_4 calp1_5 calp1_6 calp1_7
+ caln1_0 caln1_1 caln1_2 caln1_3 caln1_4 caln1_5 caln1_6 caln1_7
+ calp2_0 calp2_1 calp2_2 calp2_3 calp2_4 calp2_5 calp2_6 calp2_7
+ caln2_0 caln2_1 caln2_2 caln2_3 caln2_4 caln2_5 caln2_6 caln2_7
+ vrefp vrefn vcm ibias voutp voutn b0 b1 b2 b3 b4 b5 b6 b7

* the DAC drive, comparator bits or calibration patterns
xselect vdda vss ph1 ph2 ph1d cal_en
+ b0 b1 b2 b3 b4 b5 b6 b7 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0
+ calp1_0 calp1_1 calp1_2 calp1_3 calp1_4 calp1_5 calp1_6 calp1_7
+ caln1_0 caln1_1 caln1_2 caln1_3 caln1_4 caln1_5 caln1_6 caln1_7
+ calp2_0 calp2_1 calp2_2 calp2_3 calp2_4 calp2_5 calp2_6 calp2_7
+ caln2_0 caln2_1 caln2_2 caln2_3 caln2_4 caln2_5 caln2_6 caln2_7
+ cal_enb en enb tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp0b tp7b
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn0b tn7b mdac1_select

* the split pairs of mdac1 are joined here: output and flip side, booster and cascode gate
xmdac vdda vss ph1 ph1b ph1e ph1d ph2 ph2b vinp vinn cal_en cal_enb en enb
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp0b tp7b tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn0b tn7b
+ vrefp vrefn vcm ibias voutp voutn voutp voutn gsp gsn wsp wsn
+ sump sumn vcmfb gfp gfn gnp gnp gpp gpp mdac1

* the networks' input switches hang on mdac1's sampling drivers
xnet0 vdda vss ph1e ph1d vinp vinn gsp gsn wsp wsn vrefp vrefn np0 nn0 comparator_input k=-7
xnet1 vdda vss ph1e ph1d vinp vinn gsp gsn wsp wsn vrefp vrefn np1 nn1 comparator_input k=-5
xnet2 vdda vss ph1e ph1d vinp vinn gsp gsn wsp wsn vrefp vrefn np2 nn2 comparator_input k=-3
xnet3 vdda vss ph1e ph1d vinp vinn gsp gsn wsp wsn vrefp vrefn np3 nn3 comparator_input k=-1
xnet4 vdda vss ph1e ph1d vinp vinn gsp gsn wsp wsn vrefp vrefn np4 nn4 comparator_input k=1
xnet5 vdda vss ph1e ph1d vinp vinn gsp gsn wsp wsn vrefp vrefn np5 nn5 comparator_input k=3
xnet6 vdda vss ph1e ph1d vinp vinn gsp gsn wsp wsn vrefp vrefn np6 nn6 comparator_input k=5
xnet7 vdda vss ph1e ph1d vinp vinn gsp gsn wsp wsn vrefp vrefn np7 nn7 comparator_input k=7

xcmp0 vdda vss stb1 np0 nn0 b0 bb0 comparator
xcmp1 vdda vss stb1 np1 nn1 b1 bb1 comparator
xcmp2 vdda vss stb1 np2 nn2 b2 bb2 comparator
xcmp3 vdda vss stb1 np3 nn3 b3 bb3 comparator
xcmp4 vdda vss stb1 np4 nn4 b4 bb4 comparator
xcmp5 vdda vss stb1 np5 nn5 b5 bb5 comparator
xcmp6 vdda vss stb1 np6 nn6 b6 bb6 comparator
xcmp7 vdda vss stb1 np7 nn7 b7 bb7 comparator

xwires b0 b1 b2 b3 b4 b5 b6 b7 vss stage1_wires
xwout voutp voutn vss mdac1_output_wires
.ends stage1
