# Real-number model

The model in model/ is the converter written as its equations in SystemVerilog, one module a
stage. It carries real voltages from stage to stage and hands the logic the same 27 comparator
bits, on the same clock edges, as the transistor converter, so naiadc_digital runs on it
unchanged. We use it for the records that are too long for transistors: the power-up
calibration, the 9.3 MHz spectrum and the sine histogram.

## Stages

| Module | Samples on | What it models |
|---|---|---|
| naiadc_stage1 | falling clock edge (ph1e) | bootstrapped tracking of both inputs, eight comparators through their networks, the domain-extended MDAC with its nine codes and the calibration patterns |
| naiadc_stage2 | rising edge (ph2e) | six comparators, the 2.5-bit MDAC with its six DAC halves |
| naiadc_stage_1p5 | falling (stages 3, 5) or rising (stage 4) | two comparators at plus and minus Vref/4, gain two |
| naiadc_flash | rising edge | seven comparators at j Vref/4, all but the lowest lowered by fine Vref/16 |

Each MDAC is solved per side as a charge balance. In ph1 the bottom plates of C1 and of the DAC
halves hold the input (in calibration, VCM on C1 and the ph1 pattern's levels on the halves). In
ph2 C1 sits across the amplifier and every half takes its level, and the summing node is off
by the output over the OTA gain. The two sides are subtracted. The result is then settled over
the amplification window, slewing first if the step calls for more than the slew rate times
the time constant, and clipped at plus and minus Vref because the next stage reads nothing
beyond. Every capacitor instance of the netlist (C1 is one instance of two units) gets its own
draw at the kit's MIM matching. Each comparator gets the corner's systematic offset plus a draw
at 15 mV, and each MDAC an offset draw at 2.33 mV referred to its input.

The front end tracks each input through a first-order network whose time constant depends on
that input's distance from VCM, and the comparator networks track with the same constant plus
the measured skew. Between two changes of vin the input is taken as a straight line, so a
testbench that only steps vin once a period gets the tracking lag of the chord. Our bench steps
vin every 0.2 ns over the last 2 ns before each sampling instant.

Note that the lowest flash threshold has no fine shift, as in flash3, whose network for it has
no steered units.

## Parameters

The model reads `+params=FILE`, one `name value` a line, at time 0. A missing file or an
unknown name stops the simulation. Without `+params` every value below is ideal: no mismatch,
noise or offset, 200 dB of OTA gain and instant settling. Note that the ideal, noiseless
model puts calibration readings exactly on back-end thresholds, where round-off decides them,
so calibration should be run with noise.

| Name | Meaning |
|---|---|
| vdda, seed | supply (Vref is half of it) and the seed of every draw |
| mim_sigma_pct_um | MIM matching, sigma of a capacitor in percent times the square root of its area in um^2 |
| sN_unit_um | side of stage N's unit capacitor |
| sN_ota_gain_db, sN_sum_parasitic_ff, sN_unit_ff | OTA open-loop gain and summing-node parasitic for the feedback factor |
| sN_tau_ns, sN_slew_v_per_ns, sN_window_ns | settling time constant, differential slew rate and amplification window (22 ns) |
| sN_offset_mv, sN_offset_sigma_mv | MDAC offset referred to its input, systematic and random |
| comparator_offset_mv, comparator_sigma_mv | comparator offset through its network, systematic and random |
| sample_tau_ps, sample_tau_slope_per_v, sample_tau_curve_per_v2 | tracking time constant and its first and second order change with the input |
| comparator_skew_ps | extra lag of the comparator networks behind the MDAC |
| noise_s1_uv, noise_backend_uv | input-referred noise of stage 1 and of the back end |
| s1_dac_error_lsb | error added to every stage-1 step, for the known-error case |

## Model bench

scripts/model.tcl characterises the blocks at the corner, writes the parameter file and runs
build/model/bench (the model with naiadc_digital in Verilator, from `make model`). Each run
calibrates through the sequencer and records one sine. The characterisation takes:

- the stage-1 amplifier in mdac1_loop's circuit (mdac1 at its stage-2 load): OTA gain at 1 kHz,
  output noise from .noise in the amplifying phase, and the time constant and slew rate from a
  transient step of half C3 (codes 0 to 1, a step of Vref at the output);
- the back-end amplifiers in their loop decks: gain, crossover (for the time constant) and
  output noise. The step transient stopped there at its first time point, so the back end has
  no slew limit;
- the sampling front end: stage 1's bootstrap drivers, C1, the DAC halves on their slaves and the
  eight threshold networks with the clock generator, tracking a -1 dBFS 9.3 MHz sine for
  260 ns. scripts/front_end_fit.py fits the plates' lag against the source's slope;
- the comparator offset bench without mismatch, for the systematic offset;
- the unit capacitors from the netlists, and the MIM matching from the kit: cap_cmim scales
  every instance by 1 + N(0, 0.01) / sqrt(w l / um^2) (parameter cap_carea_mm in
  libs.tech/ngspice/models/capacitors_mod_mismatch.lib of ihp-sg13g2), that is 1 % um.

The noise figures are estimates, because ngspice has no periodic noise analysis. Each stage's
kT/C (both sides) and its amplifier's output noise over its gain are referred to the input.

The bench prints the calibrated figures that the rows read (sndr_db, dnl_max_lsb,
dnl_min_lsb), the same with the ideal weights loaded (uncal_) and with fine held at 0 (fine0_),
and the worst stage-1 step error against the drawn weights, before and after calibration. After
calibration it takes the sequencer's measured weights, and beside them the stored ones, which
the register rounds to 1/4 LSB. The known-error case adds 1 LSB to every stage-1 step
(s1_dac_error_lsb) and prints its DNL with the ideal weights (known_uncal_) and calibrated
(known_). cpu_s is the CPU of the script and of everything it ran.

## Results

These figures come from `signoff sim signoff/naiadc.toml model --corner CORNER` on the schematic
(mdac1 included): tt and ss_cold at commit 724af3e, ss_hot at baf2888 and ff_cold at 9f3de4e.
The changes after 9f3de4e (the stage-1 step's servos at 1e3 H, the front end from zero volts)
were made for ss_cold, and ss_hot gave the same figures before and after them (at fd9b9b9 and
baf2888) but for small changes in the front-end fit (the skew by 0.001 ps), 1E-4 LSB of
dnl_max_lsb and the CPU (230 to 258 s). Over them the tt figures stayed the same but for the front-end fit (the
skew moved by 0.013 ps), fine0_dnl_max_lsb (0.230 to 0.236) and the CPU (226 to 239 s).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sndr_db, calibrated | 59.71 | 59.43 | 59.60 | 59.68 |
| dnl_max_lsb / dnl_min_lsb, calibrated | 0.279 / -0.288 | 0.237 / -0.308 | 0.315 / -0.312 | 0.220 / -0.283 |
| uncal_sndr_db | 59.60 | 59.39 | 59.77 | 59.86 |
| uncal DNL | 0.234 / -0.299 | 0.251 / -0.334 | 0.240 / -0.377 | 0.206 / -0.292 |
| fine0_sndr_db | 59.59 | 58.38 | 58.60 | 59.84 |
| fine0 DNL | 0.236 / -0.287 | 0.337 / -0.335 | 0.443 / -0.312 | 0.221 / -0.281 |
| step_error_before_lsb / step_error_after_lsb | 0.167 / 0.112 | 0.177 / 0.188 | 0.164 / 0.153 | 0.162 / 0.120 |
| step_error_after_stored_lsb | 0.188 | 0.223 | 0.235 | 0.193 |
| known_uncal_dnl_worst_lsb / known_dnl_worst_lsb | 0.971 / 0.463 | 0.840 / 0.356 | 0.843 / 0.304 | 0.911 / 0.386 |
| s1_tau_ns, s1_slew_v_per_ns, s1_ota_gain_db | 2.25, 0.217, 90.0 | 2.86, 0.174, 85.9 | 2.66, 0.148, 91.7 | 1.78, 0.299, 93.3 |
| sample_tau_ps, comparator_skew_ps | 79.3, -31.5 | 91.1, -44.8 | 87.9, -44.7 | 70.0, -22.6 |
| noise_s1_uv, noise_backend_uv (estimates) | 148.5, 57.2 | 161.3, 62.7 | 131.9, 47.9 | 145.5, 55.1 |
| cpu_s | 239 | 258 | 275 | 204 |

Every corner meets model_sndr (56 dB), the stretch row (59 dB) and both DNL rows, and the
known-error case misses DNL with the ideal weights and meets it calibrated.

The step error after calibration misses the plan's 0.1 LSB at every corner (model_step_error).
It is larger than the error before calibration at ss_hot, where the drawn weights happen to sit
close to 128 LSB steps. The stored weights add up to 1/8 LSB of rounding to each weight.

With the bias fault of tests/faults/stage1_bias.patch applied to a copy of the tree at baf2888,
the tt run gave 51.86 dB (model_sndr missed): the stage-1 OTA gain fell to 54.5 dB, its output
noise rose from 0.47 mV to 3.3 mV rms (838 uV input-referred), and the Vref step moved the
output by 39 mV in 20 ns. Its stage-1 step ran on the second try (1e6 H), and the run took
482 s of CPU.

The sweeps of `make model-sweeps` are in doc/model_sweeps.md.
