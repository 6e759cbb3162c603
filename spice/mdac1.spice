* mdac1: stage-1 MDAC core, the drawn unit

* Sampling: bottom plates on the input through one bootstrap driver per side (C1 on its main
* switch, the six DAC halves and the comparator networks on slaves). ph1e releases the summing
* nodes first and sets the sampling instant; the driver opens on ph1d, just after it.
* Amplification: C1 flips to the output, the split C2..C4 halves go to their levels.
* Calibration: the input switches stay open, C1 samples VCM, and mdac1_select hands the DAC
* halves the ph1 pattern while ph1d is high and the ph2 pattern after it falls.

.subckt mdac1 vdda vss ph1 ph1b ph1e ph1d ph2 ph2b vinp vinn cal_en cal_enb en enb
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp0b tp7b tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn0b tn7b
+ vrefp vrefn vcm ibias voutp voutn flipp flipn gsp gsn wsp wsn
+ sump sumn vcmfb gfp gfn gnp gnp_boost gpp gpp_boost

* Three pairs are split here and joined in stage1, so that a loop bench can open them: the
* OTA outputs (voutp, voutn) from the flip side that feeds C1 and the CMFB (flipp, flipn), and
* one booster of each kind from the cascode gate it drives. sump, sumn, vcmfb, gfp and gfn
* have no DC path in ph2 and are brought out for the bench to hold.

* input sampling, 12u main switch for C1, a 6u slave for each 125 fF half, and 16u of
* network slaves in stage1 on gsp and gsn
xbootp vdda vss ph1d cal_enb vinp c1p gsp wsp bootstrap_switch w=12u wslave=52u
xbootn vdda vss ph1d cal_enb vinn c1n gsn wsn bootstrap_switch w=12u wslave=52u
xslp2a c2pa gsp vinp wsp sg13_lv_nmos w=6u l=0.13u ng=2
xslp2b c2pb gsp vinp wsp sg13_lv_nmos w=6u l=0.13u ng=2
xslp3a c3pa gsp vinp wsp sg13_lv_nmos w=6u l=0.13u ng=2
xslp3b c3pb gsp vinp wsp sg13_lv_nmos w=6u l=0.13u ng=2
xslp4a c4pa gsp vinp wsp sg13_lv_nmos w=6u l=0.13u ng=2
xslp4b c4pb gsp vinp wsp sg13_lv_nmos w=6u l=0.13u ng=2
xsln2a c2na gsn vinn wsn sg13_lv_nmos w=6u l=0.13u ng=2
xsln2b c2nb gsn vinn wsn sg13_lv_nmos w=6u l=0.13u ng=2
xsln3a c3na gsn vinn wsn sg13_lv_nmos w=6u l=0.13u ng=2
xsln3b c3nb gsn vinn wsn sg13_lv_nmos w=6u l=0.13u ng=2
xsln4a c4na gsn vinn wsn sg13_lv_nmos w=6u l=0.13u ng=2
xsln4b c4nb gsn vinn wsn sg13_lv_nmos w=6u l=0.13u ng=2

* calibration: C1 to VCM in ph1
xcalp vdda vss ph1 cal_en vcm c1p gcp wcp bootstrap_switch w=4u wslave=0
xcaln vdda vss ph1 cal_en vcm c1n gcn wcn bootstrap_switch w=4u wslave=0

* flip switches, the output drives the bootstrap
xflipp vdda vss ph2 vdda flipp c1p gfp wfp bootstrap_switch w=12u wslave=0
xflipn vdda vss ph2 vdda flipn c1n gfn wfn bootstrap_switch w=12u wslave=0

* summing nodes reset to VREFN, the OTA input common mode. 48u (about 40 ohm) keeps the top
* plates within 50 ps of the input on 1.3 pF, so ph1e really sets the sampling instant
xrstp sump ph1e vrefn vss sg13_lv_nmos w=48u l=0.13u ng=8
xrstn sumn ph1e vrefn vss sg13_lv_nmos w=48u l=0.13u ng=8

* capacitors: every one is built of 125 fF units, C1 is two of them
xc1p sump c1p cap_cmim w=9.08u l=9.08u m=2
xc2pa sump c2pa cap_cmim w=9.08u l=9.08u m=1
xc2pb sump c2pb cap_cmim w=9.08u l=9.08u m=1
xc3pa sump c3pa cap_cmim w=9.08u l=9.08u m=1
xc3pb sump c3pb cap_cmim w=9.08u l=9.08u m=1
xc4pa sump c4pa cap_cmim w=9.08u l=9.08u m=1
xc4pb sump c4pb cap_cmim w=9.08u l=9.08u m=1
xc1n sumn c1n cap_cmim w=9.08u l=9.08u m=2
xc2na sumn c2na cap_cmim w=9.08u l=9.08u m=1
xc2nb sumn c2nb cap_cmim w=9.08u l=9.08u m=1
xc3na sumn c3na cap_cmim w=9.08u l=9.08u m=1
xc3nb sumn c3nb cap_cmim w=9.08u l=9.08u m=1
xc4na sumn c4na cap_cmim w=9.08u l=9.08u m=1
xc4nb sumn c4nb cap_cmim w=9.08u l=9.08u m=1

* DAC halves, P side on the P thermometer, N side on its own
xd2pa vdda vss en enb tp0 tp0b tp1 tp7 tp7b vrefp vrefn c2pa dac_half_wide wp=4u wn=2u
xd2pb vdda vss en enb tp0 tp0b tp6 tp7 tp7b vrefp vrefn c2pb dac_half_wide wp=4u wn=2u
xd3pa vdda vss en enb tp3 vrefp vrefn c3pa dac_half wp=4u wn=2u
xd3pb vdda vss en enb tp4 vrefp vrefn c3pb dac_half wp=4u wn=2u
xd4pa vdda vss en enb tp2 vrefp vrefn c4pa dac_half wp=4u wn=2u
xd4pb vdda vss en enb tp5 vrefp vrefn c4pb dac_half wp=4u wn=2u
xd2na vdda vss en enb tn0 tn0b tn1 tn7 tn7b vrefp vrefn c2na dac_half_wide wp=4u wn=2u
xd2nb vdda vss en enb tn0 tn0b tn6 tn7 tn7b vrefp vrefn c2nb dac_half_wide wp=4u wn=2u
xd3na vdda vss en enb tn3 vrefp vrefn c3na dac_half wp=4u wn=2u
xd3nb vdda vss en enb tn4 vrefp vrefn c3nb dac_half wp=4u wn=2u
xd4na vdda vss en enb tn2 vrefp vrefn c4na dac_half wp=4u wn=2u
xd4nb vdda vss en enb tn5 vrefp vrefn c4nb dac_half wp=4u wn=2u

* gain-boosted OTA, scale 7; the P summing node drives the inverting input
xota vdda vss sumn sump voutp voutn ibias vcmfb gnp gnn gpp gpn xp xn yp yn vbn vbnc vbpc vbstn vbstp vcmfb_ref ota scale=7
xbnp vdda vss vbstn xp gnp_boost ibias vbnc vbpc booster_n scale=7
xbnn vdda vss vbstn xn gnn ibias vbnc vbpc booster_n scale=7
xbpp vdda vss vbstp yp gpp_boost vbn vbnc vbpc booster_p scale=7
xbpn vdda vss vbstp yn gpn vbn vbnc vbpc booster_p scale=7
xcmfb vdda vss flipp flipn vcm vcmfb_ref vcmfb ph1 ph1b ph2 ph2b cmfb scale=7

.ends mdac1
