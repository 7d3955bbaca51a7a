PYTHON ?= python3
SIGNOFF ?= signoff

MAGIC ?= magic
LEAVES = pair mirror varactor bank

.PHONY: all build layout test signoff check pending plots clean

all: build

build: build/rtl/almo_counter.vvp layout

layout: $(LEAVES:%=build/layout/%.gds)

# each script draws one leaf in build/layout, from the kit's device generators
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/layout/$*.tcl < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@

build/rtl/almo_counter.vvp: rtl/almo_counter.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

test: build
	$(PYTHON) -m pytest -q

signoff: build
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "$(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff pending

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

plots:
	$(PYTHON) doc/plot_bands.py build/signoff/almo/spec

clean:
	rm -rf build
