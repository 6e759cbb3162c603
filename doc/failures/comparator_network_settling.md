# Comparator network: strobe came before the bottom plates settled

With the strobe 0.28 ns after the fall of ph1d (tt), the k = 1 network with the shared
bootstrap driver showed a systematic offset of +26.6 mV (comparator_offset, tt, no
mismatch). The waveforms showed why. The bootstrap gate line (gatep) stays above 1.2 V
for about 0.6 ns after ph1d falls, so the input slave switches are still on when the
network's own reference switches close. The bottom plates are then pulled between the
input and the reference, and they reach their reference levels only about 1.5 ns after
ph1d falls. The comparator decided on a network that had not settled.

The strobe delay in clock_gen was raised to about 0.95 ns at tt (four long-channel
inverters on the ph1d tap). The systematic offset at tt then fell to -4.1 mV. Note that
the decision now ends about 1.6 ns after ph1d falls, which is later than the rise of ph2
at tt. The proper fix is a faster release of the bootstrap gate line (or a reference
switch that waits for it), after which the strobe can move back towards 0.3 ns.
