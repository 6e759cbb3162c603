# Converter decks started from a set state

Both converter decks started with `uic` from zero volts. The weight deck spent ten
conversions and the record seven on settling, about a third of each run. In a 410 ns run of
the record at tt, the stage-1 output common mode was 480 mV above VCM in the third conversion
and within 2 mV only in the eighth, because the CMFB capacitors start empty.

## First attempt: `uic` with the amplifiers' nodes set

We kept `uic` and set the amplifiers' nodes with `.ic`, taking their voltages from a short
operating-point deck of the bias generator and each stage's amplifier. The first time point
lost them: with `uic`, every node without an `.ic` starts at 0 V, and that includes the
internal node behind the 55 mohm plate resistor of every kit MIM capacitor (the 94 pF supply
decoupling among them) and the internal nodes of the PSP devices. The supply and the summing
nodes were pulled to ground through the plate resistors, and the stage-1 outputs sat at
0.12 V after the first conversion.

Without `uic` the same `.ic` values are held while ngspice finds the operating point, and
every other node takes its own value. For the weight deck (mdac1, the clock generator and the
bias generator) this converges at once, and its weights of codes 1 to 4 matched codes -1 to
-4 within 0.04 LSB (tt). The whole converter, held the same way, then needed five minutes of
gmin stepping, with the stage-3 and stage-5 output common modes still 80 to 100 mV off.

## Second attempt: every stage held, `uic` kept

The operating-point deck now holds each stage's amplifier, one deck a stage: with all five
amplifiers on one bias generator it failed in gmin and source stepping, while each stage
alone converged in about 7 s. We gave the record `uic` with these values and with the plate
nodes of the summing-node capacitors and the decoupling set to their plates. The stage-1
output common mode was then -446 mV at the end of the first amplification phase and still
+70 mV in the seventh (tt, run to 410 ns). At t = 0 stage 1 amplifies, but its flip switches'
bootstrap capacitors start empty, so the loop is open in the first phase, the DAC plates jump
from 0 V, and the output swing pushes the CMFB control node past its junctions.

## Fix

The record holds the same per-stage state during its own operating point, without `uic`.
With every amplifier held, the whole converter converged in 108 s of dynamic gmin stepping at
tt, and the stage-1 output common mode was -21, -9.8 and -6.2 mV from VCM at the end of the
first three amplification phases (the old OTA, whose CMFB left -4.3 mV). The record now counts
from the third conversion instead of the eighth. Trial decks of these runs are not kept; the
figures come from runs of the bench's own decks, cut at 310 and 410 ns, on this machine.
