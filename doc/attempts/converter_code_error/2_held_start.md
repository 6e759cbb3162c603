# Converter at every corner, attempt 2: held start, trtol 14, extracted mdac1

Design: the record starts from every stage's held operating point and counts from its third
conversion, at trtol 14; mdac1 is its extracted layout; the CMFB takes its reference from the
OTA's folding-branch replica.

Figure (`signoff sim` runs of b77d8dd): the record stopped with "timestep too small, cause
unrecorded" at 1.22 ns at ss_hot, just after the logic's reset, at 117.5 ns at ss_cold and at
712.8 ns at tt. The replica's reference node, vcmfb_ref, had only the gates of its own finger
on it, and the refresh capacitors threw it about at every clock edge (CMFB reference
decoupling note).
