* mdac1_select: what drives the stage-1 DAC, comparator bits or calibration patterns

* Only tp0b, tp7b, tn0b and tn7b of the complements are used by mdac1, so the other twelve
* stay inside the cell.
.subckt mdac1_select vdda vss ph1 ph2 ph1d cal_en
+ cp0 cp1 cp2 cp3 cp4 cp5 cp6 cp7 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7
+ calp1_0 calp1_1 calp1_2 calp1_3 calp1_4 calp1_5 calp1_6 calp1_7
+ caln1_0 caln1_1 caln1_2 caln1_3 caln1_4 caln1_5 caln1_6 caln1_7
+ calp2_0 calp2_1 calp2_2 calp2_3 calp2_4 calp2_5 calp2_6 calp2_7
+ caln2_0 caln2_1 caln2_2 caln2_3 caln2_4 caln2_5 caln2_6 caln2_7
+ cal_enb en enb tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp0b tp7b
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn0b tn7b

* DAC enable
xcontrol vdda vss ph1 ph2 ph1d cal_en en enb cal_enb ph1db dac_control

* P side
xselp0 vdda vss cal_en cal_enb ph1d ph1db cp0 calp1_0 calp2_0 tp0 tp0b sel_mux
xselp1 vdda vss cal_en cal_enb ph1d ph1db cp1 calp1_1 calp2_1 tp1 tp1b sel_mux
xselp2 vdda vss cal_en cal_enb ph1d ph1db cp2 calp1_2 calp2_2 tp2 tp2b sel_mux
xselp3 vdda vss cal_en cal_enb ph1d ph1db cp3 calp1_3 calp2_3 tp3 tp3b sel_mux
xselp4 vdda vss cal_en cal_enb ph1d ph1db cp4 calp1_4 calp2_4 tp4 tp4b sel_mux
xselp5 vdda vss cal_en cal_enb ph1d ph1db cp5 calp1_5 calp2_5 tp5 tp5b sel_mux
xselp6 vdda vss cal_en cal_enb ph1d ph1db cp6 calp1_6 calp2_6 tp6 tp6b sel_mux
xselp7 vdda vss cal_en cal_enb ph1d ph1db cp7 calp1_7 calp2_7 tp7 tp7b sel_mux

* N side
xseln0 vdda vss cal_en cal_enb ph1d ph1db cn0 caln1_0 caln2_0 tn0 tn0b sel_mux
xseln1 vdda vss cal_en cal_enb ph1d ph1db cn1 caln1_1 caln2_1 tn1 tn1b sel_mux
xseln2 vdda vss cal_en cal_enb ph1d ph1db cn2 caln1_2 caln2_2 tn2 tn2b sel_mux
xseln3 vdda vss cal_en cal_enb ph1d ph1db cn3 caln1_3 caln2_3 tn3 tn3b sel_mux
xseln4 vdda vss cal_en cal_enb ph1d ph1db cn4 caln1_4 caln2_4 tn4 tn4b sel_mux
xseln5 vdda vss cal_en cal_enb ph1d ph1db cn5 caln1_5 caln2_5 tn5 tn5b sel_mux
xseln6 vdda vss cal_en cal_enb ph1d ph1db cn6 caln1_6 caln2_6 tn6 tn6b sel_mux
xseln7 vdda vss cal_en cal_enb ph1d ph1db cn7 caln1_7 caln2_7 tn7 tn7b sel_mux
.ends mdac1_select
