# Bootstrap switch: NAND stack node pushed below ground by the enable

The clock is gated by a two-input NAND with clk on the upper NMOS and en on the lower one. When en falls
while clk is low, the node between the two NMOS devices is left floating and the falling gate of the
lower device couples it below ground. The upper device then sees more than VDDA + 10 % from drain to
source: 1.35 V at ss_cold with two 1 um devices, and 1.39 V at tt in the 14-device cell (switch_stress,
schematic). Swapping the inputs only moves the same event to every falling clock while disabled.

An earlier cell replaced the NAND by a pass gate, a hold device and an inverter, which cost three more
devices. The NAND is back, with a 0.5 um lower device, so there is little overlap into the stack node,
and a 10 fF MIM capacitor from the stack node to vss. No junction of the gate is forward biased by more than 82 mV at any corner (switch_stress, schematic).
