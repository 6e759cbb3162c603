* mdac1 estimated wiring inside the block, for its schematic: the extraction replaces it

.subckt mdac1_wires sump sumn c1p c1n vss
* summing nodes run under the capacitor array
cwsp sump vss 15f
cwsn sumn vss 15f
* C1 bottom plates to the sampling and flip switches
cwfp c1p vss 10f
cwfn c1n vss 10f
.ends mdac1_wires
