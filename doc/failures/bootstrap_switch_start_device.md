# Bootstrap switch: start device too weak, then too strong

The start device pulls gp down at turn-on so that Mtop connects Cboost to the gate. It was first a
1 um PMOS driven by nclk with its n-well on vdda. With the body effect it could only bring gp down to
about 0.65 V at ss_cold, so Mtop barely conducted, and the gate of the stage-1 driver took about 7 ns
to reach in + 0.85 VDDA (switch_ron, ss_cold, schematic). The Ron test current then started before the
switch was fully on, and the bench reported 858 ohm.

An NMOS start device driven through an extra inverter (15 devices) turned Mtop on so fast that the
gate took its charge from Cboost while the bottom plate was already released, and the wells dipped to
-0.33 V. That put 1.54 V across the start device and 1.58 V from a slave gate to its drain held at VDDA
(switch_stress, tt, schematic). Slowing it to 0.3/0.4 um still left a dip of -0.25 V.

The start device is now a 2 um PMOS driven by nclk with its n-well on gp, its own source. Without the
body effect it brings gp close enough to the bottom plate for Mtop to conduct, and because it turns on
while nclk is still high, Mbottom holds the bottom plate until the gate has started to rise.
