# Open-loop gain at the edges of the output swing

The OTA keeps 86 to 95 dB of open-loop gain at the operating point over the four corners, but at 0.3 V per side away from VCM it only reaches 79.9 dB at ss_hot. The other corners stay at 87 dB or more. These figures come from a development copy of the stage-1 loop bench, in which a DC servo holds the outputs at VCM +-0.3 V x VDDA/1.2.

## Cause

Both cascodes run out of drain-source voltage at the ends of the swing. At ss_hot the PMOS cascode sources sit 0.17 V below VDDA (set by the rppd reference and its 10 uA), so with the high output at 0.88 V the PMOS cascode has about 0.1 V left and its gain falls. The output common mode also sits 17 mV above VCM at ss_hot, which costs a little more on the high side.

## What was tried

The first cut put the folding nodes and the PMOS sources about 0.19 V and 0.27 V from the rails and gave 69.7 dB at ss_hot. Shortening the reference resistors (folding nodes near 0.15 V, PMOS sources 0.15 to 0.17 V below VDDA) and widening both cascodes raised it to 79.9 dB.

With the CMFB reference replica in place, the reference levels were swept again in a scratch copy of that bench (ideal 20 uA bias, the four boosters, DC servos on the outputs and on the CMFB node). RREFP from 20 to 28 um and RREFN from 24 to 36 um moved the ss_hot figure only between 78.6 and 80.6 dB, and the replica's 79.9 dB at the present sizes matched the earlier figure. A shorter RREFP gives the PMOS cascode more room but takes it from the PMOS sources, and a longer RREFN does the same between the NMOS sinks and their cascode, so the levels alone cannot reach 85 dB.

## Still open

The next steps are a lower-density PMOS cascode, a PMOS source reference that tracks the device rather than an rppd drop, and a smaller output common-mode error (see h1_output_common_mode.md).
