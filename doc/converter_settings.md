# Converter record settings

The record deck of the converter bench runs the whole converter on transistors with the
logic in d_cosim, and its CPU is set by the time points around the clock edges: in a 410 ns
run at tt, some 85 % of the accepted points fell within 4 ns after a clock edge, and the rest
of each period ran at the 1 ns maximum step. Two settings were changed for this landing and
one was tried and dropped.

## Start from the held state

The record used to start from zero volts and count from its eighth conversion, because the
CMFB capacitors start empty. It now holds every stage's amplifier, the clock generator and
the bias generator at the states that one operating-point deck per stage gives, while
ngspice finds the whole converter's operating point, and counts from its third conversion.
In a trial at tt on the schematic (circuits of c221c83, 310 ns), the operating point took
108 s of dynamic gmin stepping, and the stage-1 output common mode was -21, -9.8 and -6.2 mV
from VCM at the end of the first three amplification phases, against +480 mV in the third
conversion from zero volts. The counted conversions are the same 16 samples of the same sine
in both cases, since the sine's phase is set from the first counted conversion.

On the extracted mdac1 this start stopped with "timestep too small, cause unrecorded" at
every corner where it was tried (converter record stop note), so a record that stops runs
again from zero volts, counted from the eighth conversion as before.

## trtol 14, tried and dropped

| Run, tt, schematic, from zero volts, 460 ns | trtol 7 | trtol 14 |
|---|---|---|
| CPU | 1046 s | 875 s |
| Newton iterations | 19,283 | 15,431 |
| Largest change of the stage-1 residue from the third conversion on | | 0.14 mV |
| Largest change of the stage-2 residue from the third conversion on | | 0.84 mV |

The residues are read at the end of each amplification phase; a stage-1 LSB is 4.7 mV there
and a stage-2 LSB 18.8 mV, so the change is below 0.05 LSB. Both runs were trial copies of
the bench's record deck with ideal weights on a machine loaded with other simulations. On
the extracted mdac1, trtol 14 stopped the record at tt 162.8 ns into a run from zero volts
and 212.8 ns into one from the held state, so the record keeps trtol 7. At trtol 25 the
schematic record stopped at 188 ns.

## Not made

The comparison the plan asks for, one run at tt with the old and the new settings over the
whole record with both code lists, was started twice and not finished: the first pair lost
its new-settings run when the CMFB reference capacitor went in, and the second when trtol 14
stopped on the extracted mdac1. It stays on signoff/pending.
