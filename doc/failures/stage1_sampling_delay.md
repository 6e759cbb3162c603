# Stage-1 sampling delay

The first converter run at tt (`tran 0.5n`) missed the code-error limit with 4.05 LSB, with a fitted gain
of 1.00012. The errors followed the slope of the input sine: about -3.3 LSB at the rising
zero crossing and +3.3 LSB at the falling one. Evaluating the ideal input 1.0 ns before each
fall of ph1e brought the largest error down to 0.76 LSB, so the converter samples the input
about 1 ns earlier than the edge the bench takes as the sampling instant.

The cause is the summing-node reset switch of mdac1. It is 2 um wide, about 1 kohm at
VREFN, and holds 1.3 pF of summing node (the capacitor array and the OTA's input pair). While
the bottom plates follow the input, the current C dv/dt lifts the top plates by R C dv/dt
above VREFN, so the charge left when ph1e falls is that of the input about R C = 1 ns
earlier. The comparator networks release their top plates through much smaller time
constants, so the same delay is also a skew between the MDAC and the sub-ADC, which the
redundancy budget allows only 125 ps of.

The fix is a reset switch of 48 um (8 fingers), about 40 ohm, which brings R C near 50 ps.
Its charge injection is common mode. The later stages sample a residue that has settled by
the end of their sampling phase, so their reset switches need no change. With the wider
switch the code error of the same record fell from 5.46 to 0.92 LSB at ss_hot and from 2.53
to 1.26 LSB at ff_cold (signoff sim runs of the converter bench, schematic, before the bench
started its weight measurement from mdac1's held operating point).
