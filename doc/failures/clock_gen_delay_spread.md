# Clock generator: gate-chain delays spread too far over the corners

The lag of ph1 behind ph1e was first made with a chain of four inverters. It gave
0.31 ns at ff_cold and 0.57 ns at ss_hot, a ratio of 1.9 against the 0.3 to 0.5 ns
window (ratio 1.67), so no sizing of the chain could fit every corner.

Both lags (ph1 and ph1d behind ph1e) now use an rppd resistor into a cmim capacitor
between two inverters. The passives move by about 10 % each over the corners and the
inverters add less, so the spread fell to 0.30 ns (ff_cold) to 0.53 ns (ss_cold). That
is still 30 ps outside the window at ss_cold. The remaining spread comes from the
passive corners themselves (rppd and cmim both +10 % at wcs).
