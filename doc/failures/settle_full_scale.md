# Full scale of the settling bench

The settling bench (benches/mdac1_settle.sp) takes both its full scale and the ph2 threshold from `v(vdda)[0]`, the first stored point of the transient. The transient starts with `uic`, so VDDA is still charging through its 0.5 ohm source there. In the run of 2195595 at tt on the extracted mdac1 the first point was 0.791 V instead of 1.2 V. The bench printed error_pct_fs = 0.0474, which is the residue error of 0.375 mV divided by 0.791 V. Divided by the real full scale of 1.2 V (2 Vref) it is 0.031 %.

The error was on the safe side, since the figure read 1.5 times high and the ph2 threshold was crossed about 8 ps early. The bench now takes full scale and threshold from the ideal source behind the 0.5 ohm feed, `v(vdda_s)[0]`, which is VDDA from the first point.

scripts/plot_settling.py takes the full scale from its `--vdd` option and refuses a record whose VDDA at the rise of ph2 is more than 5 % from it. Its plot therefore shows the 1.2 mV band and 0.031 %.

benches/comparator_offset.sp also reads `v(vdda)[0]` under `uic`, but there an ideal source sits on the node itself, so its first point is VDDA.
