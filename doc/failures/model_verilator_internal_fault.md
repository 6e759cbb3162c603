# Model under Verilator: internal fault on stage 2

Verilator 5.046 stopped with "Verilator internal fault" while elaborating naiadc_stage2, whose
DAC-half drivers came from a function with a case statement called inside an index
(decision[driver(h)]). Linting each stage alone pointed at stage 2. The drivers are now a packed
localparam read with a part select, which Verilator and Icarus both accept. An unpacked array
parameter, the first form, is not supported by Icarus 13.
