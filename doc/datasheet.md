# naiadc datasheet

naiadc converts a differential input of +-Vref (Vref = VDDA/2) into a 10-bit code at
20 MS/s, in IHP SG13G2 on sg13_lv devices at VDDA = 1.2 V (1.14 to 1.26 V, -20 to 85 C). It
is meant for the receive channel of a wearable ultrasound patch. The first stage is a
domain-extended 2.5-bit stage: two extra comparators at +-7/8 Vref and a capacitor switched
between VDDA and VSS give it nine codes at a gain of four, so the outer segments keep the same
+-Vref/8 comparator redundancy as the inner ones and the input may overrange by an eighth of
full scale. A plain 2.5-bit stage, three 1.5-bit stages and a 3-bit flash follow. After every
reset the logic measures the nine stage-1 code weights through the back end and adds them to
the back end's binary-weighted sum.

## Pins

The analog top, naiadc:

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, common mode VCM, full scale +-Vref differential |
| clk | in | 20 MHz clock, 50 % duty; ph1 follows clk high |
| vdda, vss | supply | 1.14 to 1.26 V |
| vrefp, vrefn, vcm | in | 3/4, 1/4 and 1/2 of VDDA |
| c0 .. c26 | out | comparator decisions to the logic: stage 1 on c0..c7, stage 2 on c8..c13, stages 3 to 5 in pairs from c14, the flash on c20..c26, each ascending in threshold |
| fine0, fine1 | in | quarter-LSB shift of the flash thresholds, from the logic |
| cal_en, calp1_*, caln1_*, calp2_*, caln2_* | in | calibration port, from the logic |

The logic, naiadc_digital:

| Port | Direction | Description |
|---|---|---|
| clk, rst_n | in | the converter clock; asynchronous reset, active low |
| comp[26:0] | in | c0..c26 |
| weight_we, weight_addr[3:0], weight_data[12:0] | in | weight load: W(d1) for d1 = weight_addr - 4, signed, in quarter LSB, written on a rising clock edge |
| code[9:0], ovf, unf | out | the output code, clamped to 0..1023, with overflow and underflow |
| valid | out | code is a converted sample |
| fine[1:0] | out | to fine1, fine0 |
| cal_en, cal_p1, cal_n1, cal_p2, cal_n2 | out | calibration port: enable, and the P and N thermometers of the stage-1 DAC for ph1 and ph2 |
| cal_busy | out | calibration is running |

## Timing

The period is 50 ns. Stage 1 samples when ph1e falls, which follows the falling clock edge
through the clock generator, and the code of that sample leaves the logic after the fifth rising clock edge that follows (latency L = 5).
fine[1:0] carries the fraction of the sample's stage-1 weight in time for its flash decision.

After reset is released, cal_busy is high and valid low while the logic calibrates, for
128 + 17 x (256 + L + 2) = 4599 cycles (230 us). valid rises L cycles after calibration ends.
A weight written through the load port ends calibration at once, and the loaded weights
stand; a production test or a bench can load weights this way, as the transistor-level
converter bench does.

## Operation

Stage 1 has no sample-and-hold. Its MDAC and its eight comparator networks hang on the same
bootstrap driver, and ph1e, which opens the summing-node switches, sets the sampling instant
for both. The networks then move their bottom plates to VREFP or VREFN in the proportion that
sets each threshold, so no resistor ladder and no static reference current is needed. In ph2
the flip capacitor C1 closes around the OTA and the split halves of C2 to C4 take the levels
of the code, a VCM level being one half on VREFP and one on VREFN.

The back end's stages alternate phases, and the flash decides at the end of ph2, 2.5 periods
after stage 1. The logic captures each stage half a period after its decision, aligns the
counts and adds Wi(d1), the integer part of the stage-1 weight. It sends the fraction to the
flash as fine[1:0], which lowers the flash thresholds by fine/16 Vref, so the back end reads
floor(r1 + fraction) and the sum is exact. The lowest flash threshold has no shift: stage 5
keeps the flash input within +-Vref/2 but for errors, so it is crossed only beyond the
redundancy. Codes beyond 0..1023 set ovf or unf and are clamped.

## Calibration

With cal_en high the input switches stay open, C1 samples VCM, and the stage-1 DAC halves
follow the ph1 pattern until ph1d falls and the ph2 pattern after it. The select cell beside
mdac1 (mdac1_select) owns that changeover, so the logic only presents both patterns. The
sequencer first reads the stage offset with nothing moving. For each step between
neighbouring codes it then puts both sides on code d in ph1 and moves one side to d + 1 in
ph2, which keeps the residue near Vref/2, and then the other side. Each reading averages 256
conversions while fine steps through its four values, after 7 discarded outputs. A step is
the sum of its two half steps less twice the offset, W(0) = 0, and W(d) is the sum of the
steps from 0. doc/calibration.md gives the whole sequence.

## Results

Limits are the specification's. Each figure names its source (model, schematic or the
extracted mdac1) and its run. CI c2eba29 is a clean-clone `.ci/run` of this design, with an
empty HOME, on eight cores, and CI 83194fb is one after the OTA's substrate tie row; the
mdac1 layout rows cite the latter. The corners are tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C),
ss_cold (1.14 V, -20 C) and ff_cold (1.26 V, -20 C). The list of open items, with their
figures, is `signoff/pending`.

| Row | Limit | Figure | Source, run |
|---|---|---|---|
| Stage-1 loop phase margin, extracted | at least 60 deg | 86.9 deg (ff_cold) to 90.7 deg (ss_cold); output common mode within 2.9 mV of VCM | extracted, mdac1.toml, CI 83194fb |
| Stage-1 CMFB and booster loops, extracted | at least 60 deg | 67.5 deg (ff_cold) | extracted, mdac1.toml, CI 83194fb |
| mdac1 DRC, LVS, extraction, planted layout fault | no error, match, caught | no DRC error, LVS match, fault caught by DRC; SIGNOFF PASS | mdac1.toml, CI 83194fb |
| Substrate ties on every part of each NMOS diffusion, planted fault | kit rule LU.b: at most 20 um; caught | no part beyond 20 um; the left-out tie row is caught | drawn layout, `make ties` and tests/test_substrate_ties.py, CI 83194fb |
| Stage-1 residue within 0.1 % of full scale at 22 ns | at most 0.1 % | extracted: fails at ss_cold (0.214 %, read with the bench's earlier full scale, which at tt read about a third high) and at ss_hot; 0.031 % at tt; pending (naiadc_extracted). Schematic with wire estimate: 0.049 % (ss_cold), 0.032 % (ss_hot), 0.0054 % (tt), 0.0002 % (ff_cold) | extracted, `signoff sim` of b77d8dd (ss_cold) and of 2195595 (tt, datasheet plot), ss_hot no figure recorded; schematic with wire estimate, mdac1_settle, CI c2eba29 |
| Code error, 16 conversions of a 1.25 MHz sine, tt | at most 2 LSB | 0.596 LSB; stage-1 output common mode 3.5 mV from VCM at the first counted conversion | schematic, converter, CI c2eba29 |
| Code error, same record, every corner | at most 2 LSB | tt 0.596, ff_cold 1.216, ss_hot 0.920 LSB (printed after a restart from zero volts, which voids the run for signoff); ss_cold stopped from both starts; pending | schematic, converter, CI c2eba29 |
| Power from VDDA and the references, tt | at most 7 mW | 3.81 mW | schematic, converter, CI c2eba29 |
| Model against transistors, same 16-sample record, rms | at most 1 LSB | 0.50 LSB at tt, ff_cold and ss_hot; ss_cold has no record; pending | model and schematic, converter, CI c2eba29 |
| Model SNDR after calibration, 9.3 MHz at -1 dBFS | at least 56 dB (stretch 59 dB) | 59.42 dB (ss_hot) to 59.72 dB (tt) | model, model bench, CI c2eba29 |
| Model DNL, sine histogram of 2^18 samples | within +-0.6 LSB | +0.315 LSB (ss_cold), -0.313 LSB (ss_cold) | model, model bench, CI c2eba29 |
| Stage-1 loop, schematic, as naiadc.toml runs it; CMFB and booster loops | at least 60 deg | 88.0 deg (ff_cold); 63.5 deg (ff_cold) | schematic, mdac1_loop, CI c2eba29 |
| Stage-2 loop, inner loops | at least 60 deg | 82.5 deg (ff_cold), 65.8 deg (ss_cold) | schematic, mdac2_loop, CI c2eba29 |
| 1.5-bit stage loop, inner loops | at least 60 deg | 78.9 deg (ss_hot), 67.6 deg (ff_cold) | schematic, mdac3_loop, CI c2eba29 |
| Comparator offset sigma, 30 fixed-seed samples, tt | at most 15 mV | 7.94 mV | schematic, comparator_offset, CI c2eba29 |
| Bias current after a supply ramp | at least 10 uA | 13.9 uA (ss_cold) | schematic, bias_startup, CI c2eba29 |
| Bias start-up time | at most 2000 ns | 45 ns (ss_hot) | schematic, bias_startup, CI c2eba29 |
| Calibration bench failures | 0 | 0 of 4 cases (weights, reset in mid-calibration, overrange) | model and logic, logic_bench, CI c2eba29 |
| Reset test of the logic (Icarus) | no unknown output | 0 | logic_reset, CI c2eba29 |
| Logic setup and hold slack, slow and fast, 5 % derate | at least 0 ns | setup 12.80 / 14.18 ns, hold 0.255 / 0.105 ns (slow / fast) | routed, logic_flow, CI c2eba29 |
| Logic routing violations | 0 | 0 | routed, logic_flow, CI c2eba29 |

The plan's block budgets and the model's calibration figures are held as project rows:

| Row | Limit | Figure | Source, run |
|---|---|---|---|
| Stage-1 MDAC offset sigma, 30 fixed-seed samples, referred to the input, tt | at most 2.33 mV | 2.37 mV, pending; 1.84 mV on the extracted mdac1 | schematic, mdac1_offset, CI c2eba29; extracted, `signoff sim` of 14f96dd |
| Worst stage-1 step after calibration against the model's drawn weights | at most 0.1 LSB | 0.112 (tt) to 0.192 LSB (ss_hot), pending | model, model bench, CI c2eba29 |
| Known 1 LSB stage-1 step error, worst DNL uncalibrated | at least 0.6 LSB | 0.84 LSB (ss_cold) | model, model bench, CI c2eba29 |
| Same case, worst DNL calibrated | at most 0.6 LSB | 0.46 LSB (tt) | model, model bench, CI c2eba29 |
| Stage-1 sampling switch Ron, 0.26 to 0.94 V | below 100 ohm | 72.1 ohm (ss_hot) | schematic, switch_ron, CI c2eba29 |
| Smallest mid-rail switch (3 um) Ron at VCM | below 1 kohm | 333 ohm (ss_hot); 287 ohm at ss_cold, 1.14 V | schematic, switch_ron, CI c2eba29 |
| Switch stress below VDDA + 10 % | margin at least 0 | 34.9 mV (ff_cold) | schematic, switch_stress, CI c2eba29 |
| Switch junction forward bias | at most 200 mV | 132 mV (ss_cold) | schematic, switch_stress, CI c2eba29 |
| Phase gap at ss_hot | at least 1.5 ns | 1.87 ns | schematic, clock_gen_timing, CI c2eba29 |
| Amplification window | at least 22 ns | 22.6 ns (ss_hot) | schematic, clock_gen_timing, CI c2eba29 |

## Plots

The model's output spectrum at tt after calibration, 1905 cycles in 4096 samples (9.30 MHz,
-1 dBFS) at 20 MS/s with no window: SNDR 59.71 dB, SFDR 79.8 dB. It was drawn by
scripts/plot_model.py from the model bench's codes of a `signoff sim` run at tt of 411444a.

![Model spectrum at tt](model_spectrum_tt.png)

DNL and INL of the model at tt from a sine histogram of 2^18 samples at 1.02 Vref, after
calibration: DNL -0.288 to +0.279 LSB, INL 0.311 LSB, from the same run.

![Model DNL and INL at tt](model_linearity_tt.png)

The stage-1 differential residue during a stretched amplification phase, extracted mdac1 with
stage 2 as load, at tt. The final value is taken 190 ns after ph2 rises and the band is
+-0.1 % of full scale (1.2 mV). The error at 22 ns is 0.031 % of full scale. It was drawn by
scripts/plot_settling.py from a `signoff sim` run of mdac1_settle at tt on the extracted mdac1
(2195595).

![Stage-1 residue settling, extracted, tt](settling_extracted_tt.png)

mdac1 as drawn in Magic by layout/mdac1.tcl, from the built GDS by scripts/plot_layout.py
(doc/mdac1_layout.md).

![mdac1 layout](mdac1_layout.png)

## Known limits

Everything not met yet is listed with its figure in `signoff/pending`. The main ones are the
converter record at ss_cold, which stops with "timestep too small" from both of its starts
so that ss_cold has no transistor-level code error, the converter bench's CPU against its
budget, the stage-1 step error after calibration against the plan's 0.1 LSB, and the benches
of the top-level configuration, which still run mdac1's schematic with its wire estimate
(mdac1's own configuration signs off its extracted loop); on the extracted mdac1 the stage-1
residue misses its 0.1 % limit at ss_cold and at ss_hot.
