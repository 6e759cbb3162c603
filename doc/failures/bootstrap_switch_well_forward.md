# Bootstrap switch: slave drain junctions forward biased while off

The main switch had its isolated p-well tied to `in`, and the slaves that share its gate line did the
same. While the switch is off, a slave drain sits at a DAC level anywhere from 0 to VDDA. With the drain
at 0 V and `in` at 0.94 V, the drain to p-well junction is forward biased by 0.94 V and carries
milliamps, and the same happens to the main switch when its output is pulled low in the hold phase.

The cell now has a `well` port, and the main switch and every slave take their bulk from it. The well is
the bottom plate of Cboost, which Minput holds at `in` while the switch is on and Mbottom holds at vss
while it is off, so no extra devices were needed. In switch_stress (schematic) a slave drain held at
0 V and another held at VDDA while off now see at most 75 mV of forward bias at any corner.
