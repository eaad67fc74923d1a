# sram16x16 build

export PDK ?= ihp-sg13g2
PYTHON ?= python3
XSCHEM_NETLIST = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem

LEAVES = bitcell precharge wdrv sa trim doutlat predec rowdrv timing
LEAF_NETLISTS = $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all leaves
all: leaves

leaves: $(LEAF_NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM_NETLIST) $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

include $(wildcard mk/*.mk)
