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

With the OTA's substrate tie row in the layout, the extracted mdac1's operating point failed
at ss_cold under the SPARSE solver: dynamic and true gmin stepping, source stepping and the
transient operating point, for each AC sweep, until signoff's 30-minute time-out. The tie
row adds no device and no DC path, and once the bench ran (under KLU, below) the extracted
margins at ss_cold were those of the layout before it (90.7 deg and -2.89 mV in the
clean-clone CI runs of 16d0ca4 and 83194fb), so it was the solver's path that broke. Guesses
on the OTA's bias, cascode and booster nodes did not help unless the tail node of the input
pair had one too, and that node is xdut.xota.tail in the schematic but xdut.xota_tail in the
extracted netlist, while a .nodeset on a node that does not exist stops ngspice. The bench
now sets `option klu` in its control block: under KLU the operating point converges at every
corner, at ss_cold without the guesses too (an operating point run by hand on the extracted
netlist), and at tt the phase margins agree with SPARSE's to 0.001 deg (the whole deck run
by hand both ways). On the deck's .option line KLU also reached the model's stage-1 deck,
which takes the bench's circuit with a control block of its own, and stopped its .noise
analysis ('Noise simulation is not (yet) supported with option KLU'), so every model and
converter row gave no value. At tt the bench's analysis time on the extracted mdac1 was 279
s under SPARSE (a `signoff run signoff/mdac1.toml` on the working tree that became 3625f66)
and 104 s under KLU (clean-clone CI run of 83194fb).
