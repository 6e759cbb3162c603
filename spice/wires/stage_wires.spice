* back-end stage estimated wiring

.subckt stage_wires sump sumn voutp voutn vss
cwsp sump vss 8f
cwsn sumn vss 8f
cwop voutp vss 25f
cwon voutn vss 25f
.ends stage_wires
