PYTHON ?= python3
SIGNOFF ?= signoff

MAGIC ?= magic
LEAVES = pair mirror varactor bank

.PHONY: all build layout test logic signoff crossings settling power-up gate-sections check pending plots clean

all: build

build: build/rtl/almo_counter.vvp layout

EXTRACTED = pair bank varactor

layout: $(LEAVES:%=build/layout/%.gds) $(EXTRACTED:%=build/layout/%.spice)

# each script draws one leaf in build/layout, from the kit's device generators
build/layout/%.gds: layout/%.tcl layout/finish.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/layout/$*.tcl < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@

# pair, bank and varactor are signed off on magic's netlist with the corrections of layout/netlist.py
.PRECIOUS: build/extracted/%.spice
build/extracted/%.spice: build/layout/%.gds circuits/%.spice
	$(SIGNOFF) extract -D netlist= signoff/$*.toml $*

build/layout/%.spice: build/extracted/%.spice layout/netlist.py
	$(PYTHON) layout/netlist.py $*

# the pair's gate resistors follow each corner's resistors, so it gets a netlist a corner too
CORNERS = signoff/almo.toml crossings/crossings.toml
build/layout/pair.spice: build/extracted/pair.spice layout/netlist.py $(CORNERS) signoff/almo.limits.toml
	$(PYTHON) layout/netlist.py pair --corners $(CORNERS)

build/rtl/almo_counter.vvp: rtl/almo_counter.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

test: build
	$(PYTHON) -m pytest -q

# counter bench and reset test outside signoff, in a scratch run folder
logic: build/rtl/almo_counter.vvp
	mkdir -p build/logic
	SIGNOFF_DIR=$(CURDIR)/build/logic $(PYTHON) benches/logic.py

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration side by side, each with its own log, printed whole as it ends
signoff: build
	@mkdir -p build/logs; jobs=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "$(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config > build/logs/$$name.log 2>&1 & jobs="$$jobs $$!:$$name"; \
	done; \
	status=0; \
	for job in $$jobs; do \
		wait $${job%%:*} || status=1; \
		echo "== signoff run signoff/$${job#*:}.toml"; \
		cat build/logs/$${job#*:}.log; \
	done; \
	exit $$status

# once, outside CI: the crossings of process, supply, temperature and passives that the four corners leave out
crossings: build
	$(SIGNOFF) run crossings/crossings.toml

# once, outside CI: one long run at ss_hot_hv of the anodes' settling after EN and after a band change,
# recorded in doc/settling.rst and doc/settling.png
SETTLING_RUN = build/signoff/settling/spec/settling/ss_hot_hv

settling: layout
	$(SIGNOFF) sim settling/settling.toml settling --corner ss_hot_hv --out build/signoff/settling
	$(PYTHON) doc/plot_settling.py $(SETTLING_RUN)/settling.csv

# once, outside CI: a 10 ns VDD ramp with EN low at ss_hot_hv, where the anodes take longest to return to their
# bias, for the least time from VDD to EN (doc/settling.rst)
power-up: layout
	$(SIGNOFF) sim settling/settling.toml power_up --corner ss_hot_hv --out build/signoff/power_up

check: test logic signoff pending

# the pair's gate on the schematic: one finger's poly in ten sections against one lumped resistor (doc/gate.rst)
gate-sections:
	ngspice -b benches/gate_sections.sp

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

plots:
	$(PYTHON) doc/plot_bands.py build/signoff/almo/spec
	$(PYTHON) doc/plot_layout.py
	$(PYTHON) doc/plot_tuning.py build/signoff/almo/spec

clean:
	rm -rf build
