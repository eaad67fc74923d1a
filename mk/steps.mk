# Step settings: readwrite's figures and CPU time for each variant of scripts/gen_benches.py

STEP_VARIANTS = capped_1e-4 capped_1e-3 tmax250p_1e-3 tmax500p_1e-3 tmax500p_gear_1e-3 free_1e-4 \
	free_trtol1_1e-3 tmax200p_gear_1e-3 tmax150p_tol_1e-3 tmax200p_tol_1e-3
STEP_RUNS = $(foreach variant,$(STEP_VARIANTS),build/steps/$(variant)_tt.done build/steps/$(variant)_ff.done)

.PHONY: step-compare
step-compare: $(STEP_RUNS)
	$(PYTHON) scripts/step_table.py build/steps $(STEP_VARIANTS)

build/steps/readwrite_%.sp: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py steps build/steps

# Run one variant at tt, 0.9 V or ff, 1.32 V, timing the CPU of the whole run. A variant that misses a
# row still counts: its figures go in the table, and a run that did not finish fails there.
build/steps/%_tt.done: build/steps/readwrite_%.sp | macro leaves
	-/usr/bin/time -f "%U %S" -o build/steps/$*_tt.cpu signoff sim signoff/sram16x16.toml readwrite \
		-D readwrite_deck=build/steps/readwrite_$*.sp --corner tt --out build/steps/$*_tt -j 1
	@touch $@

build/steps/%_ff.done: build/steps/readwrite_%.sp | macro leaves
	-/usr/bin/time -f "%U %S" -o build/steps/$*_ff.cpu signoff sim signoff/sram16x16.toml readwrite \
		-D readwrite_deck=build/steps/readwrite_$*.sp --corner ff --at vdd=1.32 --out build/steps/$*_ff -j 1
	@touch $@
