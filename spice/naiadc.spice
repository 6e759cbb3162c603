* naiadc: 10-bit 20 MS/s pipelined ADC, analog top

* Comparator bits leave as c0..c26 (stage 1 on c0..c7, stage 2 on c8..c13, stages 3 to 5 in
* pairs from c14, flash on c20..c26, each ascending in threshold). fine0 and fine1 come back
* from the logic. The calibration port is static during a conversion.

.subckt naiadc vinp vinn clk vdda vss vrefp vrefn vcm fine0 fine1 cal_en
+ calp1_0 calp1_1 calp1_2 calp1_3 calp1_4 calp1_5 calp1_6 calp1_7
+ caln1_0 caln1_1 caln1_2 caln1_3 caln1_4 caln1_5 caln1_6 caln1_7
+ calp2_0 calp2_1 calp2_2 calp2_3 calp2_4 calp2_5 calp2_6 calp2_7
+ caln2_0 caln2_1 caln2_2 caln2_3 caln2_4 caln2_5 caln2_6 caln2_7
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19
+ c20 c21 c22 c23 c24 c25 c26

xclock vdda vss clk ph1 ph1b ph1e ph1d ph2 ph2b ph2e ph2d stb1 stb2 clock_gen
xbias vdda vss ib1 ib2 ib3 ib4 ib5 bias_gen
xdecap vdda vss decap

xstage1 vdda vss ph1 ph1b ph1e ph1d ph2 ph2b stb1 vinp vinn cal_en
+ calp1_0 calp1_1 calp1_2 calp1_3 calp1_4 calp1_5 calp1_6 calp1_7
+ caln1_0 caln1_1 caln1_2 caln1_3 caln1_4 caln1_5 caln1_6 caln1_7
+ calp2_0 calp2_1 calp2_2 calp2_3 calp2_4 calp2_5 calp2_6 calp2_7
+ caln2_0 caln2_1 caln2_2 caln2_3 caln2_4 caln2_5 caln2_6 caln2_7
+ vrefp vrefn vcm ib1 r1p r1n c0 c1 c2 c3 c4 c5 c6 c7 stage1

xstage2 vdda vss ph2 ph2b ph2e ph2d ph1 ph1b stb2 r1p r1n vrefp vrefn vcm ib2 r2p r2n
+ c8 c9 c10 c11 c12 c13 stage2

xstage3 vdda vss ph1 ph1b ph1e ph1d ph2 ph2b stb1 r2p r2n vrefp vrefn vcm ib3 r3p r3n
+ c14 c15 stage_1p5 unit=5.72u wsw=4u
xstage4 vdda vss ph2 ph2b ph2e ph2d ph1 ph1b stb2 r3p r3n vrefp vrefn vcm ib4 r4p r4n
+ c16 c17 stage_1p5 unit=4.03u wsw=3u
xstage5 vdda vss ph1 ph1b ph1e ph1d ph2 ph2b stb1 r4p r4n vrefp vrefn vcm ib5 r5p r5n
+ c18 c19 stage_1p5 unit=4.03u wsw=3u

xflash vdda vss ph2e ph2d stb2 r5p r5n vrefp vrefn fine0 fine1 c20 c21 c22 c23 c24 c25 c26 flash3
.ends naiadc
