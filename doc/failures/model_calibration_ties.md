# Model calibration: readings on back-end thresholds

With the ideal parameters (no noise, offset or mismatch) the calibration found steps of 127 LSB
under Verilator and 127.5 LSB under Icarus, where every step is 128. Each half step puts the
stage-1 residue at exactly plus or minus Vref/2, and the offset reading at exactly 0, so the
back end's comparators see inputs exactly on their thresholds and floating-point round-off
decides them. Comparators now decide high at equality, which matches the floor that the
architecture assumes. With 100 uV of input noise the two simulators gave the same codes, and
Verilator (with 60 uV more in the back end) 128 LSB steps. The
ideal parameter set is still not fit for calibration runs, and doc/model.md says so.
