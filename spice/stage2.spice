* stage2: plain 2.5-bit stage, gain four, seven codes

* Phases are passed in the stage's own terms: it samples in phs and amplifies in pha
* (ph2 and ph1 in naiadc). Comparator i has threshold (2i - 5)/8 Vref.

.subckt stage2 vdda vss phs phsb phse phsd pha phab stb vinp vinn vrefp vrefn vcm ibias
+ voutp voutn b0 b1 b2 b3 b4 b5

* sampling, opened by phsd just after phse: 8u main switch for C1 (150 fF), 4u slaves for
* the 75 fF halves, 12u of network slaves
xbootp vdda vss phsd vdda vinp c1p gsp wsp bootstrap_switch w=8u wslave=36u
xbootn vdda vss phsd vdda vinn c1n gsn wsn bootstrap_switch w=8u wslave=36u
xslp2a c2pa gsp vinp wsp sg13_lv_nmos w=4u l=0.13u ng=2
xslp2b c2pb gsp vinp wsp sg13_lv_nmos w=4u l=0.13u ng=2
xslp3a c3pa gsp vinp wsp sg13_lv_nmos w=4u l=0.13u ng=2
xslp3b c3pb gsp vinp wsp sg13_lv_nmos w=4u l=0.13u ng=2
xslp4a c4pa gsp vinp wsp sg13_lv_nmos w=4u l=0.13u ng=2
xslp4b c4pb gsp vinp wsp sg13_lv_nmos w=4u l=0.13u ng=2
xsln2a c2na gsn vinn wsn sg13_lv_nmos w=4u l=0.13u ng=2
xsln2b c2nb gsn vinn wsn sg13_lv_nmos w=4u l=0.13u ng=2
xsln3a c3na gsn vinn wsn sg13_lv_nmos w=4u l=0.13u ng=2
xsln3b c3nb gsn vinn wsn sg13_lv_nmos w=4u l=0.13u ng=2
xsln4a c4na gsn vinn wsn sg13_lv_nmos w=4u l=0.13u ng=2
xsln4b c4nb gsn vinn wsn sg13_lv_nmos w=4u l=0.13u ng=2

xflipp vdda vss pha vdda voutp c1p gfp wfp bootstrap_switch w=8u wslave=0
xflipn vdda vss pha vdda voutn c1n gfn wfn bootstrap_switch w=8u wslave=0

xrstp sump phse vrefn vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xrstn sumn phse vrefn vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* 75 fF units, C1 is two
xc1p sump c1p cap_cmim w=7.02u l=7.02u m=2
xc2pa sump c2pa cap_cmim w=7.02u l=7.02u m=1
xc2pb sump c2pb cap_cmim w=7.02u l=7.02u m=1
xc3pa sump c3pa cap_cmim w=7.02u l=7.02u m=1
xc3pb sump c3pb cap_cmim w=7.02u l=7.02u m=1
xc4pa sump c4pa cap_cmim w=7.02u l=7.02u m=1
xc4pb sump c4pb cap_cmim w=7.02u l=7.02u m=1
xc1n sumn c1n cap_cmim w=7.02u l=7.02u m=2
xc2na sumn c2na cap_cmim w=7.02u l=7.02u m=1
xc2nb sumn c2nb cap_cmim w=7.02u l=7.02u m=1
xc3na sumn c3na cap_cmim w=7.02u l=7.02u m=1
xc3nb sumn c3nb cap_cmim w=7.02u l=7.02u m=1
xc4na sumn c4na cap_cmim w=7.02u l=7.02u m=1
xc4nb sumn c4nb cap_cmim w=7.02u l=7.02u m=1

* DAC halves straight from the comparators
xd2pa vdda vss pha phab b0 vrefp vrefn c2pa dac_half wp=3u wn=1.5u
xd2pb vdda vss pha phab b5 vrefp vrefn c2pb dac_half wp=3u wn=1.5u
xd3pa vdda vss pha phab b2 vrefp vrefn c3pa dac_half wp=3u wn=1.5u
xd3pb vdda vss pha phab b3 vrefp vrefn c3pb dac_half wp=3u wn=1.5u
xd4pa vdda vss pha phab b1 vrefp vrefn c4pa dac_half wp=3u wn=1.5u
xd4pb vdda vss pha phab b4 vrefp vrefn c4pb dac_half wp=3u wn=1.5u
xd2na vdda vss pha phab bb5 vrefp vrefn c2na dac_half wp=3u wn=1.5u
xd2nb vdda vss pha phab bb0 vrefp vrefn c2nb dac_half wp=3u wn=1.5u
xd3na vdda vss pha phab bb3 vrefp vrefn c3na dac_half wp=3u wn=1.5u
xd3nb vdda vss pha phab bb2 vrefp vrefn c3nb dac_half wp=3u wn=1.5u
xd4na vdda vss pha phab bb4 vrefp vrefn c4na dac_half wp=3u wn=1.5u
xd4nb vdda vss pha phab bb1 vrefp vrefn c4nb dac_half wp=3u wn=1.5u

xota vdda vss sumn sump voutp voutn ibias vcmfb gnp gnn gpp gpn xp xn yp yn vbn vbnc vbpc vbstn vbstp vcmfb_ref ota scale=3
xbnp vdda vss vbstn xp gnp ibias vbnc vbpc booster_n scale=3
xbnn vdda vss vbstn xn gnn ibias vbnc vbpc booster_n scale=3
xbpp vdda vss vbstp yp gpp vbn vbnc vbpc booster_p scale=3
xbpn vdda vss vbstp yn gpn vbn vbnc vbpc booster_p scale=3
xcmfb vdda vss voutp voutn vcm vcmfb_ref vcmfb phs phsb pha phab cmfb scale=3

* comparators
xnet0 vdda vss phse phsd vinp vinn gsp gsn wsp wsn vrefp vrefn np0 nn0 comparator_input k=-5
xnet1 vdda vss phse phsd vinp vinn gsp gsn wsp wsn vrefp vrefn np1 nn1 comparator_input k=-3
xnet2 vdda vss phse phsd vinp vinn gsp gsn wsp wsn vrefp vrefn np2 nn2 comparator_input k=-1
xnet3 vdda vss phse phsd vinp vinn gsp gsn wsp wsn vrefp vrefn np3 nn3 comparator_input k=1
xnet4 vdda vss phse phsd vinp vinn gsp gsn wsp wsn vrefp vrefn np4 nn4 comparator_input k=3
xnet5 vdda vss phse phsd vinp vinn gsp gsn wsp wsn vrefp vrefn np5 nn5 comparator_input k=5
xcmp0 vdda vss stb np0 nn0 b0 bb0 comparator
xcmp1 vdda vss stb np1 nn1 b1 bb1 comparator
xcmp2 vdda vss stb np2 nn2 b2 bb2 comparator
xcmp3 vdda vss stb np3 nn3 b3 bb3 comparator
xcmp4 vdda vss stb np4 nn4 b4 bb4 comparator
xcmp5 vdda vss stb np5 nn5 b5 bb5 comparator

xwires sump sumn voutp voutn vss stage_wires
.ends stage2
