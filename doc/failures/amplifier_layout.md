# Layout of the amplifier leaves

The four amplifier leaves (layout/mdac1_amplifiers.tcl) were checked alone with a scratch configuration of kind analog, one cell each, through `signoff run CONFIG --only drc,lvs`. The first runs failed in five ways.

| Cell | Failure | Cause | Fix |
|---|---|---|---|
| booster_n | LVS: the capacitor's bottom plate formed a net of its own | The kit's cap_cmim generator places the cell with its lower left corner at the box, and the bottom-plate tab was drawn for a centred cell | The box is set to the corner |
| ota | LVS: no rppd in the layout | Magic writes rppd without the EXTBlock layer (111/0) | layout/mark_resistors.py adds EXTBlock over each body and its contact heads, 0.18 um beyond the poly as the kit's own generator does |
| ota | Magic DRC: resistor to diffusion below 0.4 um (Sal.c, Sal.d) | The resistors sat 0.5 um below the substrate ring | 1.5 um of space |
| ota | EXTB.b: EXTBlock spacing below 0.31 um | The two resistors were 1 um apart, and their markers grow 0.18 um each | 2 um apart |
| ota | LU.a: PMOS more than 20 um from a well tie, four places | The VDDA well holds eleven rows and about 80 um of height, with ties only on its ring | A tie row between the PMOS rows |

After these fixes all four cells pass DRC with no violation and match in LVS (ota: 36 devices and 22 ports, with its reference capacitor CREF).

## LU.b in the OTA's NMOS rows

| Cell | Failure | Cause | Fix |
|---|---|---|---|
| ota | LU.b: the middle of the CMFB sink row and of the cascode rows more than 20 um from a substrate tie, three places | The NMOS rows are 53.5 um wide and the substrate ring round the NMOS block was their only tie: from the CMFB row up, the middle of the wide rows lay more than 20 um from the ring's sides and bottom. The kit's main deck tests LU.b per diffusion shape, and each row comes within 20 um of the ring at its ends, so the drc check of signoff/mdac1.toml passed | A substrate tie row across the NMOS rows between the second sink row and the CMFB row |

scripts/substrate_ties.py measures every part of each N+Activ outside NWell against the 20 um
(`make ties`, part of `make test`), and tests/test_substrate_ties.py builds the layout with
tests/faults/ota_substrate_tie.patch, which leaves the tie row out, and expects the check to
fail.
