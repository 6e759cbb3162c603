Design review of the plan
=========================

The plan was reviewed twice before circuit work began, by reviewers who had only the
requirements and the plan. They worked concrete cases by hand and reported only faults they
could show. Nothing was simulated in either review. The table keeps each finding with the fix
now in the design and the bench or test that covers it. Where that bench comes with a later
part, the row names the part, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The back end resolves exactly 1 LSB, so the fraction of each stage-1 weight is lost at
       every segment join. With weights of 127.82, 255.64, 383.46 and 511.28 LSB the join of
       codes 2 and 3 shows 0.82 LSB of DNL, and 30 to 58 % of random corners break the
       0.6 LSB DNL limit.
     - high
     - The flash thresholds are lowered by fine[1:0] quarter LSBs, set for each sample to the
       fraction of that sample's weight, so the sum is floor(W + r1) exactly.
     - ``tests/digital/tb_naiadc_digital.sv`` (weights with quarter-LSB errors, exact codes
       expected; the same bench fails with fine held at 0). The model's DNL rows, and the model
       bench's run with the shift held at 0 (fine0_dnl_max_lsb, fine0_sndr_db, judged by no
       row).
   * - 2
     - Averaging a 1 LSB quantizer with 0.13 LSB rms of noise biases each reading by up to
       0.25 LSB. All half steps are misread alike, W(+-4) is off by +1.4 to -3.9 LSB, and an
       emulation of the plan gave 48.9 to 52.7 dB SNDR.
     - high
     - Each measurement cycles fine through its four values, W(0) = 0, the offset is used only
       inside each step, and the weight error is held to 0.1 LSB per step.
     - ``logic_bench``: the sequencer on the model, weights against the model's true weights
       over four cases of offsets and gain errors (doc/calibration.md).
   * - 3
     - In calibration, C1 had no switch to VCM and the bootstrap switch no enable, so the bottom
       plate of C1 floated and residues added up over conversions.
     - high
     - mdac1 has a bootstrapped VCM switch on each side of C1 (ph1 and cal_en), and the input
       bootstrap switches take an enable.
     - The converter bench measures the nine stage-1 weights through the calibration port
       with the half-step patterns.
   * - 4
     - One unsettled conversion in the offset reading moves every step by 1 LSB; mixing two
       patterns in the first conversions after a change costs 0.75 to 1.5 LSB.
     - high
     - Calibration waits 128 cycles, discards L + 2 outputs after each pattern change, and
       valid stays low for L cycles. The converter bench holds each pattern for two
       conversions and reads the second.
     - ``logic_bench`` (valid through and after calibration, a reset in mid-calibration);
       ``logic_reset`` (no unknown output through the same reset).
   * - 5
     - The redundancy budget left out network attenuation, network noise and MDAC offset, and
       reached 74 to 78 mV against 71 mV at 1.14 V.
     - medium
     - The offset bench measures through the threshold network, referred to its input, and
       the budget holds 64 mV with 13 mV sigma.
     - ``comparator_offset_sigma``; the model rows once the model exists.
   * - 6
     - At 1.14 V and ss_cold an sg13_lv switch at VCM is off on both sides: a W/L = 100 switch
       has about 7 kohm.
     - medium
     - Every switch that passes a mid-rail signal is a bootstrapped NMOS. A VCM level of a DAC
       or threshold capacitor is made by splitting the capacitor between VREFP and VREFN, so
       no switch passes VCM at all. The CMFB switches are still transmission gates and are
       listed.
     - ``switch_ron`` (bootstrap switch at VCM, ss_cold); ``mdac1_settling`` and the converter
       rows at ss_cold.
   * - 7
     - The decision chain after ph1 falls takes about 1.2 ns at the slow corner against a
       1.0 to 1.5 ns gap, and no bench measured it.
     - medium
     - The networks switch on ph1d, a delayed copy of ph1e, and the gap is at least 1.5 ns at
       ss_hot.
     - ``mdac1_settle`` (the real sub-ADC drives the DAC from 0.1 mV beyond a threshold);
       ``clock_gen_timing``.
   * - 8
     - The code formula maps +Vref to 1024, which clamps, so an ideal converter already shows
       0.74 LSB of error on the 16-point record.
     - low
     - The test sine's amplitude is Vref - 1 LSB.
     - ``converter_code_error``
   * - 9
     - The CI estimate left out characterisation, the analog configuration and the build, and
       a 2 us start-up would double the transistor run.
     - medium
     - The converter run starts from the operating point, counts from the eighth conversion,
       and checks the stage-1 output common mode at the first counted one.
     - CI log and the README's table of times.
   * - 10
     - The noise table said 56 dB leaves 380 uV for distortion. It leaves 470 uV.
     - low
     - Corrected in the plan.
     - None needed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Calibration selects must change between ph1 and ph2, and no block owned that instant.
       A select that changes on the clock edge that ends ph1 races ph1e, and one held for
       whole cycles moves nothing, so a half step reads 0 instead of 64 LSB.
     - high
     - mdac1 takes separate ph1 and ph2 patterns for each side and changes from one to the
       other on its own ph1d, after ph1e has released the summing nodes. The logic only has to
       present both patterns.
     - The converter bench's weight measurement drives both patterns through the port.
       ``logic_bench`` runs the sequencer's half steps on the model; the sequencer's own
       patterns have not been run on transistors.
   * - 12
     - No transistor bench samples a 9.3 MHz input, and the model has no sampling skew or
       switch distortion. 500 ps of skew costs 20 mV at 9.3 MHz, and a tracking error of 1 LSB
       at 1.25 MHz grows to about 7 LSB there.
     - medium
     - The model must take skew between the MDAC and the comparators and the held value's
       harmonics from a transistor run of the sampling front end at 9.3 MHz at each corner.
     - The model bench's front-end run: bootstrap drivers, C1, the DAC halves and the eight
       networks tracking a -1 dBFS 9.3 MHz sine at the corner, fitted for the tracking time
       constant and its change with the input (sample_tau_ps and its slope and curvature) and
       the skew of the networks behind the MDAC (comparator_skew_ps).
   * - 13
     - The model had no capacitor mismatch, so its rows would pass even if calibration did
       nothing.
     - medium
     - The model must carry fixed-seed capacitor mismatch in every stage at the kit's sigma,
       with a case whose stage-1 error fails DNL uncalibrated and passes calibrated.
     - The model draws every capacitor of every stage at the kit's MIM matching with a fixed
       seed. The rows model_known_error_uncalibrated and model_known_error_calibrated hold
       the known-error case of finding 22.

Review of the first landing
---------------------------

The first landing was read as a design review (netlists, benches, logic, pending list and
README, with trial runs of the weight deck and two crossings), and the plan for the next work
was reviewed again. Findings 21 and 22 bear on the calibration sequencer and the model.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The 2 um stage-1 summing-node reset switch, about 1 kohm on 1.3 pF, makes mdac1 sample
       the input about 1 ns before ph1e falls. The 1.25 MHz record showed 4.05 LSB of code
       error at tt, and the same lag is a skew against the comparators, which the budget
       holds to 125 ps.
     - high
     - A 48 um reset switch (8 fingers, about 40 ohm).
     - ``converter_code_error_typical`` and ``converter_code_error`` (README, converter row).
   * - 15
     - ``mdac1_loop`` measured a replica of the stage-1 amplifier fed by an ideal 20 uA
       source, so the row on mdac1 could not be judged on the schematic or extracted.
     - high
     - mdac1 brings out its OTA outputs and the flip side of C1 as separate ports, joined in
       stage1, and the loop bench breaks mdac1's own loop with the real bias generator and the
       stage-2 load. The extracted mdac1 drops into the same bench.
     - ``mdac1_phase_margin`` in signoff/mdac1.toml, extracted: 86.9 to 90.7 deg over the
       four corners (clean-clone CI run of 16d0ca4). signoff/naiadc.toml
       runs the same bench on the schematic (signoff/pending, naiadc_extracted).
   * - 16
     - In ph2 the CMFB control node, the summing nodes and the bootstrapped flip gates have no
       DC path. Held by a 1 Tohm shunt the CMFB node sits at 0 V and the outputs rail, and the
       flip gate is at most VDDA.
     - medium
     - Those nets are ports of mdac1 and labelled on metal. The loop bench holds them at their
       ph2 states through DC-only servos and checks that the outputs sit at VCM before it
       reads the margin. The check found the OTA's output common mode -27.7 mV from VCM at
       ss_cold; the CMFB now takes its reference from a replica of the OTA's folding branch,
       and the outputs sit within 3 mV of VCM at every corner.
     - ``mdac1_phase_margin`` (output_cm_error_mv printed beside it); the OTA noise run of
       the model.
   * - 17
     - The converter bench costs about 75 minutes of CPU per corner, because any XSPICE device
       sets trtol to 1 for the whole deck. CI took 89 of its 120 minutes on 8 cores and could
       not land on 2.
     - high
     - The record starts from every stage's held operating point and counts from its third
       conversion, and runs again from zero volts if it stops; the weight deck starts from
       mdac1's held operating point. trtol 14 was tried and dropped, because the record then
       stopped at tt on the extracted mdac1. Every bench prints its CPU. The converter still
       misses its 25 minutes (signoff/pending, converter_cpu).
     - ``converter_cpu_s``, the README's table of times and the settings note
       (doc/converter_settings.md).
   * - 18
     - Every xschem leaf was a grid of devices tied by labels, four of them written by a script.
     - medium
     - mdac1's leaves (ota, booster_n, booster_p, cmfb, bootstrap_switch, dac_half,
       dac_half_wide) are redrawn as wired schematics and the script is gone. The other seven
       (comparator, comparator_input, comparator_input_flash, clock_gen, bias_gen, sel_mux,
       dac_control) followed in the same way, so every leaf is now a wired schematic.
     - Reading the schematics. mdac1's leaves netlisted equal to the generated ones up to line
       order; the other seven netlist byte for byte as their earlier drawings did, and netgen
       matched each old netlist with its new one.
   * - 19
     - At ss_cold the weight run stopped with "timestep too small" on the supply node.
     - medium
     - The supply keeps its 0.5 ohm feed at every corner and VDDA has 94 pF of kit MIM
       decoupling in the top cell. See the failure note on converter runs stopping on the
       supply node for what else the stop needed.
     - ``converter_code_error`` at ss_cold. The weight deck now also takes steps of at most
       0.5 ns, without which it stopped on vdda at ss_cold once mdac1 had its CMFB replica.
   * - 20
     - 204 transistors of calibration-select logic sat inside the drawn unit.
     - low
     - The selects move to a cell of their own beside mdac1 in stage1.
     - mdac1 LVS matches (clean-clone CI run of 16d0ca4).
   * - 21
     - The planned logic fault, one output too few discarded after a pattern change, changes
       no weight, because the sixth output after a change is already clean.
     - medium
     - The logic fault will be a slip that the bench can see, such as the offset subtracted
       once where a step needs it twice.
     - ``tests/faults/calibration_offset_once.patch``, which fails ``logic_bench``.
   * - 22
     - At the kit's MIM matching the uncalibrated model meets the DNL row for nine seeds in ten,
       so a failing uncalibrated case would mean choosing a seed.
     - low
     - The model bench prints the worst stage-1 step error before and after calibration and
       runs a case with a known 1 LSB error per step.
     - The model bench: step_error_before_lsb and step_error_after_lsb (row model_step_error,
       pending), and the known-error case, which must miss DNL uncalibrated and meet it
       calibrated (rows model_known_error_uncalibrated and model_known_error_calibrated).
