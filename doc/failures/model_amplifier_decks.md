# Model characterisation: the amplifier decks

The model bench first ran the three loop benches as they are and a separate step deck on each.
At tt the stage-1 pair took 133 s of CPU (55 s and 78 s), because every AC sweep and the
transient repeat the operating point. One deck a stage with one AC point, one .noise and one
transient brought stage 1 to about 50 s.

In the mdac1 deck, .noise after an AC sweep aborted with "Too many iterations without
convergence", and run first it converged. In the back-end loop decks it runs last, because
ngspice numbers plots over all analyses (the integrated noise came out as noise9) and the deck
refers to its AC sweeps as ac1 to ac8.

At ss_hot the stage-1 step transient stopped at its first time point with "timestep too
small" on vdda with reltol 1e-3 or 1e-4, with a 1 ps first step, with a 100 pF supply capacitor
or without noopiter. The loop deck holds its floating nets through 1e12 H inductors from
B-source servos, and at 1e6 H the transient ran at ss_hot (2.86 ns, 0.174 V/ns) but stopped
the same way at ss_cold. The deck now alters the servos to 1e3 H for the transient alone, which
ran at ss_cold (2.66 ns, 0.148 V/ns) and leaves the AC and .noise sweeps as the loop bench has
them. Over 20 ns such a servo moves its net by well under 1 nV. With the planted stage-1 bias
fault, the transient at 1e3 H stopped the same way at tt while 1e6 H had run, so a stopped
transient is tried once more at 1e6 H and the bench prints which one ran (s1_step_servo_h).
Neither value runs everywhere, and the cause of the stop is not found. An AC sweep of the step path for the
closed-loop bandwidth showed nothing at the output, because the DAC pins are logic inputs to
the switch drivers, so the time constant still comes from the transient.

The same step transient on the back-end loop decks (C2 from VREFN to VREFP) stopped at its
first time point with "timestep too small" on vrefp, with gear or trapezoidal integration,
reltol 1e-3 or 1e-4 and any maximum step tried. Those stages take their time constant from the
loop crossover, 1 / (2 pi f), and have no slew limit in the model. This is open.
