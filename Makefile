# naiadc build and checks

export PDK ?= ihp-sg13g2
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sym)))

.PHONY: all netlist check clean

all: netlist

netlist: $(LEAVES:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

clean:
	rm -rf build spec
