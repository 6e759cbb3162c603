# Forward-biased switch wells

The bootstrapped switches had their isolated p-well tied to their own source, the input,
and the slave switches of the MDAC capacitors and the comparator networks did the same.
While a slave is off, its drain sits at a DAC or threshold level, anywhere from 0 V to VDDA,
so with the input at 0.94 V a drain at VSS forward-biases the well junction. On a 12 um device
that drew 2.3 mA (tt, DC), taken from the input and from the reference switches.

The bootstrap driver now switches the well: it follows the input while the switch is on and
is held at VSS while it is off. The driver brings the well out on its `well` port, and every
slave, including those inside comparator_input and comparator_input_flash, takes its bulk
from there.
