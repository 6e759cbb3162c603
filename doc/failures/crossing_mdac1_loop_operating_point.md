# Crossings: mdac1_loop finds no operating point at ss_cold_bcs

With the replica CMFB reference (circuits of b77d8dd, mdac1 as its schematic), mdac1_loop at
the crossing ss_cold_bcs (ss, 1.14 V, -20 C, bcs passives) finds no operating point. Dynamic
gmin stepping, true gmin stepping, source stepping and the transient operating point all
fail, for each of its eight AC sweeps, so the bench prints no margin. The run was stopped by
hand after 896 s of CPU (scripts/crossings.tcl, build/crossings/mdac1_loop/ss_cold_bcs). On
the circuits of c221c83 the same crossing converged in about 2 minutes, with the output
common mode 21.4 mV below VCM.

At the locked ss_cold corner (wcs passives) the same bench converges on the same circuits,
with 92.7 degrees and the output common mode 2.9 mV below VCM (`signoff sim ... mdac1_loop
--corner ss_cold`). The offset bench without mismatch at ss_cold_bcs also fails gmin and
source stepping, but its transient operating point succeeds, and it then runs through with
the output common mode 0.4 mV from VCM (by hand, signoff's header for that crossing). So the
circuit does have a sound operating point at ss_cold_bcs, and it is the DC convergence that
breaks with bcs passives at -20 C. The loop bench would need a better start there (node sets
on the replica branch, or holds released after a short transient as in mdac1_offset).
Nothing was changed, and the case stands in signoff/pending.
