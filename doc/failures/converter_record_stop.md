# Converter record stopping at 364 ns at the slow corners

In the clean-clone CI run of acd8458 the record deck of the converter bench stopped at ss_hot
and at ss_cold with "timestep too small ... cause unrecorded", at 364.0 and 364.3 ns, 4 ns
after the rising clock edge of the first counted conversion. Both weight measurements had
run through. The same record deck of the earlier bench ran through at ss_hot and ff_cold,
and the bench of a795978 ran through at tt.

Between those runs the bench changed in three ways that reach the record deck: the weights
are written on a load clock in the first 10 ns, so the stage-1 fraction drives fine[1:0]
from the first conversions on; the logic's clock input is the sum of the bench clock and
that load clock; and mdac1's select logic became a cell of its own, with the same devices.
"Cause unrecorded" names no node, which points at the event side of the deck (the bridges
and d_cosim) rather than at a device. The cause is not found yet, so the converter row stands
in `signoff/pending` with ss_hot and ss_cold not measured on this bench.

Two trials of the ss_hot record deck from that CI run, each to 380 ns: with method=trap it
stopped earlier, at 139 ns, also with "cause unrecorded"; with a maximum step of 0.5 ns it ran
through, at 786 s of CPU for the 380 ns on a loaded machine. A smaller maximum step is
therefore a way through, at a CPU cost that the bench cannot afford as it stands. Trials with
the load clock removed and with the deck unchanged were stopped before they reached 364 ns.

## With the held start and the extracted mdac1

The record now starts from each stage's held operating point (start state note). At ss_hot,
with the extracted mdac1, its operating point took about 970 s of dynamic gmin stepping (108 s
at tt on the schematic), and the run then stopped 1.22 ns in, again with "timestep too small,
cause unrecorded", while the kit's rppd resistors in the OTA and bias reported voltages
beyond their model's vmax (`signoff sim` run of b77d8dd). The logic's reset is released at
1 ns, so this is again the first moment the event side acts. tt, ss_cold and ff_cold ran
past their start with the same deck. A record from zero volts with steps of at most 0.5 ns
was started at ss_hot outside the bench with that run's weights, to give the corner a figure;
the bench itself keeps one start, so that a stop costs minutes rather than hours of CI.
