# Offset bench: one ss_cold sample stops at reltol 1e-3

To fit 30 samples in the plan's 15 minutes, the first full run of mdac1_offset used reltol
1e-3. Against 1e-4 it moved one sample's offset by 1.5 uV at tt and took half the Newton
iterations. All 30 samples ran at tt (sigma 2.18 mV, 658 s of CPU), but at ss_cold sample
19 stopped 1.3 ns after ph2 rose with 'timestep too small, trouble with node vdda', which
voids the row (`signoff sim ... mdac1_offset --corner ss_cold`, worktree at c221c83 with the
new bench).

The same sample runs through at 3e-4 and at 1e-4, with offsets of 1.223 and 1.224 mV, and
3e-4 needs about 80 % of the iterations of 1e-4 (2797 against 3362). The bench now uses 3e-4.
