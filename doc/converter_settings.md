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

## Old and new settings on the same record

Both runs are `signoff sim signoff/naiadc.toml converter --corner tt` of b0645ed on the
schematic, with mdac1's wire estimate. The new settings are the bench as it stands (held
start, counted from the third conversion, trtol 7). The old run sets
CONVERTER_SETTINGS=first_landing, which runs the record as the first landing did: from zero
volts with uic, counted from the eighth conversion, and with the trtol of 1 that the XSPICE
devices impose. The weight deck is the same in both, and it gave the same nine weights to the
third decimal, so the two records differ only in their settings.

| tt, schematic, b0645ed | Old settings | New settings |
|---|---|---|
| Record CPU | 3531 s | 1469 s |
| Whole bench CPU (state, weights, record) | 3791 s | 1727 s |
| Stage-1 output common mode at the first counted conversion | +21.7 mV | +3.5 mV |
| Code error after best-fit gain and offset | 0.584 LSB | 0.596 LSB |
| Codes that differ, of 16 | | none |
| Largest change of the stage-1 residue at the end of ph2 | | 0.057 mV |
| Largest change of the stage-2 residue at the end of ph1 | | 0.194 mV |
| Largest change of the sampled input | | 0.013 LSB |

Both code lists are 308, 144, 37, 2, 44, 158, 325, 521, 715, 879, 986, 1021, 979, 865, 698
and 502. The residues were read at the same 16 instants of the sine in both runs, and a
stage-1 LSB is 4.7 mV at the stage-1 output, so the new settings move them by about 0.01 LSB.
The code error differs by 0.012 LSB because the sampled inputs differ by up to 0.013 LSB,
which comes from the sampling instant of each run. The machine ran four to six other
simulations during both runs.

A trial of trtol 14 with one conversion fewer, on the same circuits, ran through at ff_cold
(1.219 LSB, record 1498 s) but stopped at tt and ss_hot (doc/attempts/converter_cpu), so the
record keeps trtol 7.
