# Converter runs stopping on the supply node

With the decks at `tran 1n`, vntol = 10 uV and abstol = 0.1 nA, the weight measurement at
ss_cold stopped at 1.19 us with "timestep too small" on node vdda, which the bench feeds
through 0.5 ohm. The same deck had run through at `tran 0.5n` with these tolerances. A trial
at tt with a 48 um summing-node reset switch in mdac1 stopped the same way at 0.91 us.

The supply node carries the clock generator's driver currents through the 0.5 ohm. The same
ss_cold weight deck, with the supply source connected straight to vdda and nothing else
changed, ran through (offset reading -0.064 mV), so the series resistor is the likely cause.
The bench change is to feed vdda directly in both converter decks, then rerun every corner.
It is not in the committed bench yet, because the whole-CI run that must follow it did not
fit in this session, and the converter rows stand in the pending list until it is.
