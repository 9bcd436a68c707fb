# PLETA build and checks

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

# Python environment under build/, on top of the kit's Python for klayout.db
KIT_PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv rtl model cdac layout layout-picture convert test pytest kit-rules signoff pending clean

all: venv rtl convert

venv: $(VENV)/ready

# The .pth line makes the kit's packages (klayout, numpy) visible inside the
# environment, because a venv made from another venv only sees the base Python.
$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	$(KIT_PYTHON) -m venv $(VENV)
	$(KIT_PYTHON) -c "import sysconfig; print(sysconfig.get_paths()['purelib'])" \
	  > $$($(VENV)/bin/python -c "import sysconfig; print(sysconfig.get_paths()['purelib'])")/kit.pth
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/python -c "import klayout.db, numpy, scipy, pytest"
	touch $@

# logic for the whole-converter decks
rtl: build/rtl/pleta_sar_cosim.vvp

build/rtl/pleta_sar_cosim.vvp: rtl/pleta_sar_cosim.sv rtl/pleta_sar_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -s pleta_sar_cosim -o $@ $^

# real-number model with its code-list harness, as the model benches compile it
MODEL_SOURCES := model/pleta_model_run.sv model/pleta_model.sv rtl/pleta_sar_logic.sv

model: build/model/pleta_model_run.vvp

build/model/pleta_model_run.vvp: $(MODEL_SOURCES)
	mkdir -p build/model
	iverilog -g2012 -s pleta_model_run -o $@ $^

# Comparator layout. The script runs every time because it reads the comparator
# netlist, which may be resized.
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	$(KLAYOUT_ENV) klayout -zz -r layout/pleta_comparator.py

layout-picture: layout
	$(KLAYOUT_ENV) klayout -zz -rd gds=build/layout/pleta_comparator.gds -rd png=doc/pleta_comparator_layout.png -r layout/picture.py

# Datasheet plots from the recorded runs (record-delay-curve, record-model-spectrum
# and record-model-linearity must have run)
.PHONY: plots
plots: venv layout-picture
	$(PYTHON) doc/plots.py --delay build/records/delay-curve/delay_curve.csv \
	  --spectrum build/records/model/tt-nominal/spectrum.csv \
	  --linearity build/records/model/tt-nominal/linearity.csv --out doc

# unit array, typed out by its script
cdac: venv
	$(PYTHON) spice/pleta_cdac.py

# one conversion run of the eight DC levels at typical, with its codes
convert: venv rtl layout
	$(SIGNOFF) sim signoff/pleta.toml dc_levels --corner tt --samples 0

pytest: venv rtl
	$(PYTHON) -m pytest -q tests

# the conversion control through the stock OpenROAD flow, about 1.5 minutes
.PHONY: flow
flow: venv
	$(SIGNOFF) sim signoff/pleta.toml logic_flow --corner tt -j 1 --out build/flow

# our own measurement of LU.b and the wide-metal spacing on the drawn comparator
kit-rules: venv layout
	$(PYTHON) -m pleta.kit_rules build/layout/pleta_comparator.gds --cell pleta_comparator

# Both configurations judge the GDS, which signoff does not build.
signoff: venv rtl layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

test: pytest kit-rules signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build

# Recorded runs, outside CI, each into its folder under build/records/
.PHONY: record-crossings record-energy-split record-energy-split-extracted record-offset-cm record-offset-split \
  record-sine record-ends record-model-linearity record-model-spectrum record-model-residual \
  record-model-residual-corners record-powerup record-delay-curve record-cal-sine record-cal-temperature

# passives against transistors, each block's shortest bench
CROSSINGS := ss_cold_fast_passives ff_hot_slow_passives
record-crossings: venv rtl layout
	@for corner in $(CROSSINGS); do \
	  for bench in comparator_delay comparator_evaluations comparator_energy sampling dc_levels; do \
	    $(SIGNOFF) sim records/crossings.toml $$bench --corner $$corner --samples 0 -j 2 \
	      --out build/records/crossings/$$corner-$$bench; \
	  done; \
	done

# comparator records, on the schematic except the extracted energy split
COMPARATOR_RECORDS ?= build/records/comparator

# charge per device group over four decisions at tt, about six minutes at the energy bench's step limit
record-energy-split: venv
	$(SIGNOFF) sim records/comparator.toml comparator_energy_split --schematic --corner tt -j 1 \
	  --out $(COMPARATOR_RECORDS)/energy-split

record-energy-split-extracted: venv layout
	$(SIGNOFF) sim records/comparator.toml comparator_energy_split --corner tt -j 1 \
	  --out $(COMPARATOR_RECORDS)/energy-split-extracted

# five common modes on six seeds at ff_hot, about 15 minutes
record-offset-cm: venv
	$(SIGNOFF) sim records/comparator.toml comparator_offset_cm --schematic --corner ff_hot --samples 6 -j 2 \
	  --out $(COMPARATOR_RECORDS)/offset-cm

# The split is set against the sigma of the 30-sample offset run, about 20 and 15 minutes.
record-offset-split: venv
	$(SIGNOFF) sim records/comparator.toml comparator_offset_split --schematic --corner tt -j 1 \
	  --out $(COMPARATOR_RECORDS)/offset-split
	$(SIGNOFF) sim signoff/pleta.toml comparator_offset --schematic --corner tt --samples 30 -j 2 \
	  --out $(COMPARATOR_RECORDS)/offset-sigma

# sampling-path records
SAMPLING_RECORDS := build/records/sampling

# coherent sine through sampler and DAC, about 4 minutes a corner
record-sine: venv layout
	$(SIGNOFF) sim records/sampling.toml sampler_sine --corner tt,ss_cold -j 2 --out $(SAMPLING_RECORDS)/sine

# codes near both ends of full scale, about 3 minutes a run
record-ends: venv rtl layout
	$(SIGNOFF) sim records/sampling.toml dc_ends --corner ff_hot --at vdd=1.08 --samples 0 --out $(SAMPLING_RECORDS)/ends-ff_hot-1.08
	$(SIGNOFF) sim records/sampling.toml dc_ends --corner tt --at vdd=1.2 --samples 0 --out $(SAMPLING_RECORDS)/ends-tt

# datasheet curves
DATASHEET_RECORDS := build/records

# supplies ramped from 0, then twenty conversions of +0.3 V while VCM settles, about 7 minutes
record-powerup: venv rtl layout
	$(SIGNOFF) sim records/datasheet.toml powerup --corner tt --samples 0 -j 1 --out $(DATASHEET_RECORDS)/powerup/run
	cp $(DATASHEET_RECORDS)/powerup/run/spec/powerup/tt/powerup_codes.csv $(DATASHEET_RECORDS)/powerup/codes.csv

# CLKC to Q from 0.3 to 100 mV at the slow corner, both temperature ends, about 1.5 minutes
record-delay-curve: venv layout
	$(SIGNOFF) sim records/datasheet.toml comparator_delay_curve --corner ss_cold --at temp=0,105 -j 2 \
	  --out $(DATASHEET_RECORDS)/delay-curve/run
	head -n 1 $(DATASHEET_RECORDS)/delay-curve/run/spec/comparator_delay_curve/ss_cold_temp_0.0/delay_curve.csv \
	  > $(DATASHEET_RECORDS)/delay-curve/delay_curve.csv
	for temp in 0.0 105.0; do \
	  tail -n +2 $(DATASHEET_RECORDS)/delay-curve/run/spec/comparator_delay_curve/ss_cold_temp_$$temp/delay_curve.csv \
	    >> $(DATASHEET_RECORDS)/delay-curve/delay_curve.csv; \
	done

# Model records at tt, nominal and on the five samples of the SNDR row. Each
# run writes its CSV under build/records/model/<corner>-nominal or -sample<seed>.
MODEL_RECORDS := build/records/model

# code density from 262144 conversions, about 4 minutes a run
record-model-linearity: venv layout
	$(SIGNOFF) sim records/model.toml model_linearity --corner tt --samples 0 -j 1 --out $(MODEL_RECORDS)/signoff-linearity-nominal
	$(SIGNOFF) sim records/model.toml model_linearity --corner tt --samples 5 -j 2 --out $(MODEL_RECORDS)/signoff-linearity-samples

# spectrum of the 4096-point SNDR sine, about 2 minutes a run
record-model-spectrum: venv layout
	$(SIGNOFF) sim records/model.toml model_spectrum --corner tt --samples 0 -j 1 --out $(MODEL_RECORDS)/signoff-spectrum-nominal
	$(SIGNOFF) sim records/model.toml model_spectrum --corner tt --samples 5 -j 2 --out $(MODEL_RECORDS)/signoff-spectrum-samples

# Offset left by a calibration on the model, 200 drawn offsets with the trim and
# noise of each run, into build/records/model-cal/<corner>-<temp>C, about 8 minutes
MODEL_CAL_RECORDS := build/records/model-cal

record-model-residual: venv layout
	$(SIGNOFF) sim records/model.toml model_residual --corner tt --at temp=27,105 --samples 0 -j 2 \
	  --out $(MODEL_CAL_RECORDS)/signoff-residual-tt
	$(PYTHON) doc/residual_plot.py $(MODEL_CAL_RECORDS)/tt-27C/residual.csv $(MODEL_CAL_RECORDS)/tt-105C/residual.csv \
	  --out doc/model_residual.png

record-model-residual-corners: venv layout
	$(SIGNOFF) sim records/model.toml model_residual --corner ss_cold,ff_hot --samples 0 -j 2 \
	  --out $(MODEL_CAL_RECORDS)/signoff-residual-corners

# Calibration records on transistors, into build/records/calibration/
CAL_RECORDS := build/records/calibration

# the whole converter calibrates with a full-scale 10 kHz sine on its pins, at
# the slow corner and 1.08 V, against the search on the comparator, about 20 minutes
record-cal-sine: venv rtl layout
	$(SIGNOFF) sim records/calibration.toml cal_converter_sine --corner ss_cold --at vdd=1.08 --samples 0 -j 1 \
	  --out $(CAL_RECORDS)/sine-ss_cold-1.08

# one sample calibrated at 27 C, then its offset with that code at 0, 27 and 105 C, about 10 minutes
record-cal-temperature: venv rtl layout
	$(SIGNOFF) sim records/calibration.toml cal_temperature --corner tt --samples 3 -j 3 \
	  --out $(CAL_RECORDS)/temperature-tt
