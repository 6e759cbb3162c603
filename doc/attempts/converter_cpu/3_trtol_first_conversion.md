# Converter CPU, attempt 3: trtol 14 and one conversion fewer from the held state

Change, on the schematic with mdac1's wire estimate (circuits of b0645ed): the record from
the held state at trtol 14 instead of 7, and counted from its second conversion instead of
its third, which shortens the run by one period. The zero-volt fallback kept trtol 7.

Figure: the held record stopped with "timestep too small, cause unrecorded" at tt 412.8 ns
into the run (755 s of CPU spent) and at ss_hot at 439.0 ns (799 s), on the schematic. Both
stops fall 2.8 to 4 ns after a clock edge, where the back end's latches regenerate, like the
stops seen before on the extracted mdac1 at trtol 14. So the record keeps trtol 7 and its
third conversion as the first counted one.

The bench as it stands took 1727 s of CPU at tt in a `signoff sim` run of b0645ed (state 8,
weights 250, record 1469 s), on a machine that ran four to six other simulations, against
the budget of 1500 s. The same bench took 2351 s in the clean-clone CI run of 16d0ca4, where
every corner and bench ran at once on eight cores.
