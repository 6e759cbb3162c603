# naiadc build and checks

export PDK ?= ihp-sg13g2
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

LEAVES := $(basename $(notdir $(wildcard xschem/*.sym)))

.PHONY: all views netlist layout ties cosim model model-sweeps convert test signoff check crossings clean

# every view, then one conversion at the typical corner
all: convert

views: netlist cosim model build/mdac1/mdac1.spice build/mdac1/mdac1_estimated.spice layout

netlist: $(LEAVES:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

# mdac1 with every subcircuit it instantiates, for its own configuration
MDAC1_LEAVES := ota booster_n booster_p cmfb bootstrap_switch dac_half dac_half_wide

build/mdac1/mdac1.spice: spice/mdac1.spice $(MDAC1_LEAVES:%=build/xschem/%.spice)
	mkdir -p build/mdac1
	cat $^ > $@

# mdac1's schematic with its own wire estimate, for the benches of naiadc.toml (generated)
build/mdac1/mdac1_estimated.spice: spice/mdac1.spice spice/wires/mdac1_wires.spice
	mkdir -p build/mdac1
	sed '/^\.ends mdac1$$/i xwires sump sumn c1p c1n vss mdac1_wires' spice/mdac1.spice > $@
	grep -q '^xwires ' $@
	cat spice/wires/mdac1_wires.spice >> $@

# mdac1 drawn by one Magic script, then the rppd markers that Magic leaves out. Magic exits 0
# after a failed script, so its log is searched. The environment's PDK may name another kit.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/gds/mdac1.gds

build/gds/mdac1.gds: layout/mdac1.tcl layout/mdac1_amplifiers.tcl layout/mark_resistors.py
	mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mdac1.tcl < /dev/null > mdac1.log 2>&1
	! grep -E '^Error|no metal4 track' build/gds/mdac1.log
	test -s $@
	$(KLAYOUT_PYTHON) layout/mark_resistors.py $@

# LU.b on every part of each NMOS diffusion, which the kit's deck tests only per shape
ties: build/gds/mdac1.gds scripts/substrate_ties.py
	$(KLAYOUT_PYTHON) scripts/substrate_ties.py $<

doc/mdac1_layout.png: build/gds/mdac1.gds scripts/plot_layout.py
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $< $@

# logic for d_cosim; the library generator names its output after the first .v file
cosim: build/cosim/naiadc_digital_cosim.so

build/cosim/naiadc_digital_cosim.so: rtl/naiadc_digital_cosim.sv rtl/naiadc_digital.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/naiadc_digital_cosim.sv build/cosim/naiadc_digital_cosim.v
	cd build/cosim && ngspice vlnggen naiadc_digital_cosim.v ../../rtl/naiadc_digital.sv > vlnggen.log 2>&1
	sed -n 2p build/cosim/naiadc_digital_cosim_obj_dir/inputs.h | grep -q 'VL_DATA(,sense,28,0)'
	test "$$(grep -c VL_DATA build/cosim/naiadc_digital_cosim_obj_dir/inputs.h)" = 2
	test -f $@

# the real-number model with the logic, in Verilator
MODEL_SOURCES := model/naiadc_model_pkg.sv model/naiadc_stage1.sv model/naiadc_stage2.sv \
	model/naiadc_stage_1p5.sv model/naiadc_flash.sv model/naiadc_model.sv

model: build/model/bench

build/model/bench: $(MODEL_SOURCES) rtl/naiadc_digital.sv model/naiadc_model_bench.sv
	rm -rf build/model/obj_dir $@ && mkdir -p build/model
	verilator --binary -j 1 -O2 -Wno-fatal -Wno-lint -Wno-style --Mdir build/model/obj_dir \
	    --top-module naiadc_model_bench $^ -o bench > build/model/verilator.log 2>&1
	cp build/model/obj_dir/bench $@

# longer model sweeps (SNDR against frequency, amplitude and 20 mismatch seeds) from the
# parameter file of a model bench run, recorded in doc/model_sweeps.md
MODEL_PARAMS ?= build/signoff/naiadc.sim.model/spec/model/tt/params.txt
MODEL_RUN ?= the model bench run in build/signoff

model-sweeps: model
	tclsh scripts/model_sweeps.tcl $(MODEL_PARAMS) doc/model_sweeps.md "$(MODEL_RUN)"

convert: views
	signoff sim signoff/naiadc.toml converter --corner tt
	cat build/signoff/naiadc.sim.converter/spec/converter/tt/record.txt

test: views ties
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/; both run even when the first fails
signoff: views
	status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# each block's shortest bench at the corner crossings, outside CI (some 25 minutes of CPU, two runs at a time)
crossings: views
	tclsh scripts/crossings.tcl

clean:
	rm -rf build spec
