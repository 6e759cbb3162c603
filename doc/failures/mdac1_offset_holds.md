# Offset bench: the loop bench's inductor holds stop a transient

The first mdac1_offset deck took the loop bench's operating point as it stands: each node
without a DC path (summing nodes, CMFB control, flip and stage-2 sampling gates, stage 2's
residue and decisions) was tied to a behavioural source through a 1 Tohm inductor. The
operating point converged, but the transient stopped at its first step with 'timestep too
small, initial timepoint: trouble with node vdda' (signoff sim, tt, no mismatch, worktree at
c221c83 with the new bench). The likely cause is each inductor's branch equation, which
carries L/h, some 1e25 ohm at the first steps, beside matrix entries near 1 elsewhere.

Each hold is now a behavioural current source of 1 S times a release signal, which is 1 at
the operating point and ramps to 0 between 0.1 and 0.2 ns. The held nodes keep their charge
from there on, as the inductors would have. The run then went through, with the offset at
1e-9 mV without mismatch.
