#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export WORK_HOME=$work
export NUM_CORES=2
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# abc hangs when TMPDIR is long or TERM is dumb
export TMPDIR=/tmp TERM=xterm

# The stock flow's makefile is not safe in parallel, so a caller's -j must not reach it.
unset MAKEFLAGS MFLAGS

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# STOCK FLOW
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > flow.log 2>&1; then
    tail -40 flow.log >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

export RESULTS_DIR=$work/results/sky130hd/mode_reg/base
export SDC_FILE=$root/flow/mode_reg.sdc
for file in 6_final.odb 6_final.spef 6_final.gds; do
    test -s "$RESULTS_DIR/$file" || { echo "run.sh: the flow left no $file" >&2; exit 1; }
done

# TIMING AT EACH CORNER
CORNER_LIBERTY=$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib \
    openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > timing_slow.rpt
CORNER_LIBERTY=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > timing_fast.rpt

# ANTENNAS AND ROUTED NETLIST
ROUTED_VERILOG=$work/mode_reg_routed.v openroad -exit -no_init -threads 1 "$root/flow/routed.tcl" > routed.log

yosys -q -l routed_json.log -p "
    read_liberty -lib $liberty/sky130_fd_sc_hd__tt_025C_1v80.lib
    read_verilog $work/mode_reg_routed.v
    hierarchy -check -purge_lib -top mode_reg
    write_json $work/mode_reg_routed.json.tmp"
mv mode_reg_routed.json.tmp mode_reg_routed.json
