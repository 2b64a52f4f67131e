PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/guevo.toml

.PHONY: all deps model flow datasheet cosim layout layout-png merged fullcal crossings range-mismatch reltol tcomp-study step-study test pytest signoff clean

all: cosim merged

# PACKAGES
# The main job and the tests install what they import, so a fresh machine
# needs no other step. The kit and the EDA tools come with the machine.
APT_PACKAGES = make patch g++ time
PIP_PACKAGES = numpy pytest matplotlib

deps:
	dpkg -s $(APT_PACKAGES) >/dev/null 2>&1 || { \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PACKAGES) >/dev/null; }
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet $(PIP_PACKAGES)

# COSIM OBJECT
cosim: build/cosim/guevo_cal_cosim.so

# vlnggen names its object after a .v source, so the .sv build comes out as
# ".so" and is renamed; vlnggen exits 0 even when Verilator fails, so the
# rename is what stops a broken build.
build/cosim/guevo_cal_cosim.so: rtl/guevo_cal.sv bench/guevo_cal_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module guevo_cal_cosim ../../bench/guevo_cal_cosim.sv ../../rtl/guevo_cal.sv && mv .so guevo_cal_cosim.so

# LAYOUT
# Each block's Magic script runs in build/layout and writes its GDS there.
# The block's .mag files from an earlier run are removed first, because the
# script's load would read them back and keep their shapes under the new ones.
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS = guevo_ring guevo_dac guevo_ls

layout: $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@ build/layout/$*.mag build/layout/$*_*.mag
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	test -s $@ || { cat build/layout/$*.log; exit 1; }

# MERGED NETLISTS
# The whole-circuit benches simulate each drawn block's extraction with each
# group of parallel units or fingers written as one device of the unit's own
# width with the kit's mult and ngspice's m, and its shorted dummies dropped;
# every wiring capacitor is kept. Magic's netlist has one device a unit, which
# doubles the CPU time of the whole circuit, and an nf device of the group's
# whole width takes another corner shift of the threshold than the units.
merged: $(BLOCKS:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds scripts/merge_units.py
	$(SIGNOFF) extract signoff/$*.toml $* > build/layout/$*.extract.log 2>&1 || { cat build/layout/$*.extract.log; exit 1; }
	mkdir -p build/merged
	$(PYTHON) scripts/merge_units.py build/extracted/$*.spice $@

# MAIN JOB
fullcal: deps
	$(MAKE) cosim merged
	$(SIGNOFF) sim $(CONFIG) fullcal --corner tt

# MODEL TABLE
# The cal bench's sweeps at the three corners, fitted into the committed table.
MODEL_CORNERS = tt ss ff

model: cosim merged
	rm -rf build/model && mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) cal --corner $$corner --samples 0 --out build/model/$$corner \
	    > build/model/$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) scripts/fit_model.py --table model/guevo_osc_params.svh \
	  $(foreach corner,$(MODEL_CORNERS),build/model/$(corner)/spec/cal/$(corner))

# CROSSINGS AND TOLERANCE COMPARISON
# Runs outside CI, each with its own sign-off folder (make -j4 crossings).
# A failed run keeps its log, marked FAILED, so the results are kept either way.
CROSSINGS = wake.ss_hv sleep.ss_hv trim.ss_hv wake.ff_lv sleep.ff_lv trim.ff_lv \
            supply63.ss range.sf range.fs wake.sf wake.fs \
            tempco.ff_res_high tempco.ss_res_low tempco.sf tempco.fs range.ff_res_high range.ss_res_low
RELTOL = wake.tt fullcal_start.tt

crossings: cosim merged $(CROSSINGS:%=build/crossings/%.log)

# The range rows over 20 fixed-seed mismatch samples at ss and ff, run once.
range-mismatch: cosim merged
	mkdir -p build/range-mismatch
	$(SIGNOFF) sim bench/range_mismatch.toml range --out build/range-mismatch/run \
	  > build/range-mismatch/range.log 2>&1 || echo FAILED >> build/range-mismatch/range.log

reltol: cosim merged $(RELTOL:%=build/reltol/default.%.log) $(RELTOL:%=build/reltol/tight.%.log)

# $(call sim,CONFIG,PREFIX) runs the bench and corner named by the log's stem.
sim = $(SIGNOFF) sim $(1) $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 \
  -D run=$(2)$(subst .,_,$*) > $@.part 2>&1 || echo FAILED >> $@.part; mv $@.part $@

build/crossings/%.log: FORCE
	mkdir -p $(@D)
	$(call sim,bench/crossings.toml,)

build/reltol/default.%.log: FORCE
	mkdir -p $(@D)
	$(call sim,bench/crossings.toml,default_)

build/reltol/tight.%.log: FORCE
	mkdir -p $(@D)
	$(call sim,bench/reltol.toml,tight_)

# TEMPERATURE SHARE STUDY
# The DC study of guevo_tcomp at the specification's corners and the passives
# crossings (bench/tcomp.toml), outside CI, each corner in its own folder
# (make -j5 tcomp-study). A failed run keeps its log, marked FAILED.
TCOMP_CORNERS = ss tt ff ff_res_high ss_res_low

tcomp-study: merged $(TCOMP_CORNERS:%=build/tcomp-study/%.log)

build/tcomp-study/%.log: FORCE
	mkdir -p $(@D)
	$(SIGNOFF) sim bench/tcomp.toml tcomp_dc --corner $* --out build/tcomp-study/$* > $@.part 2>&1 || echo FAILED >> $@.part; mv $@.part $@

# TIME-STEP STUDY
# Variants of the whole-circuit decks at fixed step caps and under error
# control (bench/step.toml), outside CI, each run in its own folder
# (make -j4 step-study). The 0.05 ns run of each bench is the reference. The
# long runs are listed first so that four slots finish together.
STEP_PLAIN = c050_t7 c100_t7 c200_t7 c100_t1 c200_t1 e500_t7 e500_t1 g200_t7
STEP_COSIM = c050_t1 c100_t1 c200_t1 c100_t7 c200_t7 e500_t7 e500_t1 g200_t1
STEP_SIXTH = c050_t1 c100_t1 c200_t1 c200_t7
STEP_CORNERS = ss tt ff
STEP_RUNS = step_start.tt.c050_t1 step_sixth.tt.c050_t1 \
            $(foreach corner,$(STEP_CORNERS),$(STEP_PLAIN:%=step_range.$(corner).%) $(STEP_PLAIN:%=step_search.$(corner).%)) \
            $(filter-out step_start.tt.c050_t1,$(STEP_COSIM:%=step_start.tt.%)) \
            $(STEP_SIXTH:%=step_sixth.ss.%) $(STEP_SIXTH:%=step_sixth.ff.%) \
            $(filter-out step_sixth.tt.c050_t1,$(STEP_SIXTH:%=step_sixth.tt.%))

step-study: cosim merged
	$(PYTHON) scripts/step_study.py decks $(sort $(STEP_PLAIN) $(STEP_COSIM))
	$(MAKE) $(STEP_RUNS:%=build/step-study/logs/%.log)
	$(PYTHON) scripts/step_study.py table build/step-study/runs > build/step-study/table.rst

# The search steps read the held code and the next one up at each corner.
step_word = $(word $(1),$(subst ., ,$*))

build/step-study/logs/%.log: FORCE
	mkdir -p $(@D)
	$(SIGNOFF) sim bench/step.toml $(call step_word,1) --corner $(call step_word,2) --samples 0 \
	  -D setting=$(call step_word,3) -D held=$(if $(filter ff,$(call step_word,2)),31,30) \
	  --out build/step-study/runs/$* > $@.part 2>&1 || echo FAILED >> $@.part; mv $@.part $@

FORCE:

# LOGIC FLOW
# The kit's stock OpenROAD flow on the calibration logic, in build/flow.
flow:
	sh flow/run.sh

# DATASHEET
# RUN names the sign-off run that wrote build/signoff/guevo, for every caption,
# and CROSSINGS_RUN the make crossings run whose tempco folders it reads.
datasheet:
	test -n "$(RUN)" || { echo 'set RUN, e.g. make datasheet RUN="sign-off run on commit abc1234"'; exit 1; }
	test -n "$(CROSSINGS_RUN)" || { echo 'set CROSSINGS_RUN, e.g. CROSSINGS_RUN="make crossings on commit abc1234"'; exit 1; }
	$(PYTHON) scripts/datasheet.py --run "$(RUN)" --crossings-run "$(CROSSINGS_RUN)"

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

# The four configurations run side by side, because the whole search on
# transistors sets the length of the run and leaves the other cores free.
CONFIGS = guevo guevo_ring guevo_dac guevo_ls

signoff: cosim merged
	rm -rf build/logs && mkdir -p build/logs
	for name in $(CONFIGS); do \
	  ( $(SIGNOFF) run signoff/$$name.toml > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	status=0; for name in $(CONFIGS); do \
	  echo "== signoff run signoff/$$name.toml"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

layout-png: layout
	for name in $(BLOCKS); do \
	  $(PYTHON_EXE) scripts/layout_png.py build/layout/$$name.gds doc/$${name}_layout.png || exit 1; \
	done

test: deps
	$(MAKE) pytest signoff

clean:
	rm -rf build
