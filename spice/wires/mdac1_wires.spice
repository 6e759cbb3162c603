* mdac1 estimated wiring: dropped once the block is extracted

.subckt mdac1_wires sump sumn voutp voutn c1p c1n vss
* summing nodes run under the capacitor array
cwsp sump vss 15f
cwsn sumn vss 15f
* outputs run to stage 2 and its six networks
cwop voutp vss 40f
cwon voutn vss 40f
cwfp c1p vss 10f
cwfn c1n vss 10f
.ends mdac1_wires
