PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/rtl/keepalive_cosim.vvp
STDCELL := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
VENV := build/venv
GDS := build/gds/column.gds

.PHONY: all netlists rtl synth route layout png venv test pattern rules datasheet clean

all: netlists rtl synth layout venv route

netlists: $(NETLISTS)

rtl: $(COSIM)

synth: build/netlist/keepalive.v

# the yosys script reads the typical Liberty from a fixed path in build
build/netlist/keepalive.v: rtl/keepalive.sv rtl/keepalive.ys
	@mkdir -p build/netlist build/rtl
	cp $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/rtl/typ.lib
	yosys -q -l build/netlist/keepalive.log rtl/keepalive.ys

# the stock flow places and routes that netlist. The power testbench simulates the routed block on
# the kit's standard-cell transistors, and the co-simulation's output delay is its clock to awake.
FLOW := build/flow
ROUTED := $(FLOW)/orfs/results/ihp-sg13g2/keepalive/base

route: build/netlist/keepalive.spice build/netlist/keepalive_delay.spice

$(FLOW)/figures.txt: build/netlist/keepalive.v $(wildcard flow/*.*) $(VENV)/installed
	@rm -f $@ build/netlist/keepalive_delay.spice
	@mkdir -p $(FLOW)
	flow/keepalive.sh $(FLOW) build/netlist/keepalive_delay.spice >$@.part
	@mv $@.part $@
	@cat $@

build/netlist/keepalive_delay.spice: $(FLOW)/figures.txt
	@test -s $@ || { echo "flow/keepalive.sh wrote no $@"; exit 1; }
	@touch $@

build/netlist/keepalive.spice: $(FLOW)/figures.txt scripts/keepalive_spice.py scripts/keepalive_spice.tcl
	$(PYTHON) scripts/keepalive_spice.py $(ROUTED)/6_final.v $(ROUTED)/6_final.spef $@ \
		--ports "clk sleep ce seg_1 seg_0 awake_3 awake_2 awake_1 awake_0"

# xschem needs a writable ~/.xschem, and runs started together can drop the netlist
# unless undo is kept in memory
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/gates/*)
	@mkdir -p build/netlist build/home/.xschem
	cd xschem && HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist \
		--tcl 'set undo_type memory; set top_is_subckt 1' $*.sch >$(CURDIR)/build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/netlist/$*.log; exit 1; }

layout: $(GDS)

# the kit's PCells load from KLAYOUT_PATH
$(GDS): layout/column.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz -r $< >build/gds/column.log 2>&1 || { cat build/gds/column.log; exit 1; }
	@test -s $@ || { echo "klayout wrote no $@"; cat build/gds/column.log; exit 1; }

png: $(GDS)
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz -r layout/png.py

$(COSIM): rtl/keepalive.sv rtl/keepalive_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# the post scripts and the tests run in the project's own environment, with pinned packages
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

test: all
	$(VENV)/bin/python -m pytest -q tests

pattern: all
	signoff sim signoff/linebuf.toml pattern --corner tt

rules: venv
	$(VENV)/bin/python layout/rules.py build/gds/column.gds

# the datasheet's curves, from the model testbench's read and the SNM testbenches at tt
DATASHEET := build/datasheet

datasheet: all
	signoff sim signoff/linebuf.toml model --corner tt --out $(DATASHEET)/model
	signoff sim signoff/linebuf.toml snm_read --corner tt --samples 0 --at vdd=1.08 --out $(DATASHEET)/snm_read
	signoff sim signoff/linebuf.toml snm_hold --corner tt --samples 0 --out $(DATASHEET)/snm_hold
	$(VENV)/bin/python scripts/datasheet_plots.py \
		--read $(DATASHEET)/model/spec/model/tt/read.txt \
		--read-snm $(DATASHEET)/snm_read/spec/snm_read/tt_vdd_1.08 \
		--hold-snm $(DATASHEET)/snm_hold/spec/snm_hold/tt

clean:
	rm -rf build
