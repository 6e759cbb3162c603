# naiadc

naiadc is a 10-bit, 20 MS/s pipelined ADC for the receive channel of a wearable ultrasound
patch, built in IHP SG13G2 on sg13_lv devices at VDDA = 1.2 V (1.14 to 1.26 V, -20 to 85 C).
Its front stage is a domain-extended 2.5-bit stage whose nine sub-DAC code weights the logic
measures through the back end after every reset and adds in its correction adder.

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

mdac1, the stage-1 MDAC core, is drawn in Magic (doc/mdac1_layout.md) and signed off on its
own in signoff/mdac1.toml: DRC, LVS, capacitance extraction and its loop on the extracted
netlist. The benches of signoff/naiadc.toml run mdac1's schematic with its own wire estimate
(spice/wires/mdac1_wires.spice): on the extracted netlist the converter's record stopped at
tt, the stage-1 residue misses its 0.1 % limit at ss_cold and at ss_hot, and the benches took
longer than CI allows (signoff/pending, naiadc_extracted). The real-number model
(doc/model.md) takes its parameters from block benches at each corner, and the calibration
sequencer (doc/calibration.md) runs on it. Limits are the specification's;
rows marked pending stand in `signoff/pending` with their reasons. Each figure names its run:
CI c2eba29 is a clean-clone `.ci/run` with an empty HOME and the locked limits beside the
clone (69.4 minutes on 8 cores; pytest 100 passed and one listed miss; mdac1.toml SIGNOFF PASS;
naiadc.toml SIGNOFF FAIL, its spec group OPEN with every failing row pending, and its faults
group failed on the stage-1 bias fault, whose model bench stopped at ss_cold; the commits
after it mend that bench, see below), and the others are `signoff sim` runs made while this
landing was built. CI 83194fb is such a run after the OTA's substrate tie row and the loop
bench's KLU solver (47 minutes on 8 cores; pytest 102 passed and one listed miss; mdac1.toml
SIGNOFF PASS; naiadc.toml SIGNOFF OPEN, 30 of 34 spec items passed with the other four
pending, faults 3 of 3), and the mdac1 layout rows cite it.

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

The plan's block budgets and the model's calibration figures are held as project rows in the
same configuration:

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

The planted faults, each a patch applied to a copy: a booster compensation capacitor with
a misplaced decimal point (caught by mdac3_inner_loops), the bus lines of the mdac1 layout
drawn too close (caught by DRC in mdac1.toml), the calibration offset taken once per step
(caught by logic_bench, 65 failures in a `signoff sim` of bcd47e7), and the stage-1 output of
the bias generator a tenth of its width (model_sndr). In CI c2eba29 the last made model_sndr
miss at tt, ss_hot and ff_cold (51.9, 50.8 and 52.9 dB), but the model bench stopped at
ss_cold on a guard that took the starved amplifier's 2.4 mV step for a broken deck, so
signoff did not count the fault caught. 8c7f941 mends the guard (doc/failures/model_step_guard.md).
On a clean clone of 8c7f941, `signoff run signoff/naiadc.toml --only faults` ran the patched
copies: with the bias fault the model bench now gave figures at every corner, model_sndr
51.87 (tt), 50.76 (ss_hot), 51.02 (ss_cold) and 52.95 dB (ff_cold), all below 56 dB, and the
calibration fault gave 65 logic_bench failures. Its verdict was not reached in this session,
because the same command also reruns the intact deck benches, which had not finished when the
session ended; the whole CI was not rerun on 8c7f941.

The crossings of the corners (ss at -20 C with bcs passives, ff at 85 C and 1.14 V with wcs
and with bcs passives, tt with wcs and with bcs passives) pass every judged row except
mdac1_loop at ss_cold_bcs, whose operating point is not found (doc/crossings.md, circuits of
b77d8dd). doc/converter_settings.md compares the converter record's settings with those of
the first landing on the same record, and doc/model_sweeps.md has the model's SNDR against
input frequency, amplitude and 20 mismatch seeds.

## Run times

Every bench prints the CPU of its decks from ngspice's own count (`rusage`): the converter as
state_cpu_s, weights_cpu_s, record_cpu_s, model_cpu_s (the model's characterisation for the
agreement figure) and their sum, converter_cpu_s; the model bench as cpu_s; every deck bench
in its run log, which `python3 scripts/cpu_table.py build/signoff/naiadc/spec` sums per bench
and corner. CPU figures depend on the load: in CI every corner and bench runs at once on the
eight cores.

| Bench | CPU | Budget | Run |
|---|---|---|---|
| Converter, tt: state, weights, record, model characterisation | 8 + 344 + 1707 + 162 = 2221 s | 1500 s | CI c2eba29 |
| Converter, ff_cold | 2153 s | 1500 s | CI c2eba29 |
| Converter, ss_hot, record run again from zero volts | 3084 s | 1500 s | CI c2eba29 |
| Converter, tt, old and new record settings on the same record | 3791 s and 1727 s (no model part) | | `signoff sim` of b0645ed, doc/converter_settings.md |
| Model, per corner: characterisation, calibration, tone, histogram, known-error case | 209 s (ff_cold) to 267 s (ss_cold) | 300 s | CI c2eba29 |
| Model fault (stage-1 bias), model_sndr at four corners | 209 + 199 + 402 + 193 = 1003 s (tt, ss_hot, ss_cold, ff_cold) | 1200 s | faults run of 8c7f941 (below) |
| Comparator offset, 30 samples, tt | 1011 s | 900 s | CI c2eba29 |
| Stage-1 MDAC offset, 30 samples, tt | 634 s schematic; 1765 s extracted | 900 s | CI c2eba29; `signoff sim` of 14f96dd |
| Stage-1 settling, four corners | 3781 s | | CI c2eba29 |
| Loops of mdac1, mdac2 and mdac3, four corners each | 352 s | | CI c2eba29 |
| Switch, clock and bias benches, four corners | 704 s | | CI c2eba29 |
| Logic flow, logic bench | 775 s, 14 s | | CI c2eba29 |
| Everything but the converter, model, model fault and offset benches | about 6000 s with mdac1.toml and the build | 2400 s | CI c2eba29 |
| Whole `.ci/run` on 8 cores | 69.4 min (50.7 min in CI 16d0ca4) | 30 min aimed, 120 min limit | CI c2eba29 |

## Getting started

Two commands set everything up. `signoff`, the project's sign-off command, must be on the
path: it is a tool the project needs and does not ship. Only a last line of `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf, draws mdac1 in Magic, builds the logic for ngspice's d_cosim, and runs the converter at the typical corner, printing its 16 codes |
| `make check` | the tests (`make ties`, the substrate-tie check on the built mdac1, then `pytest`), then `signoff run`, whole, on each configuration in signoff/ (mdac1.toml, naiadc.toml); this is what `.ci/run` calls |

Some targets are not part of CI: `make crossings` runs each block's shortest bench at the
corner crossings (doc/crossings.md), `make model-sweeps` runs the model's longer sweeps from a
model bench run's parameters (doc/model_sweeps.md), and `make doc/mdac1_layout.png` redraws
the layout picture from the built GDS. scripts/plot_model.py and scripts/plot_settling.py
draw the datasheet's other plots from a model bench run and a settling run.

The tools are those of the chip machine: ngspice 45 with the kit's OSDI models, xschem, Magic,
Netgen, KLayout (with its Python module), Icarus Verilog, Verilator, Yosys, OpenROAD with the
stock OpenROAD-flow-scripts at $FLOW_HOME (the logic flow, doc/logic_flow.md), Tcl and
Python 3 with numpy, pytest and matplotlib. `.ci/run` installs the Python packages and checks
that the tools and the flow are present.

## Tree

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| layout/ | the Magic script that draws mdac1 and its amplifier procedures |
| spice/ | mdac1 and its select cell, the stages, the flash, the top and its supply decoupling; spice/wires/ holds the estimated wire loads |
| benches/ | one ngspice deck for each bench |
| rtl/ | naiadc_digital with its calibration sequencer, and its d_cosim wrapper |
| model/ | the real-number model, one module a stage, and its testbench with the logic |
| flow/ | the stock OpenROAD flow's configuration and constraints for the logic |
| scripts/ | the command benches (converter, model, logic bench, logic flow, reset test) and the crossing runs (Tcl), the analysis, model figures, plots and CPU table (Python, numpy), the substrate-tie check (KLayout), the netlister |
| signoff/ | the configurations (naiadc of kind models, mdac1 of kind analog), the locked limits (copies, never edited) and the pending list |
| tests/ | pytest tests, digital testbenches, tests/cases/, tests/faults/ (the planted booster, bias, calibration and layout faults) |
| doc/ | datasheet, design review table, model, calibration and logic-flow pages, failure notes and attempt records, layout, crossings, converter settings and model sweeps notes, plots |
