# Bit-cell margin benches

MARGINS_CONFIG ?= signoff/sram16x16.toml
MARGINS_OUT = build/margins
MARGINS_JOBS ?= 2
MARGINS_SIM = signoff sim $(MARGINS_CONFIG)

# mu/sigma beside each sigma/mean row of a run's values.csv
MARGINS_MU_SIGMA = awk -F'"' 'NR > 1 && /sigma\/mean/ { split($$1, head, ","); split($$3, tail, ","); \
	printf "%-18s %-42s mu/sigma %.2f\n", head[1], $$2, 1 / tail[2] }'

.PHONY: margins margins-test margins-r3 margins-ncurve300 margins-crossings

margins: build/xschem/bitcell.spice
	$(MARGINS_SIM) butterfly write_trip ncurve --out $(MARGINS_OUT)/corners -j $(MARGINS_JOBS)
	@$(MARGINS_MU_SIGMA) $(MARGINS_OUT)/corners/spec/values.csv

margins-test:
	PYTHONPATH=. $(PYTHON) -m pytest -v tests/test_margins.py

# read SNM at sf with the PMOS access on (WLB = 0) and off (WLB = VDD)
margins-r3: build/xschem/bitcell.spice
	$(MARGINS_SIM) butterfly --corner sf --at wlb_high=0,1 --out $(MARGINS_OUT)/r3 -j $(MARGINS_JOBS)
	@awk -F, '/wlb_high=0.0/ { on = $$3 } /wlb_high=1.0/ { off = $$3 } \
	END { if (on == "" || off == "") { print "R3: a run gave no value"; exit 1 } \
	printf "R3 at sf: rsnm %s mV with WLB = 0, %s mV with WLB = VDD\n", on, off; \
	if (on + 0 >= off + 0) { print "R3: the PMOS access does not lower the read SNM"; exit 1 } }' \
	$(MARGINS_OUT)/r3/spec/values.csv

margins-ncurve300: build/xschem/bitcell.spice
	$(MARGINS_SIM) ncurve --samples 300 --corner sf,fs --out $(MARGINS_OUT)/ncurve300 -j $(MARGINS_JOBS)
	@$(MARGINS_MU_SIGMA) $(MARGINS_OUT)/ncurve300/spec/values.csv

# slow and fast process at both ends of the supply and temperature ranges
margins-crossings: build/xschem/bitcell.spice
	$(MARGINS_SIM) butterfly write_trip --corner ss,ff --at vdd=0.9,1.32 --at temp=0,85 \
		--out $(MARGINS_OUT)/crossings -j $(MARGINS_JOBS)
	$(MARGINS_SIM) ncurve --corner ss,ff --at vdd=0.9,1.32 --at temp=0,85 \
		--out $(MARGINS_OUT)/crossings_ncurve -j $(MARGINS_JOBS)
	@$(MARGINS_MU_SIGMA) $(MARGINS_OUT)/crossings_ncurve/spec/values.csv
