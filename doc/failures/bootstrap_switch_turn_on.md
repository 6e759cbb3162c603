# Bootstrap switch: bottom plate pulled below ground at turn-on

In the first cut the gate discharge device and the bottom-plate device were both driven by
the last inverter of the clock buffer, and the start device that turns on Mtop by the one
before it. At the rising clock, Mtop therefore connected the boost node to the gate while
the discharge path still held the gate at ground. The boost capacitor was pulled down with
its bottom plate floating, and the bottom plate fell to -0.44 V. At the top of the input
range this put 1.62 V across Mstart and Mrelease (switch_stress, tt, schematic), against a
limit of 1.32 V.

The discharge stack now has a second device driven by nclk, the earliest clock node, so it
lets go of the gate before Mtop turns on. Mbottom is driven through two more inverters (one
of them with 0.35 um gates) and holds the bottom plate until Minput has taken over. Mstart
was cut to 0.5 um to slow the gate rise, which keeps the remaining dip of the bottom plate
to a few tens of mV below ground.
