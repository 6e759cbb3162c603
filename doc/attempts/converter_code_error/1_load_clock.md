# Converter at every corner, attempt 1: 48 um reset switch, weights on a load clock

Design: the stage-1 summing-node reset switch widened to 48 um, the weights written on a
load clock before the first conversion, the record from zero volts at trtol 7, schematic.

Figure (clean-clone CI run of acd8458): code error 0.60 LSB at tt and 1.26 LSB at ff_cold. At
ss_hot and ss_cold the record stopped at 364 ns with "timestep too small, cause unrecorded",
4 ns after the rising clock edge of the first counted conversion, so neither corner has a
figure from that bench. The bench before the load clock gave 0.92 LSB at ss_hot.
