# Converter record stopping early with the bare CMFB reference

With the first cut of the CMFB reference replica, the converter bench at ss_hot stopped its record deck at 89 ns with "timestep too small ... cause unrecorded" (`signoff sim signoff/naiadc.toml converter --corner ss_hot`), where the same deck had reached 364 ns before. The weight measurement ran through. A scratch copy of the record deck with a 0.5 ns maximum step, which had carried the old circuit past 364 ns, stopped even earlier, at 64 ns.

## Cause

vcmfb_ref is a high-impedance node: the replica's MF finger (about 5 uA, some 9 kohm) with only its own gate on it. In every ph1 the CMFB connects both refresh capacitors (20 fF x scale together) to it, and while the converter starts from zero volts their charge sits far from the reference, so the node is thrown about at each clock edge. The old reference, vbn, carried the gates of all fixed sinks and did not move.

The scratch record deck of the circuit before the replica ran to 150 ns at ss_hot without a stop, and the replica's deck with an ideal 1 pF on every OTA's vcmfb_ref ran to 150 ns as well.

## Fix

A MIM capacitor CREF of 100 fF x scale (0.7 pF in stage 1) from vcmfb_ref to vss, five times the refresh capacitors. The loop benches do not see it (the reference is not in the ph2 loop), and their margins moved by less than 0.2 deg.
