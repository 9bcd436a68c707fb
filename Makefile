# PLETA build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

.PHONY: all rtl cdac convert test pytest logic signoff pending clean

all: rtl convert

# logic for the whole-converter decks
rtl: build/rtl/pleta_sar_cosim.vvp

build/rtl/pleta_sar_cosim.vvp: rtl/pleta_sar_cosim.sv rtl/pleta_sar_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -s pleta_sar_cosim -o $@ $^

# unit array, typed out by its script
cdac:
	$(PYTHON) spice/pleta_cdac.py

# one conversion run of the eight DC levels at typical, with its codes
convert: rtl
	$(SIGNOFF) sim signoff/pleta.toml dc_levels --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

logic: rtl
	bash tests/logic/run.sh

signoff: rtl
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

test: pytest signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
