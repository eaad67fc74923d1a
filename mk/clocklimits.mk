# Clock limits: shortest clock phases at ss, a slow clock at ff and the supply current at 50 MHz

CLOCK_LIMITS = build/clocklimits

.PHONY: clock-phases slow-clock power-50mhz

# Bisect the shortest high and low phase of CLK at ss, 0.9 V, 0 C, two runs at a time
clock-phases: | macro leaves
	$(PYTHON) scripts/clock_phases.py phases $(CLOCK_LIMITS)/phases

$(CLOCK_LIMITS)/slow_clock.sp $(CLOCK_LIMITS)/power_50mhz.sp &: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py clocklimits $(CLOCK_LIMITS)

# The variants run under the readwrite bench, whose deck is a variable. signoff then also judges
# readwrite's own rows and may exit non-zero, so its status is ignored and clock_phases.py fails
# instead on a log that lacks its figures.
$(CLOCK_LIMITS)/slow_clock.done: $(CLOCK_LIMITS)/slow_clock.sp | macro leaves
	-/usr/bin/time -f "%e %U %S" -o $(CLOCK_LIMITS)/slow_clock.time signoff sim signoff/sram16x16.toml readwrite \
		-D readwrite_deck=$< --corner ff --at vdd=1.32 --out $(CLOCK_LIMITS)/slow_clock -j 1
	@touch $@

$(CLOCK_LIMITS)/power_50mhz.done: $(CLOCK_LIMITS)/power_50mhz.sp | macro leaves
	-/usr/bin/time -f "%e %U %S" -o $(CLOCK_LIMITS)/power_50mhz.time signoff sim signoff/sram16x16.toml readwrite \
		-D readwrite_deck=$< --corner tt --at vdd=1.2 --out $(CLOCK_LIMITS)/power_50mhz -j 1
	@touch $@

$(CLOCK_LIMITS)/power_20mhz.done: benches/power.sp | macro leaves
	@mkdir -p $(CLOCK_LIMITS)
	-/usr/bin/time -f "%e %U %S" -o $(CLOCK_LIMITS)/power_20mhz.time signoff sim signoff/sram16x16.toml power \
		--corner tt --out $(CLOCK_LIMITS)/power_20mhz -j 1
	@touch $@

# Write and read back at a 1 us clock at ff, 1.32 V, 85 C, with the drift of the nodes that can float
slow-clock: $(CLOCK_LIMITS)/slow_clock.done
	$(PYTHON) scripts/clock_phases.py slow-clock $(CLOCK_LIMITS)/slow_clock

# Supply current of the power bench at 20 and 50 MHz, tt, 1.2 V
power-50mhz: $(CLOCK_LIMITS)/power_20mhz.done $(CLOCK_LIMITS)/power_50mhz.done
	$(PYTHON) scripts/clock_phases.py power $(CLOCK_LIMITS)/power_20mhz $(CLOCK_LIMITS)/power_50mhz
