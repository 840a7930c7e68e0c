PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/rtl/keepalive_cosim.vvp

.PHONY: all netlists rtl test pattern clean

all: netlists rtl

netlists: $(NETLISTS)

rtl: $(COSIM)

# xschem needs a writable ~/.xschem, and runs started together can drop the netlist
# unless undo is kept in memory
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/gates/*)
	@mkdir -p build/netlist build/home/.xschem
	cd xschem && HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist \
		--tcl 'set undo_type memory; set top_is_subckt 1' $*.sch >$(CURDIR)/build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/netlist/$*.log; exit 1; }

$(COSIM): rtl/keepalive.sv rtl/keepalive_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test: all
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest
	$(PYTHON) -m pytest -q tests

pattern: all
	signoff sim signoff/linebuf.toml pattern --corner tt

clean:
	rm -rf build
