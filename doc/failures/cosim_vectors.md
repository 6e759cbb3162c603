# Logic vectors in d_cosim

The first d_cosim library took the logic's inputs as one 47-bit vector, and ngspice then hung
at the first time step. The library generator's shim sets each input bit with a plain int
shift, so bits above 31 are undefined. The wrapper now has two input vectors (29 and 18 bits)
and one 17-bit output vector, and the build checks their order in the generated inputs.h.

The first converter deck then gave d_cosim three bracketed lists. Its third list is for inout
ports, so the weight-load bits became outputs fighting their bridges. All 47 input bits now
go in the first list, in the order of inputs.h.
