PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all model layout picture sizing held-ceiling function check test signoff pending cputime opposite-state dead-reference creep half-slope step-check crossings scaled-wires datasheet-runs datasheet-data plots clean

all: layout model sizing function

layout: build/multiplier.gds

MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODELS)

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

build/multiplier.gds: layout/multiplier.py
	mkdir -p build
	klayout -zz -r layout/multiplier.py -rd output=$@

# the layout picture in doc/, drawn from the built GDS
picture: build/multiplier.gds
	klayout -zz -r layout/picture.py -rd source=$< -rd output=doc/multiplier_layout.png

sizing:
	$(PYTHON) -m analysis.rectenna

held-ceiling:
	$(PYTHON) -m analysis.rectenna --ceiling

function:
	signoff sim -j 2 signoff/lesrec.toml function --corner tt

check: layout model test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

cputime:
	$(PYTHON) -m analysis.cputime build/signoff/lesrec/spec

# review runs, recorded in doc/review_runs.rst
# function started with pg high must report its start and give no t_close_us.
opposite-state:
	mkdir -p build
	signoff sim -j 2 signoff/lesrec.toml function --corner ff_hot --at pg_init=1 > build/opposite-function.log 2>&1; \
	  cat build/opposite-function.log; grep -q 'pg_start_v=' build/opposite-function.log && \
	  ! grep -q 't_close_us=' build/opposite-function.log
	signoff sim -j 2 signoff/lesrec.toml quiescent --corner tt --at pg_init=1

# The copy holds a reference without its start-up, so both benches must print no figure.
dead-reference:
	rm -rf build/dead-reference && mkdir -p build/dead-reference
	git ls-files | tar -cf - -T - | tar -xf - -C build/dead-reference
	cd build/dead-reference && patch -p1 < tests/faults/dead_reference.patch
	cd build/dead-reference && signoff sim -j 2 signoff/lesrec.toml quiescent --corner tt > quiescent.log 2>&1; \
	  cat quiescent.log; ! grep -q 'iq_na=' quiescent.log
	cd build/dead-reference && signoff sim -j 2 signoff/lesrec.toml loop --corner tt > loop.log 2>&1; \
	  cat loop.log; ! grep -q 'peak_gain_db=' loop.log

creep:
	signoff sim -j 2 signoff/lesrec.toml creep --corner ff_hot

half-slope:
	signoff sim -j 2 signoff/lesrec.toml threshold --corner tt --samples 0 --at slope=0.03
	signoff sim -j 2 signoff/lesrec.toml threshold --corner tt --samples 0 --at slope=0.015

# Each RF bench at its own step and at half of it, at every corner.
STEP_BENCHES ?= held net function stress
# A row that misses makes signoff sim exit non-zero, so every run goes on and the target fails at the end.
step-check:
	@status=0; for bench in $(STEP_BENCHES); do for corner in tt ss_cold ff_hot; do \
	  case $$bench in stress) steps="10n 5n";; *) steps="10p 5p";; esac; \
	  for step in $$steps; do \
	    signoff sim -j 2 --out build/signoff/step_$$bench signoff/lesrec.toml $$bench --corner $$corner --at step=$$step || status=1; \
	  done; done; done; exit $$status

# held on the extracted multiplier with its wire capacitors scaled by the capacitor corner
scaled-wires: layout
	signoff extract signoff/multiplier.toml multiplier
	$(PYTHON) layout/scale_extracted.py build/extracted/multiplier.spice 1.1 build/extracted/multiplier_wires_1.1.spice
	$(PYTHON) layout/scale_extracted.py build/extracted/multiplier.spice 0.9 build/extracted/multiplier_wires_0.9.spice
	-signoff sim -j 2 -D factor=1.1 --out build/signoff/scaled_wires_ss_cold review/scaled_wires.toml held --corner ss_cold
	-signoff sim -j 2 -D factor=0.9 --out build/signoff/scaled_wires_ff_hot review/scaled_wires.toml held --corner ff_hot

# Each block's shortest bench at the crossings of the specification's ranges.
CROSSING_BENCHES ?= held loop startup quiescent threshold switchload
CROSSING_CORNERS ?= ss_hot ff_cold ff_hot_floor ss_passives_fast ff_passives_slow
crossings:
	@mkdir -p build && rm -f build/crossings.log
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  signoff sim -j 2 review/crossings.toml $$bench --corner $$corner --samples 0 >> build/crossings.log 2>&1 || status=1; \
	done; done; cat build/crossings.log; exit $$status

# Held current against input power at each corner and against the inductor value at tt, each
# point its own signoff sim on one core, two at a time, written to doc/data/.
datasheet-runs: layout
	$(PYTHON) -m analysis.datasheet_runs

# the datasheet's tables of the model bench and the thresholds, from the last make check
datasheet-data:
	$(PYTHON) -m analysis.datasheet_data build/signoff/lesrec/spec

# the datasheet's PNGs in doc/, from the CSVs in doc/data/
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
