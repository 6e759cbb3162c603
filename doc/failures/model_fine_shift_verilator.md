# Flash shift in the model under Verilator

The first logic_bench runs on the model's working copy missed the true weights by up to
1.7 LSB in every case, with readings that did not move with the thermal noise. The model's
flash computes its shift as (fine[1] * 2 + fine[0]) / 16.0 Vref, and Verilator 5.046 gave
4/16 and 5/16 for fine = 2 and 3, where Icarus gives 2/16 and 3/16. A small test showed the
same wrong values with fine on an input port of a submodule and the expression in an always
block, and the right ones with fine a variable of a single module's initial block.

With the shift written as real'(fine) / 16.0 Vref in a scratch copy, every logic_bench case
passed, with weight errors within 0.08 LSB. The model as committed (96a1085) still gave
43 failures under Verilator, so logic_bench now runs in Icarus, where the same model and
cases pass. The fix of the expression belongs to the model, whose own bench runs in Verilator.

The model now takes the shift as real'(fine) / 16.0 Vref. With it the model bench gives the
same codes and weights under Verilator and Icarus (a 4096-sample record with noise and
mismatch, compared line by line).
