# Converter at every corner, attempt 3: decoupled CMFB reference, restart from zero

Design: attempt 2 with a 100 fF x scale MIM capacitor on every OTA's vcmfb_ref, and a record
that stops from the held state runs again from zero volts (counted from the eighth conversion).

Figure at ss_cold (`signoff sim` runs of the circuits of 14f96dd with the weights of the
b77d8dd run): the record stopped 1.8 ns into the run from the held state and 16.8 ns into it
from zero volts, both with "timestep too small, cause unrecorded" and no node named. ss_cold
therefore has no figure on the transistors; the other corners are in the README.

In the clean-clone CI run of 16d0ca4, on the schematic, the ss_cold record from the held state
stopped at its initial time point after 1068 s of operating point, and from zero volts at
39.3 ns, both with "timestep too small, cause unrecorded".
