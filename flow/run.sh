#!/bin/sh
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# STOCK FLOW
/usr/bin/time -o time.txt -f "%e %U %S" \
  make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    GUEVO_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > flow.log 2>&1 || { tail -40 flow.log; exit 1; }

# SLACK BY CORNER AND OPEN NETS
GUEVO_RESULTS=$work/results/sky130hd/guevo_cal/base \
GUEVO_SLOW_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
GUEVO_FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  openroad -no_init -exit -threads 1 "$root/flow/report.tcl" > checks.log 2>&1 || { tail -20 checks.log; exit 1; }

cd "$root"
python3 bench/flow_figures.py "$work"
