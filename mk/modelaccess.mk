# Read access time over the supply and temperature ranges

MODEL_ACCESS_OUT = build/model_access
MODEL_ACCESS_JOBS ?= 3
MODEL_SIM = signoff sim signoff/sram16x16.toml

.PHONY: model-access
# Sweep the model's block runs over every corner, supply and temperature, then check the model against
# the whole macro at the crossings of slow and fast process with both ends of each range
model-access: macro leaves
	$(MODEL_SIM) model_blocks --corner tt,ss,ff,sf,fs --at vdd=0.9,1.1,1.32 --at temp=0,85 \
		--out $(MODEL_ACCESS_OUT)/blocks -j $(MODEL_ACCESS_JOBS)
	$(MODEL_SIM) model --corner ss,ff --at vdd=0.9,1.32 --at temp=0,85 \
		--out $(MODEL_ACCESS_OUT)/crossings -j $(MODEL_ACCESS_JOBS)
	PYTHONPATH=. $(PYTHON) -m sram16x16.accesssweep $(MODEL_ACCESS_OUT)/blocks $(MODEL_ACCESS_OUT)/crossings
