* mdac1: stage-1 MDAC core, the drawn unit

* Sampling: bottom plates on the input through one bootstrap driver per side (C1 on its main
* switch, the six DAC halves and the comparator networks on slaves). ph1e releases the summing
* nodes first and sets the sampling instant; the driver opens on ph1d, just after it.
* Amplification: C1 flips to the output, the split C2..C4 halves go to their levels.
* Calibration: the input switches stay open, C1 samples VCM, and the DAC halves take the
* ph1 pattern while ph1d is high and the ph2 pattern after it falls.

.subckt mdac1 vdda vss ph1 ph1b ph1e ph1d ph2 ph2b vinp vinn cal_en
+ cp0 cp1 cp2 cp3 cp4 cp5 cp6 cp7 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7
+ calp1_0 calp1_1 calp1_2 calp1_3 calp1_4 calp1_5 calp1_6 calp1_7
+ caln1_0 caln1_1 caln1_2 caln1_3 caln1_4 caln1_5 caln1_6 caln1_7
+ calp2_0 calp2_1 calp2_2 calp2_3 calp2_4 calp2_5 calp2_6 calp2_7
+ caln2_0 caln2_1 caln2_2 caln2_3 caln2_4 caln2_5 caln2_6 caln2_7
+ vrefp vrefn vcm ibias voutp voutn gsp gsn wsp wsn

* DAC enable and select muxes
xcontrol vdda vss ph1 ph2 ph1d cal_en en enb cal_enb ph1db dac_control
xselp0 vdda vss cal_en cal_enb ph1d ph1db cp0 calp1_0 calp2_0 tp0 tp0b sel_mux
xselp1 vdda vss cal_en cal_enb ph1d ph1db cp1 calp1_1 calp2_1 tp1 tp1b sel_mux
xselp2 vdda vss cal_en cal_enb ph1d ph1db cp2 calp1_2 calp2_2 tp2 tp2b sel_mux
xselp3 vdda vss cal_en cal_enb ph1d ph1db cp3 calp1_3 calp2_3 tp3 tp3b sel_mux
xselp4 vdda vss cal_en cal_enb ph1d ph1db cp4 calp1_4 calp2_4 tp4 tp4b sel_mux
xselp5 vdda vss cal_en cal_enb ph1d ph1db cp5 calp1_5 calp2_5 tp5 tp5b sel_mux
xselp6 vdda vss cal_en cal_enb ph1d ph1db cp6 calp1_6 calp2_6 tp6 tp6b sel_mux
xselp7 vdda vss cal_en cal_enb ph1d ph1db cp7 calp1_7 calp2_7 tp7 tp7b sel_mux
xseln0 vdda vss cal_en cal_enb ph1d ph1db cn0 caln1_0 caln2_0 tn0 tn0b sel_mux
xseln1 vdda vss cal_en cal_enb ph1d ph1db cn1 caln1_1 caln2_1 tn1 tn1b sel_mux
xseln2 vdda vss cal_en cal_enb ph1d ph1db cn2 caln1_2 caln2_2 tn2 tn2b sel_mux
xseln3 vdda vss cal_en cal_enb ph1d ph1db cn3 caln1_3 caln2_3 tn3 tn3b sel_mux
xseln4 vdda vss cal_en cal_enb ph1d ph1db cn4 caln1_4 caln2_4 tn4 tn4b sel_mux
xseln5 vdda vss cal_en cal_enb ph1d ph1db cn5 caln1_5 caln2_5 tn5 tn5b sel_mux
xseln6 vdda vss cal_en cal_enb ph1d ph1db cn6 caln1_6 caln2_6 tn6 tn6b sel_mux
xseln7 vdda vss cal_en cal_enb ph1d ph1db cn7 caln1_7 caln2_7 tn7 tn7b sel_mux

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

* flip switches, the OTA output drives the bootstrap
xflipp vdda vss ph2 vdda voutp c1p gfp wfp bootstrap_switch w=12u wslave=0
xflipn vdda vss ph2 vdda voutn c1n gfn wfn bootstrap_switch w=12u wslave=0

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
xota vdda vss sumn sump voutp voutn ibias vcmfb gnp gnn gpp gpn xp xn yp yn vbn vbnc vbpc vbstn vbstp ota scale=7
xbnp vdda vss vbstn xp gnp ibias vbnc vbpc booster_n scale=7
xbnn vdda vss vbstn xn gnn ibias vbnc vbpc booster_n scale=7
xbpp vdda vss vbstp yp gpp vbn vbnc vbpc booster_p scale=7
xbpn vdda vss vbstp yn gpn vbn vbnc vbpc booster_p scale=7
xcmfb vdda vss voutp voutn vcm vbn vcmfb ph1 ph1b ph2 ph2b cmfb scale=7

xwires sump sumn voutp voutn c1p c1n vss mdac1_wires
.ends mdac1
