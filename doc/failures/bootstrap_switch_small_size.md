# Bootstrap switch: too little boost at small sizes

The boost capacitor was first sized as 24 fF per um of w + wslave plus 40 fF. That was
enough at the stage-1 size, but the driver's own devices load the gate with about 40 fF,
so a 1 um switch with no slaves reached only in + 0.68 VDDA and had 2.4 kohm at VCM
(ss_cold, schematic), above the 1 kohm budget.

The fixed part is now 250 fF, which gives at least 0.86 VDDA of overdrive at w = 1 um
(ff_cold, the lowest) and 0.89 VDDA at the stage-1 size. A 1 um device still has
1.06 kohm at ss_cold because it is simply too narrow. A 1.5 um device has 0.67 kohm at
ss_cold and 0.76 kohm at ss_hot, so 1.5 um is the smallest main or slave switch that
meets the budget.
