# Sense amplifier trim steps

SENSE_CORNERS = tt ss ff sf fs
SENSE_CELLS = $(foreach cell,sa trim doutlat,$(call leaf_netlist,$(cell)))
SENSE_CODE = sram16x16/trimsteps.py sram16x16/column.py sram16x16/offset.py sram16x16/spicesession.py

.PHONY: sense-steps sense-test
sense-steps: build/sense/trim_steps.md

build/sense/trim_steps.md: $(patsubst %,build/sense/steps_%.csv,$(SENSE_CORNERS))
	PYTHONPATH=. $(PYTHON) -m sram16x16.trimsteps table $@ $^

build/sense/steps_%.csv: $(SENSE_CELLS) $(SENSE_CODE) signoff/sram16x16.limits.toml
	@mkdir -p build/sense
	PYTHONPATH=. $(PYTHON) -m sram16x16.trimsteps sweep $* $@ $(SENSE_CELLS)

sense-test:
	PYTHONPATH=. $(PYTHON) -m pytest -v tests/test_trim.py tests/test_offset.py tests/test_trimsteps.py tests/test_bitload.py
