# Converter decks started from a set state

Both converter decks started with `uic` from zero volts. The weight deck spent ten
conversions and the record seven on settling, about a third of each run. In a 410 ns run of
the record at tt, the stage-1 output common mode was 480 mV above VCM in the third conversion
and within 2 mV only in the eighth, because the CMFB capacitors start empty.

## What did not work

We first kept `uic` and set the amplifiers' nodes with `.ic`, taking their voltages from a
short operating-point deck of the bias generator and each stage's amplifier. The first time
point lost them: with `uic`, every node without an `.ic` starts at 0 V, and that includes the
internal node behind the 55 mohm plate resistor of every kit MIM capacitor (the 94 pF supply
decoupling among them) and the internal nodes of the PSP devices. The supply and the summing
nodes were pulled to ground through the plate resistors, and the stage-1 outputs sat at
0.12 V after the first conversion. The first three half steps of the weight measurement came
out 10 to 16 mV wrong, which made W(2) 258.7 LSB.

Without `uic` the same `.ic` values are held while ngspice finds the operating point, and
every other node, internal ones included, takes its own value. For the weight deck (mdac1,
the clock generator and the bias generator) this converges at once: the output common mode
stays within 4 mV of its starting value, the first half step reads -299.9 mV, and the
weights of codes 1 to 4 came out at 127.98, 255.75, 383.31 and 510.51 LSB, matching codes -1
to -4 within 0.04 LSB (tt).

The whole converter does not converge this way. Its operating point needed five minutes of
CPU in gmin stepping even with the amplifiers, the clock generator and all 27 comparator
latches held, and the stage-3 and stage-5 output common modes were still 80 to 100 mV off in
the second and third conversions (tt, deck from the bench with ideal weights).

## Fix

The weight deck starts from the held operating point and measures from its third
conversion. The record keeps its start from zero volts and counts from the eighth conversion.
