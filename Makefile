# Mixer build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff twotone clean

all:
	@echo "nothing to build yet: the model and the layout are not written"

# Run the measurement tests, then every sign-off configuration
test: all unit signoff

unit:
	tclsh tests/test_tones.tcl
	tclsh tests/test_bench_times.tcl
	tclsh tests/test_trim_im2.tcl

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
