# Corner crossings

The locked corners move transistors, supply, temperature and passives together. Before the
corners count as closed, each block's shortest bench is also run once at the crossings that
the specification's ranges allow, where the passives or the supply go the other way from the
transistors:

| Crossing | Transistors | VDDA | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.14 V | -20 C | bcs |
| ff_hot_low_wcs | ff | 1.14 V | 85 C | wcs |
| ff_hot_low_bcs | ff | 1.14 V | 85 C | bcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |

These runs are not part of CI. `make crossings` runs scripts/crossings.tcl, which writes
each deck with the same header that signoff writes for a corner (the kit's sections for the
transistors, the passives and the diodes, `.temp`, and vdd and vddd as parameters), puts the
leaf cells of signoff/naiadc.toml in front of it, and runs ngspice in its own folder,
build/crossings/BENCH/CROSSING, two at a time. It then reads every row of the configuration
and its locked limits that names the bench, and judges the printed figure against the same
limit. A row that binds at named corners only, or that needs mismatch samples, is printed
but not judged. `tclsh scripts/crossings.tcl BENCH ... CROSSING ...` runs some benches or
crossings alone, and `tclsh scripts/crossings.tcl table` only rebuilds
build/crossings/table.md from the runs that are there.

## Results

The runs below were made on the circuits of b77d8dd (its xschem, spice and benches folders,
with the replica CMFB reference) in a worktree at c221c83. The script extracts nothing, so
mdac1 is always simulated as its schematic (spice/mdac1.spice), without its layout's
parasitics. Each run is in build/crossings/BENCH/CROSSING, and the table is the script's
own (sources md5 a899b018).

| Block | Bench | Figure | Limit | ss_cold_bcs (ss, 1.14 V, -20 C, bcs) | ff_hot_low_wcs (ff, 1.14 V, 85 C, wcs) | ff_hot_low_bcs (ff, 1.14 V, 85 C, bcs) | tt_wcs (tt, 1.2 V, 27 C, wcs) | tt_bcs (tt, 1.2 V, 27 C, bcs) |
|---|---|---|---|---|---|---|---|---|
| bootstrap switch | switch_ron | ron_max_ohm | max 100 ohm | 62.8 pass | 66.48 pass | 67.83 pass | 56.62 pass | 57.95 pass |
| bootstrap switch | switch_ron | ron_small_vcm_ohm | max 1000 ohm | 297.5 pass | 297.5 pass | 305.8 pass | 257.9 pass | 265.9 pass |
| bootstrap switch | switch_stress | stress_margin_mv | min 0 mV | 48.63 pass | 20.59 pass | 22.62 pass | 43.66 pass | 45.7 pass |
| bootstrap switch | switch_stress | forward_bias_mv | max 200 mV | 137.9 pass | 100.6 pass | 102.8 pass | 109.3 pass | 114.6 pass |
| clock generator | clock_gen_timing | gap_ns | min 1.5 ns | 1.655 (not judged) | 1.346 (not judged) | 1.345 (not judged) | 1.355 (not judged) | 1.355 (not judged) |
| clock generator | clock_gen_timing | amp_window_ns | min 22 ns | 22.87 pass | 23.23 pass | 23.31 pass | 23.19 pass | 23.27 pass |
| bias generator | bias_startup | iref_ua | min 10 uA | 17.7 pass | 22.2 pass | 28.31 pass | 18.14 pass | 23.11 pass |
| bias generator | bias_startup | start_ns | max 2000 ns | 2 pass | 58 pass | 57 pass | 9 pass | 20 pass |
| comparator | comparator_offset | offset_mv | max 15 mV | -4.145 (not judged) | -2.644 (not judged) | -2.647 (not judged) | -3.65 (not judged) | -3.652 (not judged) |
| mdac1 | mdac1_loop | phase_margin_deg | min 60 deg | stopped | 89.17 pass | 87.8 pass | 89.94 pass | 88.81 pass |
| mdac1 | mdac1_loop | inner_pm_deg | min 60 deg | stopped | 65.15 pass | 63.42 pass | 67.02 pass | 65.56 pass |
| stage-2 MDAC | mdac2_loop | phase_margin_deg | min 60 deg | 83.41 pass | 82.54 pass | 81.34 pass | 83.2 pass | 82.07 pass |
| stage-2 MDAC | mdac2_loop | inner_pm_deg | min 60 deg | 66.37 pass | 70.02 pass | 74.48 pass | 67.39 pass | 69.69 pass |
| 1.5-bit stage MDAC | mdac3_loop | phase_margin_deg | min 60 deg | 79.3 pass | 79.31 pass | 76.74 pass | 80.23 pass | 77.96 pass |
| 1.5-bit stage MDAC | mdac3_loop | inner_pm_deg | min 60 deg | 67.2 pass | 71.05 pass | 73.29 pass | 69.02 pass | 69.75 pass |

Stopped runs:

- mdac1_loop at ss_cold_bcs: Error: Transient op failed, timestep too small

CPU of each run in seconds (user and system time of the ngspice process):

| Bench | ss_cold_bcs | ff_hot_low_wcs | ff_hot_low_bcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|
| switch_ron | 41 | 36 | 35 | 36 | 35 |
| switch_stress | 54 | 67 | 60 | 70 | 61 |
| clock_gen_timing | 53 | 55 | 56 | 58 | 56 |
| bias_startup | 3 | 3 | 3 | 3 | 3 |
| comparator_offset | 51 | 41 | 46 | 39 | 40 |
| mdac1_loop | 896 | 33 | 75 | 70 | 65 |
| mdac2_loop | 13 | 4 | 4 | 5 | 4 |
| mdac3_loop | 9 | 4 | 4 | 8 | 7 |

## Findings

Every judged figure passed at every crossing, except that mdac1_loop gave none at
ss_cold_bcs. There the operating point fails: dynamic and true gmin stepping, source
stepping and ngspice's transient operating point all give up, for each of the bench's eight
AC sweeps in turn, so the bench prints no margin. The run was stopped by hand after 896 s of
CPU. The same crossing converged on the circuits of c221c83, before the replica reference,
with the output common mode 21.4 mV below VCM, and the locked ss_cold corner converges on the
new circuits (92.7 degrees). The offset bench at ss_cold_bcs, without mismatch, also fails
gmin and source stepping, but its transient operating point succeeds and its output common
mode is then 0.4 mV from VCM. So the circuit works there, and it is the loop bench's DC
start that breaks. It would need node sets on the replica branch, or holds released after a short
transient as in mdac1_offset (crossing mdac1_loop operating point note). At the other four
crossings the output common mode is now within 2.6 mV of VCM.

Note that the phase gap of the clock generator is 1.35 ns at ff_hot_low and at tt, below the
1.5 ns that the plan sets at ss_hot, where the row binds. At the crossings it is printed only.

The comparator row is a sigma over 30 mismatch samples, so one run cannot judge it. Its
crossing runs use each crossing's models without mismatch and show the systematic offset and
the decision time at 1 mV overdrive: -4.1 mV and 0.83 ns at ss_cold_bcs, -2.6 mV and 0.64 ns
at ff_hot_low, -3.7 mV and 0.65 ns at tt.

The first pass of these runs, on the circuits of c221c83, gave the same figures for the
switches, the clock generator, the bias generator and the comparator. The stage-1 loop then
ran at every crossing, but withheld its margin at ss_cold_bcs and ff_hot_low_bcs, where the
output common mode was -21.4 and +20.1 mV from VCM. The loops of stages 2 and 3 passed there
as well, with margins 0.5 to 5 degrees lower than now.
