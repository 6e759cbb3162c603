# mdac1 layout

![mdac1 layout](mdac1_layout.png)

The stage-1 MDAC core is drawn by one Magic script, layout/mdac1.tcl, which `make layout`
runs to write build/gds/mdac1.gds. The amplifier leaves come from the procedures in
layout/mdac1_amplifiers.tcl, which the script sources, and layout/mark_resistors.py then
adds the EXTBlock marker that Magic leaves off the OTA's rppd resistors. Nothing is read
back from .mag files, so a build always starts from the script. The picture above is
redrawn from the GDS by `make doc/mdac1_layout.png` (scripts/plot_layout.py).

## Floorplan

The capacitor array sits in the middle. The P side's switches and DAC halves are stacked to
its left and the N side is the same cell mirrored to its right. Between each stack and the
array runs a bus of vertical Metal5 lines, one for every net that a stack shares with the
array or with the outside, and every leaf port reaches its line on a Metal4 link. The nets
that both sides use (supplies, clocks, references, VCM) cross over the top of the block on
Metal4. The OTA and its four boosters form one row under the stacks, with a channel of
Metal4 tracks between the row and the stacks. The OTA is mirrored so that its P-side ports
face the P half, which keeps the summing-node tracks short and uncrossed. The CMFB sits
alone above the array, halfway between the two flip-side bus lines, and its outputs drop to
the OTA on two Metal5 lines beside the array. The block is 264.5 um wide and 641.1 um tall.

| Area | Contents |
|---|---|
| middle | 6 x 6 MIM units on a 15 um pitch: 16 live, 20 dummies |
| each side, bottom up | summing-node reset (48u), 4 dac_half, 2 dac_half_wide, six 6u slaves, flip, calibration and input bootstraps |
| above the array | CMFB and its channel |
| bottom row | booster_p (P), booster_n (P), OTA (mirrored), booster_n (N), booster_p (N) |

## Capacitor array

Each unit is a 9.08 um square MIM (125 fF). C1 of each side is two units and C2a..C4b one
unit each. The 4 x 4 core is laid out so that every capacitor of both sides, taking C2a with
C2b and so on, has its centroid at the array's centre:

| | col 0 | col 1 | col 2 | col 3 |
|---|---|---|---|---|
| row 0 | c1p | c2na | c3pa | c4na |
| row 1 | c2pa | c1n | c4pa | c3na |
| row 2 | c3nb | c4pb | c1n | c2pb |
| row 3 | c4nb | c3pb | c2nb | c1p |

The top plates are the summing nodes, on TopMetal1. Two units of the same side that sit one
above the other are bridged on TopMetal1, and the bridges of a side are strapped on
TopMetal2 and brought down the side of the array to the reset switch and to the OTA. Bottom
plates leave on Metal4 in the gap under their row, P to the left and N to the right. The
dummy ring has every top plate shorted to its bottom plate, the ring is joined on Metal5
and tied to vss, and LVS drops the dummies as shorted devices.

## Leaf cells

All switch and DAC leaves follow one plan. NMOS sit on a ptap strip at the bottom with their
source and drain tracks below them, PMOS hang from an ntap strip at the top with theirs above
them, and the gate tracks run between the two rows. Devices come from the kit's generator
with Metal1 only, stubs go up and down on Metal1, tracks run across on Metal2, and every
port is a Metal3 column at the right of the cell. Each leaf has a ptap guard ring 1 um
clear of it.

The bootstrap's four devices on the floating well (Mmain, Minput, Mdischarge, Mlink) sit in
an isolated pwell over nBuLay, ringed by nwell tied to vdda, and the slave switches of each
side have such a well of their own on wsp or wsn. Mtop and Mcharge share an nwell on boost
and Mstart has one on gp. Cboost and Cstack are drawn above the transistors, Cboost sized by
the schematic's formula (34.985 um square for the input switch, 16.25 um for calibration and
19.8 um for the flip switch).

## Checks

`signoff run signoff/mdac1.toml` runs the kit's KLayout DRC, LVS against
build/mdac1/mdac1.spice, the capacitance extraction and the mdac1_loop bench on the
extracted netlist. signoff evaluates the leaves' parameter expressions (w='28u*scale',
the bootstrap's Cboost formula) itself, so the schematic is the one the benches simulate.
A planted fault, tests/faults/mdac1_bus_spacing.patch, steps the bus lines 0.1 um apart
and must fail the drc check.

The kit's deck tests the substrate-tie rule LU.b per diffusion shape, so a wide NMOS row that
reaches a tie at its ends passes it. `make ties` (part of `make test`) runs
scripts/substrate_ties.py on the built GDS, which measures every part of each N+Activ outside
NWell against the rule's 20 um. tests/test_substrate_ties.py builds the layout with
tests/faults/ota_substrate_tie.patch, which leaves out the OTA's substrate tie row between its
NMOS rows, and expects the check to fail.

## Results

From the clean-clone CI run of 83194fb (`signoff run signoff/mdac1.toml`, SIGNOFF PASS): DRC
has no violation, LVS matches, the extraction holds 6222 fF of wiring, the block's area is
169,594 um2, and the planted bus-spacing fault is caught by DRC. In the same run `make ties`
found no part of N+Activ beyond 20 um of a substrate tie, and tests/test_substrate_ties.py
passed with its planted fault caught. The loop bench on the extracted netlist, with the 40
fF output run to stage 2 outside the block, gives:

| Corner | Phase margin (deg) | Inner loops (deg) | Output CM error (mV) |
|---|---|---|---|
| tt | 88.1 | 69.2 | 0.49 |
| ss_hot | 89.5 | 70.7 | 1.43 |
| ss_cold | 90.7 | 69.3 | -2.89 |
| ff_cold | 86.9 | 67.5 | 0.19 |

The wiring on the nets that set the stage's accuracy, from the extraction of a32e619:

| Net | P (fF) | N (fF) |
|---|---|---|
| summing node (sump, sumn) | 85.0 | 88.1 |
| OTA output (voutp, voutn) | 86.3 | 85.2 |
| flip side of C1 (flipp, flipn) | 72.1 | 62.0 |
| C1 bottom plate (c1p, c1n) | 121.0 | 121.7 |

Of the summing-node figures, 16.2 fF is coupling between sump and sumn. This wiring is
several times the estimate that the schematic carried (15 fF on each summing node, 40 fF on
each output), and it slows the stage: the extracted mdac1 settles to 0.214 % of full scale at
ss_cold against 0.1 % (doc/attempts/mdac1_settling). The block is built in about 5 s
(`make layout`).
