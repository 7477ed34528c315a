# ----------------------------------------------------------------------
# Makefile  -  build, typical run, trim and sign-off of smoothread
# ----------------------------------------------------------------------
CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/smoothread.toml
BENCHES := transfer window supply noise tia_loop buffer_loop input_loop dac_loop startup trim
CORNER  ?= tt
SEED    ?= 1

.PHONY: all typical trim verify-trim test clean

all: build/pixel.osdi build/smoothread.osdi

build/%.osdi: models/%.va
	mkdir -p build
	openvaf $< -o $@

# every bench once at tt, nominal devices, then the table of figures
typical: all
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/typical
	cat build/typical/spec/table.md

trim: all
	tclsh trim/trim.tcl trim --corner $(CORNER) --seed $(SEED)

verify-trim: all
	tclsh trim/trim.tcl verify --corner $(CORNER) --seed $(SEED)

# tcltest, then the whole sign-off of each configuration
test: all
	tclsh tests/all.tcl
	status=0; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
