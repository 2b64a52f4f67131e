PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/guevo.toml

.PHONY: all cosim layout fullcal test pytest signoff logic-cases clean

all: cosim layout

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

# MAIN JOB
fullcal: cosim
	$(SIGNOFF) sim $(CONFIG) fullcal --corner tt

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
