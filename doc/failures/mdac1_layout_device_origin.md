# mdac1 layout: generated transistors off their stubs

The first DAC half built from the layout script had every transistor a fraction of a micron
away from where the script expected it. LVS of dac_half alone (signoff drc and lvs on its GDS
against build/xschem/dac_half.spice, worktree wip/core before the fix) found 32 nets in the
layout against 12 in the schematic, and 6 NMOS and 6 PMOS where the schematic has 5 of each:
the metal1 stubs ended 0.4 to 0.8 um short of the source, drain and gate contacts.

The kit's generator (magic::gencell) does not put the new instance's corner on the box
corner, and the offset depends on the device's size. The script now reads the bounding box
of each instance after it is made and moves it to the wanted corner (place_at), so the stub
positions follow from the corner alone. After the fix the same check matched.
