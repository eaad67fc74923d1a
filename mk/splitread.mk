# Whole-macro split read

SPLITREAD_CORNER ?= tt

.PHONY: split-read
split-read: all
	PYTHONPATH=. $(PYTHON) -m sram16x16.splitread --corner $(SPLITREAD_CORNER) --out build/splitread/$(SPLITREAD_CORNER)
