# Output common-mode error of the switched-capacitor CMFB

The refresh capacitors are charged to VCM minus the CMFB reference, so the loop settles where the CMFB half of the NMOS sinks (MF) sits at that reference plus the output common-mode error. In the first cut the reference was vbn, the gate of the fixed sinks (MS), and the output common mode sat 57 mV below VCM at tt.

## Cause

The PMOS current sources on top of the cascodes work with about 0.15 V across them, while their mirror reference (the ibias diode) has 0.5 V, so they give about 11 % less current than their ratio says. The fixed sinks come from a 6 um reference device but are drawn in 7.65 um fingers, and in weak inversion the kit's NMOS carries 7 to 13 % more current per um in the wider finger (0.34 V gate, 0.15 V drain, 13 % at ss_cold), so the ratio moves with corner. MF could only make up the difference by moving its gate away from vbn.

Trimming the width ratio of the fixed sinks at tt brought the error to -4.3 mV at tt, +16.5 mV at ss_hot, -27.7 mV at ss_cold and -20.1 mV at ff_cold (mdac1_loop, schematic). The cold corners stayed outside the bench's 20 mV window, so the bench withheld the stage-1 margin there.

## Fix

The CMFB reference is now made by a replica of one half of the amplifier in the OTA's bias section, brought out as the port vcmfb_ref. The replica is half of one side at scale 1, drawn in the same finger widths as the core (see cmfb_reference_replica.md for why that matters). Its diode-connected MF finger settles exactly where the core's MF must sit to balance the folding node, so the reference follows the corner.

| Corner | Error before (mV) | Error with the replica (mV) |
|---|---|---|
| tt | -4.3 | +0.5 |
| ss_hot | +16.5 | +1.4 |
| ss_cold | -27.7 | -2.9 |
| ff_cold | -20.1 | +0.2 |

The figures come from `signoff sim signoff/naiadc.toml mdac1_loop -j 2` on the schematic of branch wip/amp with the replica in place. The loops of stage 2 and of the 1.5-bit stages (mdac2_loop, mdac3_loop) sit within 1.1 mV of VCM at every corner.
