# Gain-boost loops with too little phase margin

The first cut of booster_n and booster_p had a loop phase margin of 28 and 33 degrees in the stage-1 loop bench at tt, with the booster loops crossing near 220 MHz.

## Cause

Each booster is a single-ended folded cascode whose current mirror sits at the folding side. In booster_n the mirror devices were 1 um long and wide, so by hand estimate the two mirror gates loaded the diode node with a few hundred fF against a transconductance of about 0.4 mS at stage-1 size. That puts a pole near 300 MHz, right above the booster crossover.

## Fix

The mirror devices were shortened from 1 to 0.5 um (booster_n) and from 0.5 to 0.3 um (booster_p) at a higher current density, and booster_n got a 25 fF x scale cap_cmim on its output to bring its crossover to about 100 MHz, which is still above the main loop crossover. The boosters now show at least 62 degrees in every loop bench at every corner.
