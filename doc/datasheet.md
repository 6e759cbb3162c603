# naiadc datasheet

naiadc converts a differential input of +-Vref (Vref = VDDA/2) into a 10-bit code at
20 MS/s. The first stage is a domain-extended 2.5-bit stage: two extra comparators at +-7/8
Vref and a capacitor switched between VDDA and VSS give it nine codes at a gain of four, so
the outer segments keep the same +-Vref/8 comparator redundancy as the inner ones and the
input may overrange by an eighth of full scale. A plain 2.5-bit stage, three 1.5-bit stages
and a 3-bit flash follow. The nine stage-1 code weights are measured through the calibration
port and loaded into the correction logic, which adds them to the back end's binary-weighted
sum.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, common mode VCM |
| clk | in | 20 MHz clock, 50 % duty; ph1 follows clk high |
| vdda, vss | supply | 1.14 to 1.26 V |
| vrefp, vrefn, vcm | in | 3/4, 1/4 and 1/2 of VDDA from the bench |
| c0 .. c26 | out | comparator decisions to the logic (stage 1 on c0..c7, ascending threshold) |
| fine0, fine1 | in | quarter-LSB shift of the flash thresholds, from the logic |
| cal_en, calp1_*, caln1_*, calp2_*, caln2_* | in | calibration port: cal_en and the P and N thermometers of the stage-1 DAC in ph1 and ph2 |

The logic, naiadc_digital, takes clk, rst_n, c0..c26 and the weight-load port (weight_we,
weight_addr, weight_data in quarter LSB) and returns code[9:0], ovf, unf, valid and fine[1:0],
with cal_busy and the calibration port (cal_en and the four pattern bytes cal_p1, cal_n1,
cal_p2, cal_n2) for stage 1.

## Operation

Stage 1 has no sample-and-hold. Its MDAC and its eight comparator networks hang on the same
bootstrap driver, and ph1e, which opens the summing-node switches, sets the sampling instant
for both. The networks then move their bottom plates to VREFP or VREFN in the proportion that
sets each threshold, so no resistor ladder and no VCM switch is needed. In ph2 the flip
capacitor C1 closes around the OTA and the split halves of C2 to C4 take the levels of the
code, a VCM level being one half on VREFP and one on VREFN.

The back end's stages alternate phases, and the flash decides at the end of ph2, 2.5 periods
after stage 1. The logic captures each stage half a period after its decision, aligns the
counts, and sends the fraction of the stage-1 weight to the flash as fine[1:0], which lowers
all flash thresholds but the lowest by fine/16 Vref. The code of a sample leaves the logic
after the fifth rising clock edge that follows its sampling instant.

In calibration the input switches stay open, C1 samples VCM, and the DAC halves follow the ph1
pattern until ph1d falls and the ph2 pattern after it. The select cell beside mdac1 in stage 1
(mdac1_select) owns that changeover, so the logic only presents both patterns. A half step puts both sides on code d in ph1 and one side
on d + 1 in ph2, which keeps the residue near Vref/2.

After reset the logic calibrates itself in 230 us (4599 cycles), with cal_busy high and valid
low, and then stores the nine weights. A weight written through the load port ends
calibration at once. doc/calibration.md describes the sequence.

## Results

The table of results, with the run that made each figure, is in the README. The corners are
tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C), ss_cold (1.14 V, -20 C) and ff_cold (1.26 V,
-20 C). The figure below is the 16-conversion record of the converter bench at tt, on the
schematic, from the run of commit a795978 named in the README, with the best-fit line removed
in the lower panel. The largest code error is 0.60 LSB. scripts/plot_record.py draws it from
the run's record.

![Converter record at tt](record_tt.png)

## Known limits

Everything not met yet, from the specification and from the plan's block budgets, is listed
with its figure in `signoff/pending`. The main ones are the CPU of the converter bench, the
converter record at ss_cold, which stops with "timestep too small" from both of its starts
on the extracted mdac1.
