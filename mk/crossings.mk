# Periphery blocks at the crossings of the supply and temperature ranges: slow and fast process,
# each at 0.9 and 1.32 V and at 0 and 85 C (slow and cold, fast and hot at 0.9 V, ss at 1.32 V, ff at 0.9 V)

CROSSINGS = --corner ss,ff --at vdd=0.9,1.32 --at temp=0,85
CROSSINGS_OUT = build/crossings
CROSSINGS_JOBS ?= 2

.PHONY: periphery-crossings
periphery-crossings: all
	signoff sim signoff/sram16x16.toml timing bitload $(CROSSINGS) --out $(CROSSINGS_OUT)/blocks -j $(CROSSINGS_JOBS)
	signoff sim signoff/sram16x16.toml trim $(CROSSINGS) --samples 4 --out $(CROSSINGS_OUT)/trim -j $(CROSSINGS_JOBS)

# Column and row blocks on their own short benches at the same crossings (outside CI)
BLOCK_BENCHES = precharge wdrv predec

.PHONY: block-crossings
block-crossings: leaves
	signoff sim signoff/sram16x16.toml $(BLOCK_BENCHES) $(CROSSINGS) --out $(CROSSINGS_OUT)/column_row -j $(CROSSINGS_JOBS)
