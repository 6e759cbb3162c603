# Bootstrap switch: overshoot at the output of the slow delay inverter

The delay that holds Mbottom at turn-on was first made by an inverter with 2 um and 1 um
wide, 0.5 um long devices. Its fast input edge coupled through the gate-drain overlap
into its weakly driven output, which swung from -0.20 V to 1.42 V at tt (switch_stress,
schematic). The first stress bench had left out the delay devices, so this was seen only
when they were added to it.

The slow inverter is now 0.6 um and 0.3 um wide with 0.35 um gates. Its overlap is about
a third of what it was against the same load, which keeps its output within 1.27 V at tt,
and the delay still holds the bottom plate until Minput is on.
