# Model bench stopped on the planted bias fault at ss_cold

In the clean-clone CI run of c2eba29 the planted stage-1 bias fault (tests/faults/stage1_bias.patch)
was not counted as caught. model_sndr missed at tt (51.87 dB), ss_hot (50.76 dB) and ff_cold
(52.95 dB), but at ss_cold the model bench exited with an error, so the row went from pass to
error there instead of from pass to fail.

Cause: the stage-1 step of the characterisation refused any step that moved the output by
less than 1 % of Vref, taking it for step sources that missed the DAC. With the starved bias
the amplifier moved its output by only 2.4 mV in 20 ns at ss_cold, a true figure of the
faulty circuit.

Fix: the guard now checks the summing nodes instead, which the step kicks through half of C3
whatever the amplifier does (97 mV at ss_cold on the intact circuit, 123 mV with the fault).
A starved amplifier is measured as it is and the model follows its slew rate. On a copy with
the fault, the model bench at ss_cold then gave 51.02 dB (`signoff sim` of 8c7f941), and the
intact circuit gave the same figures as in CI c2eba29.
