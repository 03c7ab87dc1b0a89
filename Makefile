CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The machine's python3 may be externally managed, so the Python packages live in an environment
# of their own in build/venv. Its bin comes first on PATH for every recipe, so that the commands
# that signoff starts, such as the model bench's python3 model/fit.py, run in it too.
VENV := build/venv
VENV_BIN := $(CURDIR)/$(VENV)/bin
SYSTEM_PATH := $(subst $(VENV_BIN):,,$(PATH))
export PATH := $(VENV_BIN):$(SYSTEM_PATH)
BASE_PYTHON ?= python3
PYTHON ?= $(VENV_BIN)/python

# Each ngspice run takes a core, so no target starts more runs at once than CORES.
CORES ?= $(shell nproc)
ifeq ($(shell [ "$(CORES)" -ge 1 ] 2>/dev/null && echo whole),)
$(error CORES must be a whole number of at least 1, not "$(CORES)")
endif
least = $(shell echo $$(( $(1) < $(2) ? $(1) : $(2) )))
SIM_CORES := $(call least,2,$(CORES))

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all venv model guard edge-robustness contributions pooled-sigma model-range layout nofill picture sizing held-ceiling function check test signoff pending cputime opposite-state dead-reference creep half-slope step-check crossings scaled-wires datasheet-runs datasheet-data plots strong-field cm-sweep clean

all: layout model guard sizing function

# every block whose layout script exists
BLOCKS := multiplier reference threshold comparator switch
DRAWN := $(basename $(notdir $(wildcard $(BLOCKS:%=layout/%.py))))

layout: $(DRAWN:%=build/%.gds)

# the environment, made again from scratch whenever requirements.txt changes
venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV_BIN)/python -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODELS)

# the benches' time-step guard, which every configuration loads
guard: build/benches/edge_guard.osdi

build/benches/edge_guard.osdi: benches/edge_guard.va
	mkdir -p build/benches
	openvaf $< -o $@

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# The kit's PCell library writes its preprocessed code under a fixed name in the temporary
# folder, so two KLayout runs that start together, as in two fault copies, can read each
# other's half-written file. Each tree's runs therefore keep their own temporary folder.
build/%.gds: layout/%.py layout/draw.py
	mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* klayout -zz -r $< -rd output=$@

# Each block as it goes to the chip, with the kit's no-fill markers over its capacitors, and
# the kit's own DRC with its antenna rules on each, one thread, in build/nofill/. signoff's
# extraction cannot take the markers (layout/draw.py), so the signed-off GDS has none. The kit's
# DRC script needs KLayout's Python module, which only the machine's own python3 has.
nofill: $(DRAWN:%=build/nofill/%.gds)
	@status=0; for block in $(DRAWN); do \
	  PATH="$(SYSTEM_PATH)" python3 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/nofill/$$block.gds \
	    --topcell=$$block --antenna --mp=1 --density_thr=1 --run_dir=build/nofill/drc_$$block \
	    > build/nofill/drc_$$block.log 2>&1; \
	  if ! grep -q "Total DRC Run time" build/nofill/drc_$$block.log; then echo "$$block: the kit's DRC did not finish"; status=1; \
	  else echo "$$block: $$(grep -o "Violated rules are.*" build/nofill/drc_$$block.log || echo no violation)"; fi; \
	done; exit $$status

build/nofill/%.gds: layout/%.py layout/draw.py
	mkdir -p build/tmp/nofill_$* build/nofill
	TMPDIR=$(CURDIR)/build/tmp/nofill_$* klayout -zz -r $< -rd output=$@ -rd markers=1

# each block's layout picture in doc/, drawn from its built GDS
picture: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/%.gds layout/picture.py
	mkdir -p build/tmp/picture_$*
	TMPDIR=$(CURDIR)/build/tmp/picture_$* klayout -zz -r layout/picture.py -rd source=$< -rd output=$@

sizing: $(VENV)/stamp
	$(PYTHON) -m analysis.rectenna

held-ceiling: $(VENV)/stamp
	$(PYTHON) -m analysis.rectenna --ceiling

function: guard
	signoff sim -j $(SIM_CORES) signoff/lesrec.toml function --corner tt

check: layout model guard test signoff pending

test: $(VENV)/stamp
	$(PYTHON) -m pytest -q tests

# The whole IP's configuration is the long one. From four cores it takes all but one or two of
# them, and the drawn blocks' configurations run one at a time on one core each in a queue beside
# it, two queues from eight cores. On fewer cores every configuration runs in turn on all of
# them. The runs never outnumber CORES. Each lane is a quoted list of its cores and its
# configurations, run in turn.
LEAD := signoff/lesrec.toml
BLOCK_CONFIGS := $(filter-out $(LEAD),$(CONFIGS))
QUEUES := $(shell if [ $(CORES) -ge 8 ]; then echo 2; elif [ $(CORES) -ge 4 ]; then echo 1; else echo 0; fi)
LEAD_CORES := $(shell echo $$(( $(CORES) - $(QUEUES) )))
every_other = $(if $(1),$(firstword $(1)) $(call every_other,$(wordlist 3,$(words $(1)),$(1))))
ifeq ($(QUEUES),0)
LANES := "$(CORES) $(LEAD) $(BLOCK_CONFIGS)"
else ifeq ($(QUEUES),1)
LANES := "$(LEAD_CORES) $(LEAD)" "1 $(BLOCK_CONFIGS)"
else
LANES := "$(LEAD_CORES) $(LEAD)" "1 $(call every_other,$(BLOCK_CONFIGS))" \
  "1 $(call every_other,$(wordlist 2,$(words $(BLOCK_CONFIGS)),$(BLOCK_CONFIGS)))"
endif

# each log is printed once all have ended
signoff: $(VENV)/stamp
	@mkdir -p build/logs; pids=""; for lane in $(LANES); do \
	  set -- $$lane; cores=$$1; shift; \
	  (failed=0; for config in "$$@"; do \
	    signoff run -j $$cores $$config > build/logs/signoff_$$(basename $$config .toml).log 2>&1 || failed=1; \
	  done; exit $$failed) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/signoff_$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

cputime: $(VENV)/stamp
	$(PYTHON) -m analysis.cputime $(patsubst signoff/%.toml,build/signoff/%/spec,$(CONFIGS))

# review runs, recorded in doc/review_runs.rst
# function started with pg high must report its start and give no t_close_us.
opposite-state: guard
	mkdir -p build
	signoff sim -j $(SIM_CORES) signoff/lesrec.toml function --corner ff_hot --at pg_init=1 > build/opposite-function.log 2>&1; \
	  cat build/opposite-function.log; grep -q 'pg_start_v=' build/opposite-function.log && \
	  ! grep -q 't_close_us=' build/opposite-function.log
	signoff sim -j $(SIM_CORES) signoff/lesrec.toml quiescent --corner tt --at pg_init=1

# The copy holds a reference without its start-up, in its schematic and its layout alike, so
# both benches must run, read the dead reference and print no figure.
dead-reference:
	rm -rf build/dead-reference && mkdir -p build/dead-reference
	git ls-files | tar -cf - -T - | tar -xf - -C build/dead-reference
	cd build/dead-reference && patch -p1 < tests/faults/dead_reference.patch
	$(MAKE) -C build/dead-reference layout guard
	cd build/dead-reference && signoff run -j $(CORES) signoff/reference.toml --only lvs
	cd build/dead-reference && signoff sim -j $(SIM_CORES) signoff/lesrec.toml quiescent --corner tt > quiescent.log 2>&1; \
	  cat quiescent.log; grep -q 'iref_na=' quiescent.log && ! grep -q 'iq_na=' quiescent.log
	cd build/dead-reference && signoff sim -j $(SIM_CORES) signoff/lesrec.toml loop --corner tt > loop.log 2>&1; \
	  cat loop.log; grep -q 'iref_na=' loop.log && ! grep -q 'peak_gain_db=' loop.log

creep: guard
	signoff sim -j $(SIM_CORES) signoff/lesrec.toml creep --corner ff_hot

half-slope: guard
	signoff sim -j $(SIM_CORES) signoff/lesrec.toml threshold --corner tt --samples 0 --at slope=0.03
	signoff sim -j $(SIM_CORES) signoff/lesrec.toml threshold --corner tt --samples 0 --at slope=0.015

# Each RF bench at its own step and at half of it, at every corner.
STEP_BENCHES ?= held net function stress
# A row that misses makes signoff sim exit non-zero, so every run goes on and the target fails at the end.
step-check: guard
	@status=0; for bench in $(STEP_BENCHES); do for corner in tt ss_cold ff_hot; do \
	  case $$bench in stress) steps="0.1u 50n";; *) steps="10p 5p";; esac; \
	  for step in $$steps; do \
	    signoff sim -j $(SIM_CORES) --out build/signoff/step_$$bench signoff/lesrec.toml $$bench --corner $$corner --at step=$$step || status=1; \
	  done; done; done; exit $$status

# Each detector bench at every corner, with its store 1 % smaller and larger and its largest
# step halved, against its runs as they stand, and the tap bench's recorded failing case; then
# the planted hysteresis fault's threshold runs and the draw bench on the circuits and layout of
# the third pg_rise_sigma attempt, each in a copy of the tree. Recorded in doc/review_runs.rst.
ATTEMPT_3 := cfc97e4
edge-robustness: layout guard $(VENV)/stamp
	rm -rf build/robustness && mkdir -p build/robustness/copies/hysteresis build/robustness/copies/attempt_3
	git ls-files | tar -cf - -T - | tar -xf - -C build/robustness/copies/hysteresis
	cd build/robustness/copies/hysteresis && patch -p1 < tests/faults/hysteresis_polarity.patch
	git ls-files | tar -cf - -T - | tar -xf - -C build/robustness/copies/attempt_3
	git archive $(ATTEMPT_3) circuits layout | tar -xf - -C build/robustness/copies/attempt_3
	$(MAKE) -C build/robustness/copies/hysteresis layout guard
	$(MAKE) -C build/robustness/copies/attempt_3 layout guard
	$(PYTHON) -m analysis.edge_robustness --cores $(CORES) \
	  --copy hysteresis_fault:build/robustness/copies/hysteresis:threshold \
	  --copy attempt_3:build/robustness/copies/attempt_3:draw

# Each device group's share of the rising threshold's spread at ss_cold, from schematic runs that
# keep one group's mismatch at a time, seeds 1 and 2. Recorded in doc/mismatch.rst.
contributions: guard $(VENV)/stamp
	$(PYTHON) -m analysis.contributions --cores $(CORES)

# pg_rise_sigma, extracted, on the fixed seed and three more; writes doc/pooled_sigma.rst.
pooled-sigma: layout guard $(VENV)/stamp
	$(PYTHON) -m analysis.pooled_sigma --cores $(CORES)

# held on the extracted multiplier with its wire capacitors scaled by the capacitor corner
scaled-wires: layout guard $(VENV)/stamp
	signoff extract -j $(CORES) signoff/multiplier.toml multiplier
	$(PYTHON) layout/scale_extracted.py build/extracted/multiplier.spice 1.1 build/extracted/multiplier_wires_1.1.spice
	$(PYTHON) layout/scale_extracted.py build/extracted/multiplier.spice 0.9 build/extracted/multiplier_wires_0.9.spice
	-signoff sim -j $(SIM_CORES) -D factor=1.1 --out build/signoff/scaled_wires_ss_cold review/scaled_wires.toml held --corner ss_cold
	-signoff sim -j $(SIM_CORES) -D factor=0.9 --out build/signoff/scaled_wires_ff_hot review/scaled_wires.toml held --corner ff_hot

# Each block's shortest bench at the crossings of the specification's ranges.
CROSSING_BENCHES ?= held loop startup quiescent threshold switchload
CROSSING_CORNERS ?= ss_hot ff_cold ff_hot_floor ss_passives_fast ff_passives_slow
# Where the rising threshold lies below 1.2 V, quiescent also holds 1.1 V, so that it reads the
# detector in accumulate.
CROSSING_ACCUMULATE ?= ff_cold ff_passives_slow
crossings: guard
	@mkdir -p build && rm -f build/crossings.log
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  signoff sim -j $(SIM_CORES) review/crossings.toml $$bench --corner $$corner --samples 0 >> build/crossings.log 2>&1 || status=1; \
	done; done; \
	for corner in $(CROSSING_ACCUMULATE); do \
	  signoff sim -j $(SIM_CORES) review/crossings.toml quiescent --corner $$corner --at vhold=1.1 >> build/crossings.log 2>&1 || status=1; \
	done; cat build/crossings.log; exit $$status

# The model against the extracted transistors at points that its fit never uses, at every
# corner, recorded in doc/model_range.rst. Each corner's points are in its command.log.
model-range: layout model guard $(VENV)/stamp
	signoff sim -j $(call least,3,$(CORES)) --out build/signoff/model_range review/model_range.toml model_range --corner tt,ss_cold,ff_hot
	grep -E '^range' build/signoff/model_range/spec/model_range/*/command.log

# Held current against input power at each corner and against the inductor value at tt, each
# point its own signoff sim on one core, two at a time where there are two cores, written to
# doc/data/.
datasheet-runs: layout guard $(VENV)/stamp
	$(PYTHON) -m analysis.datasheet_runs -j $(SIM_CORES)

# the datasheet's tables of the model bench and the thresholds, from the last make check
datasheet-data: $(VENV)/stamp
	$(PYTHON) -m analysis.datasheet_data build/signoff/lesrec/spec

# the datasheet's PNGs in doc/, from the CSVs in doc/data/
plots: $(VENV)/stamp
	$(PYTHON) doc/plots.py

# Open-circuit vstore and the largest lv diode voltage against input power, recorded in
# doc/strong_field.rst. The point at -30 dBm lies under the range and brackets vstore's 2.5 V.
STRONG_FIELD_LEVELS ?= -30 -25 -20 -15 -10 -5
STRONG_FIELD_CORNERS ?= tt
# Each point runs twice, from under its level and from STRONG_FIELD_OFFSET volts higher, so that
# the two ends bracket it. Every run is its own, two at a time where there are two cores. The
# summary fails on a run with no figures and on a point whose two runs do not bracket the level.
STRONG_FIELD_OFFSET ?= 0.2
# Each run empties only its own folder, so a run of some levels keeps the others.
strong-field: layout guard $(VENV)/stamp
	mkdir -p build/sweeps/strong_field
	-for corner in $(STRONG_FIELD_CORNERS); do for level in $(STRONG_FIELD_LEVELS); do for offset in 0 $(STRONG_FIELD_OFFSET); do \
	  echo $$corner $$level $$offset; done; done; done | \
	  xargs -n 3 -P $(SIM_CORES) sh -c 'signoff sim -j 1 --out build/sweeps/strong_field/$$0_$$1_$$2 review/strongfield.toml strongfield \
	    --corner $$0 --at prf_dbm=$$1 --at start_offset=$$2 > build/sweeps/strong_field/$$0_$$1_$$2.log 2>&1'
	$(PYTHON) -m analysis.strong_field build/sweeps/strong_field --corners $(STRONG_FIELD_CORNERS) \
	  --levels $(STRONG_FIELD_LEVELS) --offset $(STRONG_FIELD_OFFSET)

# The held current at tt with the shunt MIM Cm drawn, drawn 10 % longer, and beside a bench
# capacitor of plus and minus 10 % of Cm, each on a patched copy of the tree (doc/cm_sweep.rst).
CM_BENCH_CAPACITORS ?= 0.215f -0.215f
# A row that misses is a result here; the target fails only on a run without its figures.
cm-sweep: layout guard
	rm -rf build/sweeps/cm && mkdir -p build/sweeps/cm
	-signoff sim -j 1 --out build/sweeps/cm/nominal review/cm_sweep.toml held --corner tt > build/sweeps/cm/nominal.log 2>&1
	for copy in longer_plate bench_capacitor; do \
	  mkdir -p build/sweeps/cm/$$copy && git ls-files | tar -cf - -T - | tar -xf - -C build/sweeps/cm/$$copy && \
	  (cd build/sweeps/cm/$$copy && patch -p1 < review/shunt_$$copy.patch) || exit 1; \
	done
	$(MAKE) -C build/sweeps/cm/longer_plate layout guard
	cd build/sweeps/cm/longer_plate && signoff run -j $(CORES) signoff/multiplier.toml --only drc
	cd build/sweeps/cm/longer_plate && \
	  { signoff sim -j 1 --out build/sweeps/cm review/cm_sweep.toml held --corner tt > ../longer_plate.log 2>&1; true; }
	$(MAKE) -C build/sweeps/cm/bench_capacitor layout guard
	cd build/sweeps/cm/bench_capacitor && \
	  for capacitance in $(CM_BENCH_CAPACITORS); do \
	    signoff sim -j 1 --out build/sweeps/cm_$$capacitance review/cm_sweep.toml held --corner tt --at cbench=$$capacitance \
	      > ../bench_$$capacitance.log 2>&1; \
	  done; true
	@status=0; for log in build/sweeps/cm/*.log; do \
	  echo "$$log"; grep -E '^held |^row ' $$log || true; \
	  grep -q 'iout_na=' $$log && grep -q 'ck_ff=' $$log || { echo "$$log: no iout_na or ck_ff"; status=1; }; \
	done; exit $$status

clean:
	rm -rf build
