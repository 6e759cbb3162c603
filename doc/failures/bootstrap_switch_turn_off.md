# Bootstrap switch: cascode overstressed at turn-off

With Mtop released first and the gate then discharged through the cascode, the stack pulled
the cascode source to ground while the gate was still at in + VDDA. The cascode saw 1.37 V
from drain to source at tt (switch_stress, schematic), and Minput and Mlink saw 1.33 V once
the bottom plate fell without the gate.

We now turn the switch off in a different order. Mbottom2, driven by nclk, pulls the bottom
plate down first while Mtop is still on, so the gate and the boost node fall together to
about VDDA. Mlink is made stronger than Mrelease, so Mtop stays on until the gate itself
drops. The stack conducts only once clkbd, the latest clock node, has risen, and by then the
gate is near VDDA. A gate-drain coupling from the stack into clkbd also lifted that node by
80 mV, which was removed by putting the nclk device on top of the stack, next to the
cascode.
