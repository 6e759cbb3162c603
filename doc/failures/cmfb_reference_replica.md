# Sizing the CMFB reference replica

The replica that makes vcmfb_ref copies one half of the OTA: a tail half (MTr) through an input device (M1r) and a PMOS source (MPr) through its cascode (MQrn, MQrp), into a folding node (xr) held by the NMOS cascode (MCrn, MCrp), with the fixed sinks (MSr) on vbn and a diode-connected MF finger (MFr). Its cascodes take their gates from the booster outputs (one device on each side), so yr and xr sit at the core's yp, yn and xp, xn. Three things went wrong on the way to it. The figures below come from an operating-point deck of the scale-7 OTA with its four boosters, an ideal 20 uA bias and the CMFB's steady state as a servo, run by hand in scratch (not kept), which gave the same errors as mdac1_loop within 2 mV before the change.

## Equal fingers without a replica

Drawing vbn's reference device, MS and MF all in 7.65 um fingers, with no replica, only narrowed the spread to -12.7 mV (ss_cold) and +11.4 mV (ss_hot). MS has its drain at the folding node (0.15 V) and vbn's reference at 0.19 V, and the PMOS sources still see 0.15 V where their reference sees 0.5 V.

## A smaller replica in narrow fingers

A replica at a tenth of the current was ruled out by the kit's width dependence in weak inversion. At 0.34 V of gate, a 3 um NMOS finger at L = 1.5 um carries 16 % less current per um than a 6 um one at tt and 27 % less at ss_cold. The replica is therefore half of one side at scale 1 in the core's own finger widths, and the core was refingered to allow it: MP goes from 11.2 um to 5.6 um fingers, MF from 6 um to 3 um fingers. The replica draws about 33 uA in every OTA.

## The input device's gate

The replica has no input at VREFN, so M1r's gate goes to a fixed node. With it on vbn, the error ranged from -7.3 mV (ff_cold) to +3.9 mV (ss_cold), because vbn and VREFN drift apart with corner and MTr's drain moved with it. With the gate on vss, MTr's drain sits VREFN (about 0.29 V) below the core's tail at every corner, and the error was a steady -13.2 to -14.0 mV. MTr is therefore narrowed from 11.2 um to 10.4 um, which takes the steady part out. The deck then gave -1.1 to +0.9 mV over the four corners.
