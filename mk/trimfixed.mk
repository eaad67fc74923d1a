# One trim code over supply and temperature

TRIMFIXED_CORNERS ?= tt,ss,ff,sf,fs
TRIMFIXED_SAMPLES ?= 10
TRIMFIXED_JOBS ?= 2

.PHONY: trim-fixed
trim-fixed: leaves
	signoff sim signoff/sram16x16.toml trim_fixed --corner $(TRIMFIXED_CORNERS) --samples $(TRIMFIXED_SAMPLES) \
		--out build/trim_fixed -j $(TRIMFIXED_JOBS)
