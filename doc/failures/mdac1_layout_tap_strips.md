# mdac1 layout: tap strips drawn as one contact box

The ptap and ntap strips of the leaf cells were first painted as one 0.5 um contact box.
Magic filled the box with cuts right up to its edge, so the kit's KLayout deck found 176
Cnt.c (Activ enclosure of Cont), 112 Cnt.g2 (pSD overlap of Cont) and 4 M1.c1 errors in
dac_half alone (signoff drc on its GDS, worktree wip/core at the first build).

A strip is now 0.6 um of tap diffusion with the contact area 0.12 um inside it on every side,
which leaves 0.1 um of diffusion and implant around each cut. The next run of the same check
had no errors from the strips.
