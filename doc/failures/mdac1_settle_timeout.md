# Settling bench timed out at ss_cold

In the clean-clone CI run of acd8458, mdac1_settle at ss_cold had not finished after the
30 minutes that signoff gives a run by default, and naiadc ended SIGNOFF FAIL on that item
alone. The bench simulates 600 ns of stage 1 with its sub-ADC and stage 2 on transistors at
reltol 1e-4, and the machine was shared with helper simulations, so the run was slower than
on its own. The bench now has `minutes = 60` in signoff/naiadc.toml. Run alone at ss_cold
it took 1122 s of CPU and met the row with 0.062 % of full scale (`signoff sim` run of
bd3e0b1).
