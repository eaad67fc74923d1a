# sram16x16 build

export PDK ?= ihp-sg13g2
PYTHON ?= python3
JOBS ?= $(shell nproc)
XSCHEM_NETLIST = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem

LEAVES = bitcell precharge wdrv sa trim doutlat predec rowdrv timing
LEAF_NETLISTS = $(patsubst %,build/xschem/%.spice,$(LEAVES))

# Drawn cells: those with a layout in signoff/sram16x16.toml, as sram16x16/spicesession.py reads them
DRAWN := $(shell $(PYTHON) -m sram16x16.spicesession)
ifeq ($(DRAWN),)
$(error no drawn cells from sram16x16/spicesession.py)
endif

# A leaf's netlist: extracted when it is drawn, else its schematic
leaf_netlist = $(if $(filter $(1),$(DRAWN)),build/extracted,build/xschem)/$(1).spice

.PHONY: all leaves unit-tests test readwrite readwrite-corners offcurrent setup
all: leaves macro ctrl benches layout

# Set-up on a fresh machine: the Python packages of requirements.txt, and patch and gawk from Debian
# (signoff applies the planted faults with patch; the margin targets use awk). The EDA tools, signoff
# and the kit are the machine's own.
setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@command -v patch >/dev/null && command -v gawk >/dev/null || { \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq patch gawk; }
	@mkdir -p build && touch $@

# Everything from source, the unit tests, then every sign-off configuration
test: setup all unit-tests
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

unit-tests: setup
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

# The macro's main job: a write and read back at 0.9 V, typical corner, with its verdict and waveform
readwrite: setup all
	-signoff sim signoff/sram16x16.toml readwrite --corner tt --out build/readwrite
	$(PYTHON) scripts/readwrite_result.py build/readwrite

# readwrite at the slow and fast corners: write time and bitline history (recorded in doc/runs.rst)
readwrite-corners: all
	signoff sim signoff/sram16x16.toml readwrite --corner ss,ff --out build/readwrite_corners -j 2

# Off current of single devices against W and L at ff, 85 C, 1.32 V
offcurrent:
	$(PYTHON) scripts/offcurrent.py

leaves: $(LEAF_NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM_NETLIST) $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

include $(wildcard mk/*.mk)

# The top cell's netlist: own SPICE levels and ctrl, leaf cells apart
MACRO_SPICE = spice/wireload.sp spice/array.sp spice/rowdec.sp spice/column.sp spice/sram16x16.sp build/spice/ctrl.sp

.PHONY: macro
macro: build/spice/sram16x16.sp build/spice/sram16x16_drawn.sp

build/spice/sram16x16.sp: $(MACRO_SPICE)
	@mkdir -p build/spice
	cat $(MACRO_SPICE) > $@

# The same macro with the drawn cells as extracted, which the whole-macro benches simulate
DRAWN_NETLISTS = $(patsubst %,build/extracted/%.spice,$(DRAWN)) \
	$(patsubst %,build/xschem/%.spice,$(filter-out $(DRAWN),$(LEAVES)))
KIT_CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

build/spice/sram16x16_drawn.sp: build/spice/sram16x16.sp $(DRAWN_NETLISTS) scripts/drawn_netlist.py
	$(PYTHON) scripts/drawn_netlist.py $@ build/spice/sram16x16.sp $(DRAWN_NETLISTS) --kit-cells $(KIT_CELLS)

# signoff's extraction, after its LVS match
build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*
	@test -s $@ || { echo "no extracted netlist for $*"; exit 1; }

spice/array.sp spice/rowdec.sp spice/sram16x16.sp: scripts/gen_netlists.py
	$(PYTHON) scripts/gen_netlists.py

.PHONY: benches
benches: benches/readwrite.sp benches/march.sp benches/power.sp benches/standby.sp benches/reset.sp benches/power_split/pins.sp

benches/readwrite.sp benches/march.sp benches/power.sp benches/standby.sp benches/reset.sp benches/power_split/pins.sp &: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py
