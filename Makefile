# sram16x16 build

export PDK ?= ihp-sg13g2
PYTHON ?= python3
XSCHEM_NETLIST = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem

LEAVES = bitcell precharge wdrv sa trim doutlat predec rowdrv timing
LEAF_NETLISTS = $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all leaves
all: leaves macro

leaves: $(LEAF_NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM_NETLIST) $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

include $(wildcard mk/*.mk)

# The top cell's netlist: own SPICE levels and ctrl, leaf cells apart
MACRO_SPICE = spice/wireload.sp spice/array.sp spice/rowdec.sp spice/column.sp spice/sram16x16.sp build/spice/ctrl.sp

.PHONY: macro
macro: build/spice/sram16x16.sp

build/spice/sram16x16.sp: $(MACRO_SPICE)
	@mkdir -p build/spice
	cat $(MACRO_SPICE) > $@

spice/array.sp spice/rowdec.sp spice/sram16x16.sp: scripts/gen_netlists.py
	$(PYTHON) scripts/gen_netlists.py

benches/readwrite.sp benches/march.sp benches/power.sp: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py
