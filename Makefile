# Mixer build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON := $(or $(PYTHON_EXE),python3)
GDS := build/layout/mixer_core.gds
EXTRACTED := build/extracted/mixer_core_lumped.spice

.PHONY: all layout extract rules plots test unit signoff twotone clean

all: layout extract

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

# Plot the drawn core for the documents
plots: $(GDS)
	$(PYTHON) layout/plot.py $(GDS) doc/mixer_core.png

# Run the measurement tests, the rule script, then every sign-off configuration
test: all unit rules signoff

unit:
	tclsh tests/test_tones.tcl
	tclsh tests/test_bench_times.tcl
	tclsh tests/test_trim_im2.tcl
	$(PYTHON) tests/test_rules.py
	$(PYTHON) tests/test_lump_units.py

signoff:
	@mkdir -p build; \
	status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

# Shortest benches at the crossings of the ranges, outside CI
.PHONY: crossings
crossings:
	tclsh sweeps/crossings.tcl $(BENCHES)

# Trim vector and seeded trim search at transistor level, outside CI
.PHONY: trim-im2
trim-im2:
	tclsh sweeps/trim_im2.tcl $(SAMPLES) $(REUSE)

# Two tones at the typical corner
twotone:
	signoff sim signoff/mixer.toml twotone --corner tt

clean:
	rm -rf build spec
