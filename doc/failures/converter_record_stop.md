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
