# Bootstrap switch: gate lagging the wells at turn-off

In the present cell the gate discharges into the bottom plate (the wells) through Mdischarge, and
Mbottom pulls the bottom plate to vss. Three versions failed before the present sizes.

With Mrelease (1 um) no stronger than Mlink (0.5 um), gp stayed low for 1.5 ns after clk fell while
Mbottom pulled the wells down with the gate still on, so Minput and Mbottom shorted `in` to vss and the
input dipped by 0.18 V through the 50 ohm source (switch_stress, tt, schematic). Mrelease is now 2 um.

With Mbottom at 4 um and Mdischarge and Mtop at 1 um and 6 um, the wells fell faster than the gate
could follow at mid-range inputs, where Mtop is half off and Mdischarge only half on. The gate stood
1.29 V above the wells at tt and 1.345 V at ff_cold (switch_stress, schematic), leaving 30 to 40 mV of
margin. Cutting Mbottom to 2 um removed that, but then at the top of the range, where gp cannot turn
Mtop off, the gate took 1.7 ns to fall and a DAC switch closing 0.6 ns after clk found the slaves still
on.

Mbottom is now 4 um, Mtop 8 um and Mdischarge 3 um. The stress bench closes its DAC switches 1.5 ns
after clk falls, as the clock generator guarantees between phases, and switch_ron reports the turn-off
delay at the top of the range.
