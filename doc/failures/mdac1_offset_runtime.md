# Offset bench: a sample costs more than the budget allows at ss_cold

The plan gives the 30 offset samples 15 minutes of CPU, 30 s a sample. The first deck
(reltol 1e-4, stage 2 strobed once, 0.5 ns maximum step) took 43 to 83 s for one sample at
tt, depending on the load of the machine. The trials below were made by hand on one seed
with the signoff header, while the machine carried some eight other simulations.

| Change | Effect |
|---|---|
| reltol 1e-4 to 1e-3 | half the transient iterations, offset within 2 uV, but one ss_cold sample in 30 stopped (timestep note) |
| ph1 cut from 23.3 to 10 ns (not kept) | 2 % fewer iterations, since the time points gather at the clock edges |
| stage 2 left unstrobed, 1 ns maximum step | 11 % (ss_cold) to 19 % (tt) fewer transient iterations |
| gminfactor 1000 | operating point at ss_cold from 1270 to 1054 iterations |
| gminsteps 0, or gmin 1e-10 | the operating point or the transient fails |
| .nodeset on the output, bias and booster nodes | no change |
| stage 2 replaced by 1 pF per side (not kept) | a third of the CPU per iteration |

Without stage 2 the operating point still takes about 800 Newton iterations at ss_cold, and
stage 2 triples the cost of each iteration. The bench keeps the real stage 2 as its load,
with reltol 3e-4, gminfactor 1000 and the unstrobed stage 2. On the circuits of b77d8dd its
30 samples then take 831 s of CPU at tt, 1080 s at ss_cold, 922 s at ss_hot and 878 s at
ff_cold on the loaded machine (`signoff sim`, one run at a time per corner), so the two slow
corners are over the budget and stand in signoff/pending. CI runs the row at tt only.
