# Model fault: the bootstrap capacitor did not move SNDR

The first planted fault for the model was the bootstrap capacitor at a tenth of its size (its
MIM density written as 15 fF/um^2). On a patched copy at tt (`signoff sim` of the model bench)
the fitted sampling time constant rose from 79 ps to 107 ps and its change with the input stayed
small (0.17 per V^2), so the held value stayed linear and model_sndr read 59.1 dB, a pass. Most
of the 79 ps is the 50 ohm source on 1.25 pF, and the capacitor is large enough that a tenth
still drives the gates well. The fault moved to the stage-1 output of the bias generator, whose
current sets the stage-1 settling and slew rate that the model takes.

With the bias output at 0.8 um instead of 8 um, the patched copy's tt run gave 51.86 dB
against the 56 dB row (doc/model.md).
