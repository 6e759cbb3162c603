# Stage-1 settling on the extracted mdac1

Design: mdac1 as drawn by layout/mdac1.tcl, capacitance extracted, with the CMFB reference
replica and the 48 um summing-node reset switch; stage-1 bias 20 uA.

Figure: error_pct_fs 0.2135 % at ss_cold (early -283.40 mV, final -285.01 mV) and 0.0432 % at
tt, against 0.1 % (`signoff sim signoff/naiadc.toml mdac1_settle` runs of b77d8dd, 2914 and
2592 s of CPU). On the schematic the same bench gave 0.062 % at ss_cold before the replica
(bd3e0b1) and 0.0071 % at tt after it. The drawn block puts 85 fF of wiring on each summing
node and 86 fF on each output, against the 15 and 40 fF that the wire-load estimate held, so
the feedback factor falls and the load rises.
