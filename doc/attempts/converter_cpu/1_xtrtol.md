# Converter CPU, attempt 1: trtol restored, weight deck from mdac1's held state

Change: `set xtrtol=7` in the record deck, which keeps ngspice's default trtol where the
XSPICE bridges and d_cosim would lower it to 1, and a weight deck that starts from mdac1's
held operating point instead of ten settling conversions from zero volts. The record still
started from zero volts and counted from its eighth conversion.

Figure: 3021 s of CPU at tt (state 8, weights 578, record 2435 s) and 2851 s at ff_cold,
against 1500 s, in the clean-clone CI run of acd8458 on the schematic. The first landing's
bench took about 75 minutes a corner.
