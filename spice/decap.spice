* decap: on-chip VDDA decoupling, kit MIM beside the clock drivers

* About 94 pF, so a clock edge's 2 to 3 pC drops the rail by some 30 mV and the 0.5 ohm
* package feed recovers it within 50 ps.
.subckt decap vdda vss
xcap vdda vss cap_cmim w=25u l=25u m=100
.ends decap
