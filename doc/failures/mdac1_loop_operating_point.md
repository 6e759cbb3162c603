# Operating point of the mdac1 loop bench

Once the loop bench held mdac1 itself, with the real bias generator and stage 2 as its load,
its operating point failed at ss_cold: gmin stepping, source stepping and the transient
operating point ran for 16 minutes of CPU and ended in NaN. The cause is the calibration
switches beside C1 (xcalp and xcaln, bootstrap_switch cells). With their clock (ph1) and
their enable (cal_en) both low, the node between the two stacked NMOS devices of each driver
has no DC path. A 1 Tohm shunt on every node (`rshunt=1e12`, as the settling and converter
decks already have) fixed it.

A plain Newton start from the initial guess never converges on this deck either, because of
the booster loops; with the booster outputs fixed it converged in 78 iterations. The bench
uses `noopiter` and goes straight to gmin stepping. Each of its eight AC sweeps repeats the
operating point, so the bench takes 70 to 115 s of CPU a corner instead of about 6 s for the
replica it replaced, and small changes to the deck moved the iteration count between 200 and
3000. The extracted netlist may need the same care.
