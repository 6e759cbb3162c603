# Power-up calibration

The nine stage-1 code weights are measured by naiadc_digital itself after every reset. The
sequencer holds the stage-1 input at VCM through the calibration port, steps the stage-1 DAC
through half steps between neighbouring codes, and reads each residue through the back end.
It then writes the weights into the same registers that the weight-load port writes, so the
correction adder never knows where a weight came from.

## Sequence

After reset the sequencer waits 128 cycles for bias and common mode to settle. It then runs
17 measurements. Each one sets a pattern, discards the first L + 2 = 7 outputs and sums the
next 256 back-end readings. The whole calibration takes 128 + 17 x 263 = 4599 cycles, or
230 us at 20 MHz.

| Measurement | ph1, P and N | ph2, P side | ph2, N side | Reads |
|---|---|---|---|---|
| 0 | code 0 | 0 | 0 | the offset |
| 2d + 1 (d = 0..3) | code d | d + 1 | d | first half of step d to d + 1 |
| 2d + 2 (d = 0..3) | code d | d | d + 1 | second half of step d to d + 1 |
| 2d + 9 (d = 0..3) | code -d | -d - 1 | -d | first half of step -d to -d - 1 |
| 2d + 10 (d = 0..3) | code -d | -d | -d - 1 | second half of step -d to -d - 1 |

The P side of a code d carries thermometer(d), its lowest d + 4 bits set, and the N side
carries thermometer(-d). Moving one side a code up lowers the residue by Vref/2, which the
back end reads as about -64 LSB.

The back-end reading is the code without its stage-1 part, 32 (d2 - 3) + 16 d3 + 8 d4 +
4 d5 + f - 4. During calibration fine steps through 0, 1, 2 and 3 from one conversion to the
next, so each sum of 256 readings holds every shift exactly 64 times. The sum divided by 64 is
then the reading in quarter LSB, and the thermal noise (about 0.12 LSB rms) smooths what is
left of the quantizer.

A step is twice the offset sum less the sums of its two half steps. W(0) is 0, and W(d) is
the running total of the steps from code 0 outward, kept in units of 1/256 LSB and rounded to
the register's quarter LSB only when it is stored. Rounding each weight from the running total
keeps the rounding errors from adding up along the table. The offset enters only inside each
step, so a stage offset changes no weight.

## Timing

The sequencer runs on the rising edge. The four pattern bytes change on the edge that ends a
measurement, cal_en on the edges that end the wait and the last measurement, and mdac1's select cell switches from the ph1 to the ph2
pattern on its own ph1d. A pattern that changes at a rising edge first reaches the conversion
sampled at the end of the ph1 that follows that edge, and that conversion leaves the logic
five edges later. Seven outputs are discarded, so the first one summed was sampled three
cycles after the first conversion to see the new pattern. One output fewer would change no
weight (doc/design_review.rst, case 21).

cal_busy is high from reset until the last measurement ends. valid stays low throughout and
for the L = 5 codes after, so the first valid code is that of the conversion sampled in the
second ph1 with cal_en low.

A write on the weight-load port ends calibration at once. cal_busy and cal_en fall on that
edge, the written weight is stored, and the sequencer stores nothing more. Weights that
calibration had not reached keep their reset values (128 d LSB). The converter bench writes
its own eight measured weights in the first cycles after reset, so it never sees the
sequencer run. A reset in the middle of calibration starts it again from the wait.

## Ports

| Port | Direction | Description |
|---|---|---|
| cal_en | out | high while the sequencer measures. Stage 1 samples VCM and its DAC follows the patterns |
| cal_busy | out | high from reset until calibration ends |
| cal_p1, cal_n1 | out | P and N thermometers that the DAC halves sample in ph1 |
| cal_p2, cal_n2 | out | P and N thermometers that the DAC halves are switched to in ph2 |
| fine[1:0] | out | the flash shift: the fraction of the stage-1 weight, or the calibration count |
| weight_we, weight_addr, weight_data | in | weight load, which ends calibration |

The d_cosim wrapper leaves the four pattern bytes out, because the transistor bench drives
the calibration port itself.

## Verification

| Test | What it checks |
|---|---|
| logic_bench (scripts/logic_bench.tcl) | calibration on the real-number model in Icarus, four cases, stored weights against the model's true weights, a reset in mid-calibration, valid and cal_en, both overranges |
| logic_reset | no unknown output bit under reset, after it, through a reset in mid-calibration and after calibration ends (68 checks of 49 bits) |
| tests/digital/tb_calibration.sv (pytest) | the sequencer on an ideal pipeline with unequal DAC steps, offset, back-end gain and noise, and the same bench catching the offset taken once |
| tests/test_logic_bench.py | one logic_bench case, a reading's sign and the weight scale slipped in a copy of the logic, and garbled parameter files |
| tests/faults/calibration_offset_once.patch | the planted fault, caught by logic_bench |

The model bench cases put offsets on stage 1 and stage 2 of unequal size in both orders, a
DAC gain error of plus and minus 0.5 LSB per step, a stage-1 OTA gain of 60 dB, and MIM
mismatch on the stage-1 units only. The back end's capacitors are left exact, so the model's
true weights are also the ones the back end should read. Each unrounded weight must be
within 0.1 LSB per step of the model's, and the stored weight may differ by a further
1/8 LSB, half the register's step.

| Case | Stage-1 offset (mV) | Stage-2 offset (mV) | Other | Reset at |
|---|---|---|---|---|
| offset_up | 20 | -10 | DAC +0.5 LSB per step | none |
| offset_down | -10 | 20 | DAC -0.5 LSB per step | none |
| low_gain | 30 | 5 | stage-1 OTA 60 dB | none |
| low_gain_reset | -5 | -30 | stage-1 OTA 60 dB | 1500 cycles into measuring |

## Results

In `signoff sim signoff/naiadc.toml logic_bench --corner tt` at commit bcd47e7, all four
cases passed (failures = 0, 11 s of CPU). The unrounded weights were within 0.072 LSB per
step of the model's true weights in every case, and the stored weights within 0.31 LSB
(offset_up, W(3), against 0.3 + 0.125 LSB allowed). In the reset case calibration ended
311.5 us into the run, against 230 us in a run without a second reset.

The same bench on a scratch copy with tests/faults/calibration_offset_once.patch applied
gave failures = 65.
