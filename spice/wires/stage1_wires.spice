* stage1 estimated wiring: comparator outputs to the DAC drivers and the logic

.subckt stage1_wires b0 b1 b2 b3 b4 b5 b6 b7 vss
cw0 b0 vss 10f
cw1 b1 vss 10f
cw2 b2 vss 10f
cw3 b3 vss 10f
cw4 b4 vss 10f
cw5 b5 vss 10f
cw6 b6 vss 10f
cw7 b7 vss 10f
.ends stage1_wires

* mdac1's outputs from the drawn block to stage 2 and its six networks
.subckt mdac1_output_wires voutp voutn vss
cwop voutp vss 40f
cwon voutn vss 40f
.ends mdac1_output_wires
