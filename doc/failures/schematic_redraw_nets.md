# Redrawn leaf schematics: nets joined or split by placement

xschem joins a net wherever a pin or the end of a wire lies on a wire, in the middle of a segment as well as at its ends. When the seven label-grid leaves were redrawn with wires, this changed the netlist twice. Both were caught by comparing the new build/xschem/CELL.spice with the one from the previous drawing in netgen, before the drawing was committed.

| Cell | Failure | Cause | Fix |
|---|---|---|---|
| comparator | tail merged into fn, so M1 to M3 had their sources on fn | The fn label at the gate of M13 sat on the vertical tail wire under M3 | M13 and its label were moved off the tail column |
| clock_gen | e1n_s and e2n_s came out as net1 and net2 | When the NOR gates were spaced out, the stub that carries the mid-node name was left at the old position | The stub was moved with its node |

The rule we keep is to compare every redrawn cell with netgen against its previous netlist, and to check with cmp that the netlist text is unchanged, since the converter's saved operating point names inner nets of clock_gen.
