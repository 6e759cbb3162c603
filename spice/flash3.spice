* flash3: the 3-bit back-end flash, thresholds j Vref/4 lowered by fine Vref/16

.subckt flash3 vdda vss phe phd stb vinp vinn vrefp vrefn fine0 fine1 f0 f1 f2 f3 f4 f5 f6

* the flash has no MDAC, so its driver's main switch is a minimum dummy with in and out joined
xnetbp vdda vss phd vdda vinp vinp gnetp wnetp bootstrap_switch w=3u wslave=24u
xnetbn vdda vss phd vdda vinn vinn gnetn wnetn bootstrap_switch w=3u wslave=24u

* The -3/4 threshold has no fine shift: with sixteen units a side its steered units would
* leave one fixed group empty. Stage 5 keeps the flash input within +-Vref/2 but for errors,
* so this threshold is crossed only beyond the redundancy.
xnet0 vdda vss phe phd vinp vinn gnetp gnetn wnetp wnetn vrefp vrefn np0 nn0 comparator_input k=-6
xnet1 vdda vss phe phd vinp vinn gnetp gnetn wnetp wnetn vrefp vrefn fine0 fine1 np1 nn1 comparator_input_flash j=-2
xnet2 vdda vss phe phd vinp vinn gnetp gnetn wnetp wnetn vrefp vrefn fine0 fine1 np2 nn2 comparator_input_flash j=-1
xnet3 vdda vss phe phd vinp vinn gnetp gnetn wnetp wnetn vrefp vrefn fine0 fine1 np3 nn3 comparator_input_flash j=0
xnet4 vdda vss phe phd vinp vinn gnetp gnetn wnetp wnetn vrefp vrefn fine0 fine1 np4 nn4 comparator_input_flash j=1
xnet5 vdda vss phe phd vinp vinn gnetp gnetn wnetp wnetn vrefp vrefn fine0 fine1 np5 nn5 comparator_input_flash j=2
xnet6 vdda vss phe phd vinp vinn gnetp gnetn wnetp wnetn vrefp vrefn fine0 fine1 np6 nn6 comparator_input_flash j=3

xcmp0 vdda vss stb np0 nn0 f0 fb0 comparator
xcmp1 vdda vss stb np1 nn1 f1 fb1 comparator
xcmp2 vdda vss stb np2 nn2 f2 fb2 comparator
xcmp3 vdda vss stb np3 nn3 f3 fb3 comparator
xcmp4 vdda vss stb np4 nn4 f4 fb4 comparator
xcmp5 vdda vss stb np5 nn5 f5 fb5 comparator
xcmp6 vdda vss stb np6 nn6 f6 fb6 comparator
.ends flash3
