# Views of the op-amp from design/opamp.toml, and the project's checks.

CARGO ?= cargo
AVENULL := target/release/avenull
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')
CELLS := opamp_pair opamp_mirror

# Runs a stage and prints its wall time, keeping its exit status.
stage = @t0=$$(date +%s); $(2); status=$$?; echo "stage $(1): $$(( $$(date +%s) - t0 )) s"; exit $$status

.PHONY: all views check test check-rings signoff

all: views

$(AVENULL): $(SOURCES)
	$(CARGO) build --release --locked
	@touch $@

views: $(AVENULL)
	$(AVENULL) build --design design/opamp.toml --out build

test:
	$(CARGO) test --release --locked

check-rings: views
	rules/check_rings build/rings $(CELLS:%=build/gds/%.gds)

signoff:
	signoff run signoff/opamp.toml

check:
	$(call stage,test,$(MAKE) --no-print-directory test)
	$(call stage,views,$(MAKE) --no-print-directory views)
	$(call stage,rings,$(MAKE) --no-print-directory check-rings)
	$(call stage,signoff,$(MAKE) --no-print-directory signoff)
