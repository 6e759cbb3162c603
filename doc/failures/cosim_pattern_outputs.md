# Calibration pattern outputs in the d_cosim wrapper

Once naiadc_digital had its four pattern outputs, `make cosim` stopped: the library generator
runs Verilator with its warnings as errors, and the wrapper left cal_p1, cal_n1, cal_p2 and
cal_n2 unconnected (PINMISSING). The wrapper now ties them to one internal wire,
unused_patterns, which Verilator's lint takes as unused on purpose by its name. The wrapper's
two input vectors and its output vector are unchanged, and the build's check of inputs.h
passes.
