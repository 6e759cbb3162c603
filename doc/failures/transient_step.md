# Transient step and run time

A 260 ns run of mdac1 with its clock generator and bias took 370 s, and the whole converter
would have taken hours per corner. The decks called `tran 20p ...`, and ngspice caps the
internal step at the print step when no maximum is given, so every run took 50 points per
nanosecond whatever the circuit was doing.

With `tran 0.5n` the same run took 97 s and the stage-1 residue moved by 0.03 mV (0.19997 V
against 0.20000 V), well inside a quarter LSB. The settling bench keeps 0.2 ns because it
resolves a 0.1 % error, and every deck uses reltol = 1e-3 with gear integration.

At ss_cold the weight measurement and the settling bench then stopped with "timestep too
small" on the supply node. The settling bench went back to reltol = 1e-4, which cured it. The
converter decks keep reltol = 1e-3 for run time and set vntol = 10 uV and abstol = 0.1 nA,
with which the ss_cold weight measurement runs through (its offset reading moved by less
than 0.1 mV).

The whole converter still took more than an hour of CPU for its 1.46 us record at tt, and the
four corners run side by side in CI. Its two decks now use `tran 1n`, so the step can grow to
1 ns while every stage waits for the next clock edge, and the bench may take 115 minutes.
