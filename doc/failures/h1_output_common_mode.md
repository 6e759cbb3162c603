# Output common-mode error of the switched-capacitor CMFB

The refresh capacitors are charged to VCM - vbn, so the loop settles where the CMFB half of the NMOS sinks is at vbn plus the output common-mode error. In the first cut the output common mode sat 57 mV below VCM at tt.

## Cause

The PMOS current sources on top of the cascodes work with about 0.17 V across them, while their mirror reference (the ibias diode) has 0.5 V. The shorter drain voltage gave about 15 % less current than the ratio says, and the CMFB half of the sinks could only make up for it by moving its gate well away from vbn.

## Fix

The width ratio of the fixed part of the sinks was trimmed against the PMOS sources at tt. The error is now -4 mV at tt, +17 mV at ss_hot, -26 mV at ss_cold and -21 mV at ff_cold (stage-1 loop bench, schematic). The cold corners still sit just outside a 20 mV window, which a replica of the PMOS source at its real drain voltage would remove.
