# Pin timing for the datasheet

PINTIMING_OUT = build/pintiming
PINTIMING_POINTS = --corner ss,ff --at vdd=0.9,1.32
PINTIMING_JOBS ?= 2
PINTIMING_CODE = sram16x16/pintiming.py sram16x16/spicesession.py sram16x16/trimbench.py

.PHONY: pin-timing pin-timing-test

# Run every bench, even after one fails, so that the table shows each missing figure as FAILED
# and fails in its turn
pin-timing: leaves build/spice/ctrl.sp
	-signoff sim signoff/sram16x16.toml pin_ctrl $(PINTIMING_POINTS) --out $(PINTIMING_OUT)/ctrl -j $(PINTIMING_JOBS)
	-signoff sim signoff/sram16x16.toml pin_data $(PINTIMING_POINTS) --out $(PINTIMING_OUT)/data -j $(PINTIMING_JOBS)
	-signoff sim signoff/sram16x16.toml pin_output $(PINTIMING_POINTS) --out $(PINTIMING_OUT)/output -j $(PINTIMING_JOBS)
	-signoff sim signoff/sram16x16.toml pin_capacitance $(PINTIMING_POINTS) --out $(PINTIMING_OUT)/capacitance -j $(PINTIMING_JOBS)
	-signoff sim signoff/sram16x16.toml pin_capacitance --corner tt --at vdd=1.2 --out $(PINTIMING_OUT)/capacitance_tt -j 1
	PYTHONPATH=. $(PYTHON) -m sram16x16.pintiming table $(PINTIMING_OUT)

pin-timing-test:
	PYTHONPATH=. $(PYTHON) -m pytest -v tests/test_pintiming.py
