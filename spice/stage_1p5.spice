* stage_1p5: 1.5-bit stage, gain two, used for stages 3, 4 and 5

* Thresholds at -Vref/4 (b0) and +Vref/4 (b1). unit is the side of the square unit
* capacitor, C1 being two units; wsw sizes the input and flip switches.

.subckt stage_1p5 vdda vss phs phsb phse phsd pha phab stb vinp vinn vrefp vrefn vcm ibias
+ voutp voutn b0 b1 unit=5.72u wsw=4u

xbootp vdda vss phsd vdda vinp c1p gsp wsp bootstrap_switch w={wsw} wslave={wsw+4u}
xbootn vdda vss phsd vdda vinn c1n gsn wsn bootstrap_switch w={wsw} wslave={wsw+4u}
xslp2a c2pa gsp vinp wsp sg13_lv_nmos w={wsw/2} l=0.13u ng=1
xslp2b c2pb gsp vinp wsp sg13_lv_nmos w={wsw/2} l=0.13u ng=1
xsln2a c2na gsn vinn wsn sg13_lv_nmos w={wsw/2} l=0.13u ng=1
xsln2b c2nb gsn vinn wsn sg13_lv_nmos w={wsw/2} l=0.13u ng=1

xflipp vdda vss pha vdda voutp c1p gfp wfp bootstrap_switch w={wsw} wslave=0
xflipn vdda vss pha vdda voutn c1n gfn wfn bootstrap_switch w={wsw} wslave=0

xrstp sump phse vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1
xrstn sumn phse vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1

xc1p sump c1p cap_cmim w={unit} l={unit} m=2
xc2pa sump c2pa cap_cmim w={unit} l={unit} m=1
xc2pb sump c2pb cap_cmim w={unit} l={unit} m=1
xc1n sumn c1n cap_cmim w={unit} l={unit} m=2
xc2na sumn c2na cap_cmim w={unit} l={unit} m=1
xc2nb sumn c2nb cap_cmim w={unit} l={unit} m=1

xd2pa vdda vss pha phab b0 vrefp vrefn c2pa dac_half wp=2u wn=1u
xd2pb vdda vss pha phab b1 vrefp vrefn c2pb dac_half wp=2u wn=1u
xd2na vdda vss pha phab bb1 vrefp vrefn c2na dac_half wp=2u wn=1u
xd2nb vdda vss pha phab bb0 vrefp vrefn c2nb dac_half wp=2u wn=1u

xota vdda vss sumn sump voutp voutn ibias vcmfb gnp gnn gpp gpn xp xn yp yn vbn vbnc vbpc vbstn vbstp vcmfb_ref ota scale=1
xbnp vdda vss vbstn xp gnp ibias vbnc vbpc booster_n scale=1
xbnn vdda vss vbstn xn gnn ibias vbnc vbpc booster_n scale=1
xbpp vdda vss vbstp yp gpp vbn vbnc vbpc booster_p scale=1
xbpn vdda vss vbstp yn gpn vbn vbnc vbpc booster_p scale=1
xcmfb vdda vss voutp voutn vcm vcmfb_ref vcmfb phs phsb pha phab cmfb scale=1

xnet0 vdda vss phse phsd vinp vinn gsp gsn wsp wsn vrefp vrefn np0 nn0 comparator_input k=-2
xnet1 vdda vss phse phsd vinp vinn gsp gsn wsp wsn vrefp vrefn np1 nn1 comparator_input k=2
xcmp0 vdda vss stb np0 nn0 b0 bb0 comparator
xcmp1 vdda vss stb np1 nn1 b1 bb1 comparator

xwires sump sumn voutp voutn vss stage_wires
.ends stage_1p5
