"""LU.b on every part of each NMOS diffusion: no part of N+Activ outside NWell may lie more
than 20 um from a substrate (pSD-PWell) tie.

The kit's main deck tests LU.b per diffusion shape, so a wide diffusion that reaches the
grown ties at one end passes however far its middle is, and its extra deck checks only
LU.a per part. This check grows the ties as the main deck does (0.5 um steps, octagon
corners) and reports what is left of the diffusion outside them.

    substrate_ties.py GDS [TOPCELL]

Prints one line per part and a last line with the count. Exit 0 with no part, 1 with
parts, 2 when the layout can't be read.
"""
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"substrate_ties: no klayout module: {error}")
    sys.exit(2)

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LIMIT_UM = 20.0
STEP_UM = 0.5
OCTAGON = 1


def fail(message):
    print(f"substrate_ties: {message}")
    sys.exit(2)


def main(argv):
    if len(argv) not in (2, 3):
        fail("usage: substrate_ties.py GDS [TOPCELL]")
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except RuntimeError as error:
        fail(f"can't read {argv[1]}: {error}")
    if len(argv) == 3:
        if not layout.has_cell(argv[2]):
            fail(f"no cell {argv[2]} in {argv[1]}")
        top = layout.cell(argv[2])
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            fail(f"{argv[1]} has {len(tops)} top cells; name one")
        top = layout.cell(tops[0])

    def region(spec):
        # layer() adds an empty layer where the file has none
        return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

    activ = region(ACTIV)
    if activ.is_empty():
        fail(f"{top.name} has no Activ")

    # the kit's derivations: PWell is all that is not NWell or blocked
    digisub = region(DIGISUB)
    pwell = db.Region(top.bbox()) - region(PWELL_BLOCK) - region(NWELL) \
        - (digisub - digisub.sized(-1))
    psd = region(PSD)
    ptap = (activ & psd) & pwell
    nact = (activ - (psd + region(NSD_BLOCK))) & pwell

    step = round(STEP_UM / layout.dbu)
    reach = ptap.dup()
    for _ in range(round(LIMIT_UM / STEP_UM)):
        reach = reach.sized(step, step, OCTAGON)
    far = (nact - reach).merged()

    for part in far.each():
        box = part.bbox().to_dtype(layout.dbu)
        centre = box.center()
        print(f"LU.b: N+Activ at ({centre.x:.2f}, {centre.y:.2f}), {box.width():.2f} x "
              f"{box.height():.2f} um, beyond {LIMIT_UM} um of a substrate tie")
    print(f"substrate_ties: {top.name}: {far.count()} parts of N+Activ outside NWell beyond "
          f"{LIMIT_UM} um of a substrate tie")
    return 1 if far.count() else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
