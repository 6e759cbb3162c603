# mdac1 layout: Magic started with the wrong kit

The first `make layout` stopped with "No import routine for sg13g2 library cell
sg13_lv_nmos". The Makefile built the Magic startup file's path from $(PDK), and the
environment of these machines sets PDK=sky130A, which `PDK ?=` keeps, so Magic loaded the
sky130A technology and had no IHP generators.

The layout rule now names the kit's own file,
$(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc, and the build fails when the Magic
log holds an error line, since Magic itself exits 0 after a failed script.
