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
       expected; the same bench fails with fine held at 0). The model's DNL rows and a model
       run with the shift held at 0 come with the model.
   * - 2
     - Averaging a 1 LSB quantizer with 0.13 LSB rms of noise biases each reading by up to
       0.25 LSB. All half steps are misread alike, W(+-4) is off by +1.4 to -3.9 LSB, and an
       emulation of the plan gave 48.9 to 52.7 dB SNDR.
     - high
     - Each measurement cycles fine through its four values, W(0) = 0, the offset is used only
       inside each step, and the weight error is held to 0.1 LSB per step.
     - Calibration sequencer (not built yet): its self-checking bench compares weights with
       the model's true weights over several offsets and gain errors.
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
     - Calibration sequencer (not built yet); ``logic_reset`` for valid after reset.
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
     - The converter bench's weight measurement drives both patterns through the port. A half
       step driven by the calibration sequencer comes with the sequencer.
   * - 12
     - No transistor bench samples a 9.3 MHz input, and the model has no sampling skew or
       switch distortion. 500 ps of skew costs 20 mV at 9.3 MHz, and a tracking error of 1 LSB
       at 1.25 MHz grows to about 7 LSB there.
     - medium
     - The model must take skew between the MDAC and the comparators and the held value's
       harmonics from a transistor run of the sampling front end at 9.3 MHz at each corner.
     - Model (not built yet).
   * - 13
     - The model had no capacitor mismatch, so its rows would pass even if calibration did
       nothing.
     - medium
     - The model must carry fixed-seed capacitor mismatch in every stage at the kit's sigma,
       with a case whose stage-1 error fails DNL uncalibrated and passes calibrated.
     - Model (not built yet).
