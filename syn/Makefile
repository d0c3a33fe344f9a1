# jontra_ctrl build, run from the repository root (make -f syn/Makefile) or included.
PDK_ROOT   ?= /opt/pdk
STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIB   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_CELLS := $(STDCELL)/spice/sg13g2_stdcell.spice
PYTHON     ?= python3

.PHONY: ctrl ctrl-logic

ctrl: build/logic/jontra_ctrl.vvp build/syn/jontra_ctrl.spice

# RTL for d_cosim, with jontra_ctrl as the only top module
build/logic/jontra_ctrl.vvp: rtl/jontra_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s jontra_ctrl -o $@ $<

build/logic/jontra_ctrl_tb.vvp: rtl/jontra_ctrl.sv tests/logic/jontra_ctrl_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s jontra_ctrl_tb -o $@ $^

ctrl-logic: build/logic/jontra_ctrl_tb.vvp
	vvp -n $<

# Synthesis on the typical liberty, then the cell-level SPICE subcircuit
build/syn/jontra_ctrl.v: rtl/jontra_ctrl.sv syn/jontra_ctrl.ys
	mkdir -p $(@D)
	ln -sf $(CTRL_LIB) build/syn/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l build/syn/jontra_ctrl_yosys.log -s syn/jontra_ctrl.ys
	grep -E "cells$$|Chip area" build/syn/jontra_ctrl_stat.txt

build/syn/jontra_ctrl.spice: build/syn/jontra_ctrl.v syn/netlist_spice.py
	$(PYTHON) syn/netlist_spice.py $< $(CTRL_CELLS) $@
