# naiadc_digital in the stock flow

naiadc_digital goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
ihp-sg13g2) with its own design configuration in flow/. scripts/logic_flow.tcl runs the flow in
a folder under build/ (or $SIGNOFF_DIR), from SystemVerilog through Yosys's slang front end to
the routed, filled and extracted layout. It then times the result at the slow and fast library
corners on the extracted parasitics and reads the router's last violation count.

## Settings

| Setting | Value | Why |
|---|---|---|
| Clock | 50 ns on clk | 20 MHz. Both edges are used, so half-cycle paths have 25 ns |
| Input and output delay | 10 ns (20 % of the period) | as in the flow's own designs |
| Derate | 0.95 early, 1.05 late | the project's 5 % on every cell and net delay |
| CORNERS | slow fast | the flow repairs both library corners, not the typical one alone |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.65 | |
| MAKE_TRACKS (flow/tracks.tcl) | Metal1 to Metal5 at 0.48 um in x and 0.42 um in y | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL (flow/fastroute.tcl) | layer adjustment 0.3 | |

The two routing settings cut global routing from 280 s to 45 s and detailed routing from
766 s to 331 s (elapsed, 2 cores) against a first run with the platform's own tracks.

NUM_CORES comes from `nproc`, or from the environment where it is set. A run without HOME gets
one in its own folder. `tclsh scripts/logic_flow.tcl --logs DIR` prints the figures again from
an earlier run's logs without running the flow.

## Results

In `signoff sim signoff/naiadc.toml logic_flow --corner tt` at commit bcd47e7 with
NUM_CORES=2 and an empty HOME, the design had 2325 cells and routed with no violation.

| Figure | Value |
|---|---|
| setup_slack_slow_ns | 12.80 |
| hold_slack_slow_ns | 0.255 |
| setup_slack_fast_ns | 14.18 |
| hold_slack_fast_ns | 0.105 |
| drc_violations | 0 |
| cpu_s | 973 |

The worst setup path runs from a flash input (comp[23]) through the bubble correction and count
to a falling-edge register, in half a period. The worst hold paths are register to register
in the alignment chain, where the flow's hold repair stops near its 0.1 ns margin.
