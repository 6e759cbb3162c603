# Converter runs stopping with "timestep too small"

With the decks at `tran 1n`, gear, reltol 1e-3, vntol 10 uV and abstol 0.1 nA, the weight
measurement at ss_cold stopped at 1.19 us with "timestep too small" on node vdda, which the
bench feeds through 0.5 ohm. Once mdac1 had its 48 um summing-node reset switch, the same deck
stopped at tt too, at 712.8 ns, just after a fall of ph2, while the DAC switch gates and the
clock drivers switch.

## What we measured

The chip will have its supply through a package and on-chip decoupling, so the bench keeps
the 0.5 ohm feed at every corner and the top cell has 94 pF of kit MIM capacitance on VDDA
(spice/decap.spice). The decoupling alone did not stop the failure: the tt weight deck still
stopped at 712.8 ns. Trials of that deck to 0.8 us, from zero volts as it then started:

| Change | Result | CPU |
|---|---|---|
| none (0.5 ohm and 94 pF) | stops at 712.8 ns | |
| supply fed through 1 mohm | runs through | 238 s |
| method=trap | runs through | 182 s |
| maximum step 0.1 ns | runs through | 350 s |
| trtol=3 | runs through | 369 s |

The CPU figures were taken on a loaded machine and compare only with each other.

The record deck stopped once more at ss_cold, at 14.2 ns, with "cause unrecorded". Its
logic clock then came from a behavioural source `max(v(clk), v(ldclk))`, whose slope jumps
where the two inputs cross. The two inputs never overlap in time, so the source is now their
sum, and the same deck then ran through its first 70 ns.

## Where it stands

The weight deck now starts from mdac1's held operating point (see the note on the start
state) and ran through at tt and ss_cold with the 0.5 ohm feed, gear and `tran 1n`. We have not
found which device drives the stop, so the decks keep gear and the failure can come back with
a change of circuit. If it does, method=trap is the first thing to try: it ran through and
was the fastest of the trials above.
