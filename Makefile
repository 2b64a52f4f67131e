PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/guevo.toml

.PHONY: all cosim fullcal test pytest signoff logic-cases clean

all: cosim

# COSIM OBJECT
cosim: build/cosim/guevo_cal_cosim.so

# vlnggen names its object after a .v source, so the .sv build comes out as
# ".so" and is renamed; vlnggen exits 0 even when Verilator fails, so the
# rename is what stops a broken build.
build/cosim/guevo_cal_cosim.so: rtl/guevo_cal.sv bench/guevo_cal_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module guevo_cal_cosim ../../bench/guevo_cal_cosim.sv ../../rtl/guevo_cal.sv && mv .so guevo_cal_cosim.so

# MAIN JOB
fullcal: cosim
	$(SIGNOFF) sim $(CONFIG) fullcal --corner tt

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
