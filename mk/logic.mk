# Control logic and logic benches

CTRL_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_CDL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl

.PHONY: ctrl logic-bench flow-ctrl

ctrl: build/ctrl/ctrl_synth.v build/ctrl/ctrl_gl.v build/spice/ctrl.sp

# Synthesise, TMPDIR=/tmp because abc hangs otherwise
build/ctrl/ctrl_synth.v build/ctrl/ctrl_gl.v &: rtl/ctrl.sv scripts/synth_ctrl.tcl $(CTRL_LIBERTY)
	@mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -c scripts/synth_ctrl.tcl

build/spice/ctrl.sp: build/ctrl/ctrl_synth.v scripts/ctrl_spice.py $(CTRL_CDL)
	$(PYTHON) scripts/ctrl_spice.py --cdl $(CTRL_CDL) $< $@

logic-bench:
	$(PYTHON) scripts/logic_bench.py

flow-ctrl:
	scripts/flow_ctrl.sh
