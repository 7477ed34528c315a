# ----------------------------------------------------------------------
# Makefile  -  build, typical run, trim and sign-off of smoothread
# ----------------------------------------------------------------------
CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/smoothread.toml
BENCHES := transfer window supply noise tia_loop buffer_loop input_loop dac_loop startup power_down trim
CROSSINGS := ss_hot ff_cold_low ff_hot_low ss_bcs ff_wcs
SHORTEST  := transfer input_loop tia_loop buffer_loop dac_loop startup power_down
SLOW_HOT  := ss_hot
DRAWN   := sr_mirror sr_dac sr_tia sr_buffer
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
CORNER  ?= tt
SEED    ?= 1

.PHONY: all gds png extracted guess typical crossings trim verify-trim test clean

all: build/pixel.osdi build/smoothread.osdi

build/%.osdi: models/%.va
	mkdir -p build
	openvaf $< -o $@

# every drawn block and its picture. The kit's PCell library writes its
# preprocessed modules under a fixed name in the temporary folder, so
# each KLayout run takes a folder of its own, or two builds side by side
# (the planted faults) delete each other's modules.
gds:
	for block in $(DRAWN); do \
	    folder=$$(mktemp -d) && TMPDIR=$$folder $(KLAYOUT) layout/$$block.py; \
	    status=$$?; rm -rf $$folder; [ $$status -eq 0 ] || exit 1; \
	done

png: gds
	for block in $(DRAWN); do $(KLAYOUT) layout/render.py -rd cell=$$block || exit 1; done

# each drawn block extracted by the sign-off command, then with its tied
# dummies dropped and its parallel fingers merged as LVS merges them; the
# channel's configuration simulates these netlists
extracted: gds
	for block in $(DRAWN); do \
	    signoff extract signoff/$$block.toml $$block || exit 1; \
	    tclsh lib/reduce.tcl build/extracted/$$block.spice build/extracted/$$block.reduced.spice || exit 1; \
	done

# full-node guess of the running channel, and of the centre array's
# fixture, at every process, passives, supply and temperature that a bench
# meets, on the cells as the channel configuration simulates them (the
# drawn array extracted). The include files are committed; remake them
# after a change of any cell.
guess: all extracted
	signoff sim $(CONFIG) noise --corner tt --samples 0 --out build/guess/cells
	tclsh benches/guess.tcl all build/guess/cells/spec/noise/tt/cells.spice build/guess/work benches

# every bench once at tt, nominal devices, then the table of figures. The
# table drops the rows with samples, so the trimmed offset and the flat
# field follow from one fixed mismatch sample at tt, on the cells of the
# trim bench with the extracted array.
typical: all extracted
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/typical
	cat build/typical/spec/table.md
	tclsh trim/trim.tcl trim   --corner tt --seed 1 --cells build/typical/spec/trim/tt/cells.spice --out build/typical/trim
	tclsh trim/trim.tcl verify --corner tt --seed 1 --cells build/typical/spec/trim/tt/cells.spice --out build/typical/trim

# each block's shortest bench once at every crossing, outside CI, and the
# window bench where the mirror pole is slowest
crossings: all extracted
	status=0; \
	for corner in $(CROSSINGS); do \
	    benches="$(SHORTEST)"; \
	    if [ $$corner = $(SLOW_HOT) ]; then benches="$$benches window"; fi; \
	    signoff sim benches/crossings.toml $$benches --corner $$corner --samples 0 --out build/crossings/$$corner || status=1; \
	    signoff sim benches/crossings_array.toml array --corner $$corner --samples 0 --out build/crossings/array_$$corner || status=1; \
	done; \
	signoff sim signoff/array_bias.toml array_bias --out build/crossings/array_bias || status=1; \
	cat build/crossings/*/spec/table.md; \
	exit $$status

trim: all
	tclsh trim/trim.tcl trim --corner $(CORNER) --seed $(SEED)

verify-trim: all
	tclsh trim/trim.tcl verify --corner $(CORNER) --seed $(SEED)

# tcltest, then the whole sign-off of each configuration
test: all extracted
	tclsh tests/all.tcl
	status=0; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# ----------------------------------------------------------------------
# datasheet curves and plots, outside CI
# ----------------------------------------------------------------------
.PHONY: curves plots

CURVES := build/curves

# step, loop and wake records on the extracted array, nominal devices
curves: all gds
	rm -rf $(CURVES)
	mkdir -p $(CURVES) doc/records
	python3 benches/records.py commands $(CURVES) > $(CURVES)/commands.sh
	sh -e $(CURVES)/commands.sh
	python3 benches/records.py write $(CURVES) doc/records

# outside CI, which installs matplotlib only for the script's own test
plots:
	@python3 -c "import matplotlib, numpy" 2>/dev/null || \
	    { echo "plots: python3 has no matplotlib (python3 -m pip install matplotlib)" >&2; exit 1; }
	python3 doc/plots.py doc/records doc/img

# ----------------------------------------------------------------------
# records that the model makes, outside CI
# ----------------------------------------------------------------------
.PHONY: linearity spectrum calibration

RECORDS := build/records

# A run may end with failed samples, which the record lists; the
# collection then fails only where a run left nothing behind.
linearity spectrum calibration: all gds
	mkdir -p $(RECORDS) doc/records
	tclsh models/records.tcl commands $@ $(RECORDS) > $(RECORDS)/$@.sh
	sh $(RECORDS)/$@.sh || echo "records: some runs of $@ failed; the record lists them"
	tclsh models/records.tcl collect $@ $(RECORDS) doc/records
