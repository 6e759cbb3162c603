# Converter operating point

The first settling and converter runs spent 40 minutes in gmin and source stepping and then
failed with "timestep too small". The summing nodes, the CMFB capacitors and the comparator
networks hold only capacitors in one phase or the other, so they have no DC path, and the
latches of 27 comparators give the Newton solver many equally good answers.

We added `.option rshunt=1e12` to every deck with switched capacitors, which gives those nodes
a 1 Tohm path to ground and lets mdac1 alone find its operating point in seconds. The whole
stage still did not converge, so the settling bench and both converter runs start with
`uic` from zero volts and let the bias generator and the common-mode loops settle over the
first conversions. The converter run checks the stage-1 output common mode at its first
counted conversion for that reason.
