PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/guevo.toml

.PHONY: all cosim layout layout-png merged fullcal crossings reltol test pytest signoff clean

all: cosim merged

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
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS = guevo_ring guevo_dac guevo_ls

layout: $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	test -s $@ || { cat build/layout/$*.log; exit 1; }

# MERGED NETLISTS
# The whole-circuit benches simulate each drawn block's extraction with its
# parallel units and fingers merged into nf devices and its shorted dummies
# dropped; every wiring capacitor is kept. Magic's netlist has one device a
# unit, which doubles the CPU time of the whole circuit.
merged: $(BLOCKS:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds scripts/merge_units.py
	$(SIGNOFF) extract signoff/$*.toml $* > build/layout/$*.extract.log 2>&1 || { cat build/layout/$*.extract.log; exit 1; }
	mkdir -p build/merged
	$(PYTHON) scripts/merge_units.py build/extracted/$*.spice $@

# MAIN JOB
fullcal: cosim merged
	$(SIGNOFF) sim $(CONFIG) fullcal --corner tt

# CROSSINGS AND TOLERANCE COMPARISON
# Runs outside CI, each with its own sign-off folder (make -j4 crossings).
# A failed run keeps its log, marked FAILED, so the results are kept either way.
CROSSINGS = wake.ss_hv sleep.ss_hv trim.ss_hv wake.ff_lv sleep.ff_lv trim.ff_lv \
            supply63.ss range.sf range.fs wake.sf wake.fs
RELTOL = wake.tt fullcal_start.tt

crossings: cosim merged $(CROSSINGS:%=build/crossings/%.log)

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

FORCE:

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

test: pytest signoff

clean:
	rm -rf build
