# Python model of the macro

MODEL_OUT = build/model
MODEL_CORNERS = tt ss ff sf fs

# signoff's parallel runs; run the signoff targets without make -j to keep within MODEL_JOBS
MODEL_JOBS ?= 2
MODEL_SIM = signoff sim signoff/sram16x16.toml
MODEL_SAMPLES = 50

.PHONY: model-cell model-vmin model-ncurve-supply model-yield model-test

# Bit-cell margins: block runs without mismatch, then 50-sample transistor runs

MODEL_CELL = $(MODEL_OUT)/cell
MODEL_CELL_CODE = sram16x16/cellmodel.py sram16x16/margins.py sram16x16/post_margins.py benches/ncurve.sp
MODEL_SENSITIVITIES = $(patsubst %,$(MODEL_CELL)/sens_%.csv,$(MODEL_CORNERS))
MODEL_SUPPLIES = 0.7,0.8,0.9,1.1,1.32
MODEL_SWEEP = $(MODEL_OUT)/ncurve_supply/spec/values.csv
MODEL_VMIN_RUNS = $(foreach model,vt all,$(patsubst %,$(MODEL_OUT)/vmin/$(model)_%/spec/values.csv,$(MODEL_CORNERS)))

model-cell: $(MODEL_CELL)/vmin.md

$(MODEL_CELL)/sens_%.csv: $(call leaf_netlist,bitcell) $(MODEL_CELL_CODE) signoff/sram16x16.limits.toml
	@mkdir -p $(@D)
	PYTHONPATH=. $(PYTHON) -m sram16x16.cellmodel run $* $@

$(MODEL_CELL)/vmin.md: $(MODEL_SENSITIVITIES)
	PYTHONPATH=. $(PYTHON) -m sram16x16.cellmodel table $@ $^

# 50 samples at each model's Vmin (runs vt_CORNER and all_CORNER). signoff sim exits non-zero when
# a sample misses the 0.9 V rows, which is expected near Vmin, so a run is judged by the check of its
# values.csv, which needs all 50 samples of every row.
define MODEL_VMIN_RUN
$(MODEL_OUT)/vmin/$(1)_$(2)/spec/values.csv: $(MODEL_CELL)/sens_$(2).csv
	@rm -rf $(MODEL_OUT)/vmin/$(1)_$(2)
	vmin=$$$$(PYTHONPATH=. $(PYTHON) -m sram16x16.cellmodel vmin $$< --model $(1)) && \
	{ $(MODEL_SIM) ncurve --corner $(2) --at vdd=$$$$vmin --samples $(MODEL_SAMPLES) \
		--out $(MODEL_OUT)/vmin/$(1)_$(2) -j $(MODEL_JOBS) || true; }
	@test -s $$@ || { echo "model-vmin: no values from the run $(1)_$(2)"; exit 1; }
endef
$(foreach model,vt all,$(foreach corner,$(MODEL_CORNERS),$(eval $(call MODEL_VMIN_RUN,$(model),$(corner)))))

$(MODEL_SWEEP): $(call leaf_netlist,bitcell) benches/ncurve.sp
	@rm -rf $(MODEL_OUT)/ncurve_supply
	-$(MODEL_SIM) ncurve --corner $(shell echo $(MODEL_CORNERS) | tr ' ' ,) --at vdd=$(MODEL_SUPPLIES) \
		--samples $(MODEL_SAMPLES) --out $(MODEL_OUT)/ncurve_supply -j $(MODEL_JOBS)
	@test -s $@ || { echo "model-ncurve-supply: no values from the sweep"; exit 1; }

model-vmin: $(MODEL_CELL)/vmin.md $(MODEL_VMIN_RUNS) $(MODEL_SWEEP)
	PYTHONPATH=. $(PYTHON) -m sram16x16.cellmodel check $(MODEL_OUT)/vmin/check.md \
		--model $(MODEL_SENSITIVITIES) --runs $(MODEL_VMIN_RUNS) $(MODEL_SWEEP)

model-ncurve-supply: $(MODEL_SENSITIVITIES) $(MODEL_SWEEP)
	$(PYTHON) scripts/plot_model.py ncurve doc/img/ncurve_supply.png --model $(MODEL_SENSITIVITIES) \
		--runs $(MODEL_SWEEP) $(wildcard $(MODEL_VMIN_RUNS))

# Trimmed offset yield: raw offsets of a trim run (MODEL_TRIM_VALUES) and the step tables

MODEL_TRIM_VALUES ?= $(MODEL_OUT)/trim_dev/spec/values.csv

model-yield: sense-steps
	PYTHONPATH=. $(PYTHON) -m sram16x16.offsetmodel $(MODEL_TRIM_VALUES) --steps build/sense --out $(MODEL_OUT)/yield
	$(PYTHON) scripts/plot_model.py offset doc/img/offset_histogram.png --dies $(MODEL_OUT)/yield \
		--values $(MODEL_TRIM_VALUES)

model-test:
	PYTHONPATH=. $(PYTHON) -m pytest -v tests/test_cellmodel.py tests/test_offsetmodel.py
