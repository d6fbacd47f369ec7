PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys
IVERILOG ?= iverilog

# SEQUENCER
build/syn/sequencer.v: rtl/sequencer.sv syn/synth.tcl
	mkdir -p build/syn
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l build/syn/synth.log -c syn/synth.tcl

build/syn/sequencer.spice: build/syn/sequencer.v syn/netlist_spice.py
	$(PYTHON) syn/netlist_spice.py --pdk-root $(PDK_ROOT) build/syn/sequencer.v $@

build/syn/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/syn
	$(IVERILOG) -g2012 -o $@ rtl/sequencer.sv
