# Views of the op-amp from design/opamp.toml, and the project's checks.

CARGO ?= cargo
AVENULL := target/release/avenull
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')
CELLS := opamp_pair opamp_mirror

# Runs a stage and prints its wall time, keeping its exit status.
stage = @t0=$$(date +%s); $(2); status=$$?; echo "stage $(1): $$(( $$(date +%s) - t0 )) s"; exit $$status

.PHONY: all size views check stages test check-rings signoff crossings tables tables-ci table-files

# `make` sizes into design/ and builds from it; `make check` sizes into
# build/design/ and builds from that, and signoff compares the two.
SPEC := signoff/opamp.limits.toml
DESIGN ?= design

# Device tables: one ngspice run a device, corner and temperature (m40 is -40 C)
DEVICES := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
CORNERS := tt ss ff sf fs
TEMPS := m40 27 125
SWEEPS := $(foreach d,$(DEVICES),$(foreach c,$(CORNERS),$(foreach t,$(TEMPS),$(d)_$(c)_$(t))))
PASSIVES := passives/res_xhigh_po.csv passives/cap_mim_m3_1.csv
MISMATCH := mismatch/vth.csv mismatch/res_xhigh_po.csv

# The list that CI regenerates and holds equal to the committed tables
CI_SWEEPS := $(DEVICES:%=%_tt_27) nfet_01v8_lvt_ss_m40 nfet_01v8_lvt_ff_125 pfet_01v8_lvt_ss_m40 pfet_01v8_lvt_ff_125

JOBS ?= $(shell nproc)
TABLES ?= build/tables
TABLE_FILES ?= $(SWEEPS:%=$(TABLES)/gmid/%.csv.gz) $(SWEEPS:%=$(TABLES)/junction/%.csv) \
  $(PASSIVES:%=$(TABLES)/%) $(MISMATCH:%=$(TABLES)/%)

all: size views

$(AVENULL): $(SOURCES)
	$(CARGO) build --release --locked
	@touch $@

size: $(AVENULL)
	$(AVENULL) size $(SPEC) --out $(DESIGN)

views: $(AVENULL)
	$(AVENULL) build --design $(DESIGN)/opamp.toml --out build

# sizer_family is the longest test binary by far, so it runs beside the
# others while cargo runs those one after another. The output of each
# binary in BESIDE is kept in build/ and printed whole once all are done.
BESIDE := sizer_family
IN_TURN := $(filter-out $(BESIDE),$(basename $(notdir $(wildcard tests/*.rs))))

# Run after the other test binaries while the family's sizings go on
AFTER_TESTS ?= true

test:
	$(CARGO) test --release --locked --no-run
	@mkdir -p build
	@pids=; for name in $(BESIDE); do \
	    $(CARGO) test --release --locked --test $$name -- --nocapture > build/test_$$name.log 2>&1 & pids="$$pids $$!"; \
	  done; \
	  $(CARGO) test --release --locked --lib --bins $(IN_TURN:%=--test %) && $(CARGO) test --release --locked --doc && $(AFTER_TESTS); \
	  status=$$?; for pid in $$pids; do wait $$pid || status=1; done; \
	  for name in $(BESIDE); do cat build/test_$$name.log; done; exit $$status

check-rings: views
	rules/check_rings build/rings $(CELLS:%=build/gds/%.gds)

signoff:
	signoff run signoff/opamp.toml

# Worst corners of the crossings run
CROSSINGS := build/signoff/crossings.sim
crossings: $(AVENULL)
	signoff sim signoff/crossings.toml loop --schematic --samples 0
	signoff sim signoff/crossings.toml supply --schematic --samples 0
	$(AVENULL) crossings --rows gain,ugf,pm,supply $(CROSSINGS).loop/spec/values.csv $(CROSSINGS).supply/spec/values.csv

tables:
	$(call stage,tables,$(MAKE) --no-print-directory -B -j$(JOBS) TABLES=tests/cases table-files)
	@char/table_size tests/cases

tables-ci:
	$(MAKE) --no-print-directory -j$(JOBS) TABLES=build/tables \
	  TABLE_FILES="$(CI_SWEEPS:%=build/tables/gmid/%.csv.gz) $(CI_SWEEPS:%=build/tables/junction/%.csv) \
	  $(PASSIVES:%=build/tables/%)" table-files

table-files: $(TABLE_FILES)

# The stem ends in _CORNER_TEMP. One run writes both targets, and the triode
# table of an lvt device too.
$(TABLES)/gmid/%.csv.gz $(TABLES)/junction/%.csv: char/sweep.sp char/junction.sp char/run_sweep char/ngspice.sh \
  $(wildcard char/dut/*.inc)
	@set -- $$(echo $* | sed 's/_\([a-z]*\)_\([m0-9]*\)$$/ \1 \2/'); \
	  echo "sweep $$1 $$2 $$3"; char/run_sweep $$1 $$2 $$(echo $$3 | sed 's/^m/-/') $(TABLES)

$(TABLES)/passives/%.csv: char/run_passives char/ngspice.sh char/passives_%.sp
	@echo "passives $*"; char/run_passives $* $(TABLES)

$(TABLES)/mismatch/%.csv: char/run_mismatch char/ngspice.sh char/mismatch_%.sp $(wildcard char/mismatch/*.inc)
	@echo "mismatch $*"; char/run_mismatch $* $(TABLES)

# The stages up to the rings need no test result, so they run in the test
# stage once the other binaries pass, beside the family's sizings.
check:
	$(call stage,test,$(MAKE) --no-print-directory test AFTER_TESTS='$(MAKE) --no-print-directory stages')
	$(call stage,signoff,$(MAKE) --no-print-directory signoff)

stages:
	$(call stage,tables,$(MAKE) --no-print-directory tables-ci)
	$(call stage,size,$(MAKE) --no-print-directory DESIGN=build/design size)
	$(call stage,views,$(MAKE) --no-print-directory DESIGN=build/design views)
	$(call stage,rings,$(MAKE) --no-print-directory check-rings)
