# Converter CPU, attempt 2: record from the held state, trtol 14, shorter run

Change: the record deck holds every stage's amplifier, the clock generator and the bias
generator at their states while it finds its own operating point (converter start state
note), so it counts from the third conversion instead of the eighth; trtol is 14 instead of
7; the run ends 13 ns after the last code is read instead of a period and a half later.
The weight deck keeps trtol 7, because at 14 its half steps moved by up to 0.35 mV (0.3 LSB
in W(4)), and it now takes steps of at most 0.5 ns, which it needs at ss_cold.

Trial figures at tt on the schematic, on a machine loaded with about eight other runs:
410 ns of the record took 921 s at trtol 7 from zero volts and 597 s at trtol 14 from the
held state (17,243 and 13,415 Newton iterations); 310 ns from the held state, including
108 s of operating point, took 499 s. Saving fewer nodes (the code bits read from the logic
as events) changed nothing (929 s), and a limit of 30 Newton iterations a step changed
nothing either. trtol 25 stopped at 188 ns with "timestep too small".

trtol 14 was dropped again when the record on the extracted mdac1 stopped at tt with it
(converter settings note), and a record that stops from the held state now runs again from
zero volts. No whole run of the bench in this form had finished when this was written.
