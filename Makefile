PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all build test signoff check pending plots clean

all: build

build: build/rtl/almo_counter.vvp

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
