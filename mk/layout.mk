# Drawn cells: one Magic Tcl script a cell writes build/layout/CELL.gds

LAYOUT_CELLS = $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))

# Magic returns 0 after a script error, so the GDS itself is the test
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 || true
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no GDS from $<"; exit 1; }

# Datasheet plots of the drawn cells (committed in doc/img)
.PHONY: layout-png
layout-png: layout
	$(PYTHON) scripts/layout_png.py doc/img $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))
