# Mixer build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON := $(or $(PYTHON_EXE),python3)
GDS := build/layout/mixer_core.gds
EXTRACTED := build/extracted/mixer_core_lumped.spice

.PHONY: all model layout extract rules plots test unit signoff tables tables-check twotone clean

all: model layout extract

# Compile the behavioural model
model: build/model/mixer_model.osdi

build/model/mixer_model.osdi: model/mixer_model.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Draw the switching core from the kit's PCells
layout: $(GDS)

$(GDS): layout/core.py
	@mkdir -p $(dir $@)
	$(PYTHON) layout/core.py $@

# Extract the core, then fold its resistor bodies and lump the trim units
extract: $(EXTRACTED)

$(EXTRACTED): $(GDS) layout/lump_units.py cells/mixer_core.spice
	signoff extract signoff/mixer_core.toml mixer_core
	$(PYTHON) layout/lump_units.py build/extracted/mixer_core.spice build/layout/mixer_core.bodies $@

# Measure LU.b and the wide-metal spacing on the drawn core
rules: $(GDS)
	$(PYTHON) layout/rules.py $(GDS) --layers Metal1,Metal2,Metal3,Metal4

# Plot the drawn core and its quad for the documents
plots: $(GDS) cells/mixer_core.spice
	$(PYTHON) layout/plot.py $(GDS) cells/mixer_core.spice doc/mixer_core.png doc/mixer_core_quad.png

# Run the measurement tests, the rule script, every sign-off configuration, then compare the documents' tables
test: all unit rules signoff tables-check

unit:
	tclsh tests/test_tones.tcl
	tclsh tests/test_bench_times.tcl
	tclsh tests/test_trim_im2.tcl
	tclsh tests/test_model_bench.tcl
	tclsh tests/test_model_session.tcl
	tclsh tests/test_session_bugs.tcl
	tclsh tests/test_model_compare.tcl
	$(PYTHON) tests/test_rules.py
	$(PYTHON) tests/test_lump_units.py
	$(PYTHON) tests/test_plot.py
	python3 tests/test_tables.py

# Run every configuration side by side, then print each log whole
signoff:
	@mkdir -p build; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		cat build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

# Write the documents' result tables from the last sign-off run, named by RUN
tables:
	@test -n "$(RUN)" || { echo 'tables: name the run, for example RUN="the CI run of commit 9b36c90 on 2026-12-25"'; exit 1; }
	python3 doc/tables.py write build/signoff "$(RUN)"

# Fail when a committed table differs from the last sign-off run
tables-check:
	python3 doc/tables.py check build/signoff

# Shortest benches at the crossings of the ranges, outside CI
.PHONY: crossings
crossings:
	tclsh sweeps/crossings.tcl $(BENCHES)

# Model against the transistors' trim vector and seeded samples, outside CI
.PHONY: model-compare
model-compare: model
	tclsh sweeps/model_compare.tcl

# Trim vector and seeded trim search at transistor level, outside CI
.PHONY: trim-im2
trim-im2:
	tclsh sweeps/trim_im2.tcl $(SAMPLES) $(REUSE)

# Datasheet sweeps and plots, outside CI
DATASHEET := build/datasheet
PLOT_PYTHON := build/venv/bin/python
MODEL_RUN := $(DATASHEET)/model/spec/model/tt/model_samples.csv
MODEL_SAMPLES ?= $(MODEL_RUN)

.PHONY: datasheet
datasheet: $(DATASHEET)/twotone_lo/spec/values.csv $(DATASHEET)/gain_temp/spec/values.csv $(DATASHEET)/trim_table/spec/values.csv $(MODEL_SAMPLES) $(PLOT_PYTHON)
	$(PLOT_PYTHON) sweeps/datasheet_plots.py $(DATASHEET) $(MODEL_SAMPLES) doc

$(DATASHEET)/twotone_lo/spec/values.csv: benches/twotone.sp benches/twotone_sources.inc benches/twotone_drive.inc benches/trim_pins.inc
	signoff sim signoff/mixer.toml twotone --corner tt --at lo_dbm=-3,-1.5,0,1.5,3 -j 3 --out $(DATASHEET)/twotone_lo || { rm -f $@; exit 1; }

$(DATASHEET)/gain_temp/spec/values.csv: benches/gain.sp
	signoff sim signoff/mixer.toml gain --corner tt --at temp=-40,0,27,85,125 -j 3 --out $(DATASHEET)/gain_temp || { rm -f $@; exit 1; }

$(DATASHEET)/trim_table/spec/values.csv: sweeps/datasheet.toml sweeps/trim_table.sp benches/trim_pins.inc
	signoff sim sweeps/datasheet.toml trim_table --corner tt,slow_cold,fast_hot -j 3 --out $(DATASHEET)/trim_table || { rm -f $@; exit 1; }

# signoff sim exits non-zero on any missed row, so the run is judged by its table
$(MODEL_RUN): build/model/mixer_model.osdi model/bench.tcl model/blocks.tcl benches/model_blocks.sp benches/model_copies.sp
	rm -rf $(DATASHEET)/model
	-signoff sim signoff/mixer.toml model --corner tt -j 1 --out $(DATASHEET)/model
	test -s $@

# Install matplotlib in a virtual environment of its own
$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib

# Two tones at the typical corner
twotone:
	signoff sim signoff/mixer.toml twotone --corner tt

clean:
	rm -rf build spec
