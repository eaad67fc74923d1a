# Supply current by block

POWER_SPLIT_OUT = build/power_split
POWER_TOTAL_OUT = build/power
POWER_LOG = $(POWER_TOTAL_OUT)/spec/power/tt_vdd_1.2/run.log

.PHONY: power-split power-total power-split-test

# The split's decks at tt, 1.2 V, printed beside the power bench's total when power-total has run
power-split: leaves macro
	PYTHONPATH=. $(PYTHON) -m sram16x16.powersplit --out $(POWER_SPLIT_OUT) $(if $(wildcard $(POWER_LOG)),--power-log $(POWER_LOG))

power-total: all
	signoff sim signoff/sram16x16.toml power --corner tt --out $(POWER_TOTAL_OUT) -j 1

power-split-test:
	PYTHONPATH=. $(PYTHON) -m pytest -v tests/test_powersplit.py
