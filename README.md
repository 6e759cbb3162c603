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

mdac1, the stage-1 MDAC core, is drawn in Magic (doc/mdac1_layout.md) and signed off on its
own in signoff/mdac1.toml: DRC, LVS, capacitance extraction and its loop on the extracted
netlist. The benches of signoff/naiadc.toml still run mdac1's schematic: on the extracted
netlist the converter's record stopped at tt and the benches took longer than CI allows
(signoff/pending, naiadc_extracted). The model does not exist yet. Limits are the
specification's; rows marked pending stand in `signoff/pending` with their reasons. Each
figure names its run: CI 16d0ca4 is a clean-clone `.ci/run` of this landing with an empty
HOME (50.7 minutes on 8 cores; mdac1.toml SIGNOFF PASS; naiadc.toml SIGNOFF FAIL on one item, the offset row below, which was not yet in `signoff/pending`), CI acd8458 is the
clean-clone run of the previous landing, whose circuits differ from these only where a row
says so, and the others are `signoff` runs made while this landing was built.

| Row | Limit | Figure | Source, run |
|---|---|---|---|
| Stage-1 loop phase margin, extracted | at least 60 deg | 86.9 deg (ff_cold) to 90.7 deg (ss_cold); output common mode within 2.9 mV of VCM | extracted, mdac1.toml, CI 16d0ca4 |
| Stage-1 CMFB and booster loops | at least 60 deg | 67.5 deg (ff_cold) | extracted, mdac1.toml, CI 16d0ca4 |
| mdac1 DRC, LVS, extraction, planted layout fault | no error, match, caught | no DRC error, LVS match, 6222 fF of wiring, fault caught by DRC; SIGNOFF PASS | mdac1.toml, CI 16d0ca4 |
| Code error, 16 conversions of a 1.25 MHz sine, tt | at most 2 LSB | 0.596 LSB; stage-1 output common mode 3.4 mV from VCM at the first counted conversion | schematic, converter, CI 16d0ca4 |
| Code error, same record, every corner | at most 2 LSB | tt 0.596, ss_hot 0.920, ff_cold 1.216 LSB; ss_cold stopped from both starts, pending with three recorded attempts | schematic, converter, CI 16d0ca4; doc/attempts/converter_code_error |
| Power from VDDA and the references, tt | at most 7 mW | 3.81 mW | schematic, converter, CI 16d0ca4 |
| Converter on the extracted mdac1, tt, from zero volts | at most 2 LSB | 0.97 LSB, 4.93 mW, with a 30 uA stage-1 bias that was not kept; stage-1 common mode +34 mV from VCM at the first counted conversion | extracted, the previous landing's record settings (from zero volts, trtol 7) run by hand on the circuits of cedaeea with weights from a `signoff sim` run of b77d8dd, 4082 s of CPU |
| Stage-1 residue settling | at most 0.1 % of full scale | schematic 0.058 % (ss_cold), 0.038 % (ss_hot), 0.0061 % (tt); extracted 0.043 % at tt and 0.214 % at ss_cold, pending as naiadc_extracted | schematic, mdac1_settle, CI 16d0ca4; extracted, `signoff sim` of b77d8dd |
| Stage-1 loop in naiadc.toml, schematic; CMFB and booster loops | at least 60 deg | 88.0 deg (ff_cold); 63.5 deg (ff_cold) | schematic, mdac1_loop, CI 16d0ca4 |
| Stage-2 loop, inner loops | at least 60 deg | 82.5 deg (ff_cold), 65.8 deg (ss_cold) | schematic, mdac2_loop, CI 16d0ca4 |
| 1.5-bit stage loop, inner loops | at least 60 deg | 78.9 deg (ss_hot), 67.6 deg (ff_cold) | schematic, mdac3_loop, CI 16d0ca4 |
| Comparator offset sigma, 30 fixed-seed samples, tt | at most 15 mV | 7.94 mV | schematic, comparator_offset, CI 16d0ca4 |
| Bias current after a supply ramp | at least 10 uA | 13.9 uA (ss_cold) | schematic, bias_startup, CI 16d0ca4 |
| Bias start-up time | at most 2000 ns | 45 ns (ss_hot) | schematic, bias_startup, CI 16d0ca4 |
| Model SNDR, DNL, agreement; logic bench and flow | | pending: model, calibration sequencer and flow not built | |
| Reset test of the logic (Icarus) | no unknown output | 0 | logic_reset, CI 16d0ca4 |

The plan's block budgets are held as project rows in the same configuration:

| Row | Limit | Figure | Source, run |
|---|---|---|---|
| Stage-1 MDAC offset sigma, 30 fixed-seed samples, referred to the input, tt | at most 2.33 mV | 2.34 mV, pending; 2.25 mV before the reference capacitor, 1.79 to 3.73 mV over the four corners; 1.84 mV on the extracted mdac1 | schematic, mdac1_offset, CI 16d0ca4; `signoff sim` of b77d8dd; extracted, of 14f96dd |
| Stage-1 sampling switch Ron, 0.26 to 0.94 V | below 100 ohm | 72.1 ohm (ss_hot) | schematic, switch_ron, CI 16d0ca4 |
| Smallest mid-rail switch (3 um) Ron at VCM | below 1 kohm | 333 ohm (ss_hot); 287 ohm at ss_cold, 1.14 V | schematic, switch_ron, CI 16d0ca4 |
| Switch stress below VDDA + 10 % | margin at least 0 | 34.9 mV (ff_cold) | schematic, switch_stress, CI 16d0ca4 |
| Switch junction forward bias | at most 200 mV | 132 mV (ss_cold) | schematic, switch_stress, CI 16d0ca4 |
| Phase gap at ss_hot | at least 1.5 ns | 1.87 ns | schematic, clock_gen_timing, CI 16d0ca4 |
| Amplification window | at least 22 ns | 22.6 ns (ss_hot) | schematic, clock_gen_timing, CI 16d0ca4 |

The crossings of the corners (ss at -20 C with bcs passives, ff at 85 C and 1.14 V with wcs
and with bcs passives, tt with wcs and with bcs passives) pass every judged row except
mdac1_loop at ss_cold_bcs, whose operating point is not found (doc/crossings.md).

The CMFB now takes its reference from a replica of the OTA's folding branch, decoupled by
100 fF x scale of MIM; mdac1's own loop bench puts the output common mode within 2.9 mV of
VCM at every corner, against -27.7 mV at ss_cold before. doc/record_tt.png, drawn by
scripts/plot_record.py from a `signoff sim` run of a795978, shows the codes of the previous
landing's tt record and their error.

## Run times

Every bench prints the CPU of its decks from ngspice's own count (`rusage`): the converter as
state_cpu_s, weights_cpu_s, record_cpu_s and their sum, converter_cpu_s, and every deck bench
in its run log, which `python3 scripts/cpu_table.py build/signoff/naiadc/spec` sums per bench
and corner. The figures below come from runs that shared the machine with six to ten other
simulations, so they are high.

| Bench | CPU | Budget | Run |
|---|---|---|---|
| Converter, tt, schematic: state, weights, record | 9 + 364 + 1978 = 2351 s (3021 s in CI acd8458) | 1500 s | CI 16d0ca4 |
| Converter, ff_cold, schematic | 2325 s (2851 s in CI acd8458) | 1500 s | CI 16d0ca4 |
| Converter, tt, extracted mdac1: weights | 922 s (steps of at most 0.5 ns) | | `signoff sim` of b77d8dd |
| Converter record, tt, held start, schematic, first 310 ns | 499 s, of which 108 s operating point | | trial deck, doc/attempts/converter_cpu |
| Stage-1 MDAC offset, 30 samples, tt | 831 s schematic, 1765 s extracted | 900 s | `signoff sim` of b77d8dd and 14f96dd |
| mdac1_settle, tt and ss_cold, extracted | 2592 and 2914 s | 40 min for all other benches together | `signoff sim` of b77d8dd |
| mdac1.toml: DRC, LVS, extraction, layout fault; loop at four corners | 21, 9, 9 and 24 s of wall time; 354 s of CPU | | CI 16d0ca4 |
| Converter, ss_hot, schematic | 2434 s | 1500 s | CI 16d0ca4 |
| Whole `.ci/run` on 8 cores | 50.7 min (62 min in CI acd8458) | 30 min aimed, 120 min limit | CI 16d0ca4 |

The converter misses its budget by about half and stands in `signoff/pending`
(converter_cpu, doc/attempts/converter_cpu). The record of this landing starts from every
stage's held operating point and counts from the third conversion instead of the eighth; if
that record stops, it runs again from zero volts as before.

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
