# naiadc

naiadc is a 10-bit, 20 MS/s pipelined ADC for the receive channel of a wearable ultrasound
patch, built in IHP SG13G2 on sg13_lv devices at VDDA = 1.2 V (1.14 to 1.26 V, -20 to 85 C).
Its front stage is a domain-extended 2.5-bit stage whose nine sub-DAC code weights are
measured through the back end and loaded into the correction logic.

```
vinp,vinn -> bootstrap switches -> stage 1 (DE 2.5 b, G = 4, 9 codes) -> stage 2 (2.5 b, G = 4, 7 codes)
          -> stages 3, 4, 5 (1.5 b, G = 2) -> 3-bit flash (thresholds lowered by fine[1:0])
27 comparator bits -> naiadc_digital: align, count, add W(d1) -> code[9:0], ovf, unf, valid
                                       fine[1:0] -> flash
clk -> clock_gen -> ph1, ph1e, ph1d, ph2, ph2e, ph2d, stb1, stb2      bias_gen -> five 20 uA sinks
```

Full scale is +-Vref differential with Vref = VREFP - VREFN = VDDA/2. The bench supplies VDDA,
VREFP = 3/4 VDDA, VREFN = 1/4 VDDA, VCM = VDDA/2 and the clock.

## Results

Every figure is from the schematic: mdac1 is not drawn yet, so nothing is extracted, and the
model does not exist yet. Figures come from the run logs of one run of `.ci/run` on a clean
clone of commit acd8458 (four corners unless a corner is named), unless another run is named.
Limits are the specification's; rows marked pending stand in `signoff/pending` with their
reasons.

| Row | Limit | Figure | Source, run |
|---|---|---|---|
| Code error, 16 conversions of a 1.25 MHz sine, tt | at most 2 LSB | 0.60 LSB | schematic, converter |
| Code error, same record, every corner | at most 2 LSB | tt 0.60, ff_cold 1.26 LSB; at ss_hot and ss_cold the record deck stopped at 364 ns; pending | schematic, converter |
| Power from VDDA and the references, tt | at most 7 mW | 3.58 mW | schematic, converter |
| Stage-1 residue settling, 22 ns after ph2 rises | at most 0.1 % of full scale | 0.062 % (ss_cold, in 1122 s of CPU: `signoff sim` run of bd3e0b1, after the CI run timed out there); 0.043 % at ss_hot | schematic, mdac1_settle |
| Stage-1 loop phase margin, on mdac1 itself | at least 60 deg | 88.0 deg (ff_cold), output common mode within 2.9 mV of VCM at every corner; the row is for the extracted netlist, pending | schematic, mdac1_loop |
| Stage-1 CMFB and booster loops | at least 60 deg | 63.6 deg (ff_cold) | schematic, mdac1_loop |
| Stage-2 loop, inner loops | at least 60 deg | 82.5 deg (ff_cold), 65.8 deg (ss_cold) | schematic, mdac2_loop |
| 1.5-bit stage loop, inner loops | at least 60 deg | 78.9 deg (ss_hot), 67.5 deg (ff_cold) | schematic, mdac3_loop |
| Comparator offset sigma, 30 fixed-seed samples, tt | at most 15 mV | 7.94 mV | schematic, comparator_offset |
| Bias current after a supply ramp | at least 10 uA | 13.9 uA (ss_cold) | schematic, bias_startup |
| Bias start-up time | at most 2000 ns | 45 ns (ss_hot) | schematic, bias_startup |
| Model SNDR, DNL, agreement; logic bench and flow | | pending: model, calibration sequencer and flow not built | |
| Reset test of the logic (Icarus) | no unknown output | 0 | logic_reset |

The plan's block budgets are held as project rows in the same configuration:

| Row | Limit | Figure | Source, run |
|---|---|---|---|
| Stage-1 sampling switch Ron, 0.26 to 0.94 V | below 100 ohm | 72.1 ohm (ss_hot) | schematic, switch_ron |
| Smallest mid-rail switch (3 um) Ron at VCM | below 1 kohm | 333 ohm (ss_hot); 287 ohm at ss_cold, 1.14 V | schematic, switch_ron |
| Stage-1 sampling switch Ron at VCM, ss_cold, 1.14 V | | 59.9 ohm | schematic, switch_ron |
| Switch stress below VDDA + 10 % | margin at least 0 | 34.9 mV (ff_cold) | schematic, switch_stress |
| Switch junction forward bias | at most 200 mV | 132 mV (ss_cold) | schematic, switch_stress |
| Phase gap at ss_hot | at least 1.5 ns | 1.87 ns | schematic, clock_gen_timing |
| Amplification window | at least 22 ns | 22.6 ns (ss_hot) | schematic, clock_gen_timing |

The stage-1 weights measured through the calibration port at tt are -510.48, -383.29,
-255.74, -127.97, 0, 127.98, 255.75, 383.31 and 510.51 LSB for codes -4 to +4, and the
stage-1 output common mode at the first counted conversion is 1.3 mV from VCM at tt and
-15.5 mV at ff_cold. doc/record_tt.png, drawn by scripts/plot_record.py from the record of a
`signoff sim signoff/naiadc.toml converter --corner tt` run of commit a795978 (the same
circuit, the same 16 codes), shows the codes and their error. The stage-1 summing-node reset
switch is now 48 um wide. At 2 um it made the converter sample about 1 ns before ph1e fell,
which gave 4.05 LSB of code error at tt (stage-1 sampling delay note).

## Run times

The converter bench prints the CPU of each of its decks from ngspice's own count
(state_cpu_s, weights_cpu_s, record_cpu_s and their sum, converter_cpu_s). The deck benches
print none yet. The CI run below shared the machine with other simulations, so its times are
high.

| What | Time | Budget | Run |
|---|---|---|---|
| Converter bench, tt: state deck, weight deck, record | 8 + 578 + 2435 = 3021 s of CPU | 1500 s | CI run of acd8458 |
| Converter bench, ff_cold | 2851 s of CPU | 1500 s | CI run of acd8458 |
| Spec check of naiadc (all benches, four corners, in parallel) | 3920 s | | CI run of acd8458 |
| Whole `.ci/run` on 8 cores | about 70 min | 30 min aimed, 120 min limit | CI run of acd8458 |

The converter misses its budget by a factor of two and stands in `signoff/pending`. That CI
run ended SIGNOFF FAIL for naiadc, because mdac1_settle at ss_cold had not finished after
30 minutes. The bench now has 60 minutes; alone at ss_cold it took 1122 s of CPU (`signoff
sim` run of bd3e0b1), but the change was not yet tried in a whole CI run.

## Getting started

Two commands set everything up. `signoff`, the project's sign-off command, must be on the
path: it is a tool the project needs and does not ship. Only a last line of `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf, draws mdac1 in Magic, builds the logic for ngspice's d_cosim, and runs the converter at the typical corner, printing its 16 codes |
| `make check` | the tests (`pytest`), then `signoff run`, whole, on each configuration in signoff/ (mdac1.toml, naiadc.toml); this is what `.ci/run` calls |

Two more targets are not part of CI: `make crossings` runs each block's shortest bench at the
corner crossings (doc/crossings.md), and `make doc/mdac1_layout.png` redraws the layout
picture from the built GDS.

The tools are those of the chip machine: ngspice 45 with the kit's OSDI models, xschem, Magic,
Netgen, KLayout (with its Python module), Icarus Verilog, Verilator, Tcl and Python 3 with
numpy and pytest (and matplotlib for the datasheet's plot). `.ci/run` installs the Python
packages and checks that the tools are present.

## Tree

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| layout/ | the Magic script that draws mdac1 and its amplifier procedures |
| spice/ | mdac1 and its select cell, the stages, the flash, the top and its supply decoupling; spice/wires/ holds the estimated wire loads |
| benches/ | one ngspice deck for each bench |
| rtl/ | naiadc_digital and its d_cosim wrapper |
| scripts/ | the converter and reset benches and the crossing runs (Tcl), the record analysis and the CPU table (Python, numpy), the netlister, the layout picture |
| signoff/ | the configurations (naiadc of kind models, mdac1 of kind analog), the locked limits (copies, never edited) and the pending list |
| tests/ | pytest tests, digital testbenches, tests/cases/, tests/faults/ (the planted booster and layout faults) |
| doc/ | design review table, failure notes and attempt records, layout, crossings and converter settings notes, datasheet |
