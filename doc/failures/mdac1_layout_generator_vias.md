# mdac1 layout: generator vias on small transistors

With its defaults (viasrc, viadrn and viagate at 100) the kit's transistor generator puts
Metal2 over every source, drain and gate contact. On the 0.5 um devices of the DAC halves
these pieces are shorter than the minimum area and closer than the minimum space: 13 M2.d
and 12 M2.b errors in dac_half (signoff drc on its GDS, worktree wip/core at the first
build).

The script now asks for no generator vias, so a transistor has metal1 only and every piece
of Metal2 in a leaf is one of its channel tracks. Tracks shorter than 0.6 um are lengthened
for the same minimum area rule.
