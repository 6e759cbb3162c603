# Comparator: first stage finished before the latch woke up

The first cut of the double-tail comparator had a 4 um tail in the first stage. Its
drain nodes discharged to ground in about 100 ps, before the inverted strobe had turned
on the latch tail. By the time the latch started, both intermediate NMOS devices were
already off, so the latch resolved on its own mismatch. At 1 mV the decision looked
like a reversed polarity.

The first-stage tail was cut to 1 um and the strobe inverter doubled, so the drain nodes
now fall through the NMOS threshold while the latch is already drawing current. The
decision follows the input with the intended polarity (outp high for inp above inn).
