#!/usr/bin/env bash
# PAVIC sequencer flow

set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work="${SIGNOFF_DIR:-build/flow}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}" PDK="${PDK:-sky130A}"
cores="${FLOW_CORES:-1}"
libs="$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lib"
cells="$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/verilog"
start=$(date +%s)

# Check the tools and the kit
for tool in make openroad yosys klayout iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
for file in "$FLOW_HOME/Makefile" "$libs/sky130_fd_sc_hd__tt_025C_1v80.lib" "$cells/sky130_fd_sc_hd.v"; do
    [ -f "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done

# Copy the configuration into the run folder, because ORFS writes beside it
rm -rf "$work/config" "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work/config"
cp flow/config.mk flow/pavic_seq.sdc flow/pavic_seq_cts.tcl "$work/config/"

# Run the stock flow through routing and the final report
echo "flow: ORFS on rtl/pavic_seq.sv, platform sky130hd, $cores core(s), log in $work/flow.log"
if ! make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$work/config/config.mk" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" \
        PAVIC_ROOT="$root" PAVIC_FLOW="$work/config" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "flow: the ORFS flow failed" >&2
    exit 1
fi
results="$work/results/sky130hd/pavic_seq/base"
reports="$work/reports/sky130hd/pavic_seq/base"
echo "flow: ORFS finished after $(( $(date +%s) - start )) s"

# Run the power workload on the routed netlist
echo "flow: power workload on the routed netlist, kit's functional cell models"
iverilog -g2012 -s pavic_seq_power_tb -DFUNCTIONAL -DUNIT_DELAY=#0.001 -o "$work/power.vvp" \
    flow/pavic_seq_power_tb.sv "$results/6_final.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
vvp -n "$work/power.vvp" +vcd="$work/power.vcd" > "$work/power.log"
grep -q "power workload: 8 conversions" "$work/power.log" || { echo "flow: the power workload did not finish" >&2; exit 1; }

# Time the routed design, count its antenna violations and take its power
export RESULTS_DIR="$results" REPORTS_DIR="$reports" POWER_VCD="$work/power.vcd"
export SLOW_LIB_FILES="$libs/sky130_fd_sc_hd__ss_100C_1v60.lib"
export FAST_LIB_FILES="$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib"
export TYPICAL_LIB_FILES="$libs/sky130_fd_sc_hd__tt_025C_1v80.lib"
echo "flow: timing at ss_100C_1v60 and ff_n40C_1v95, power at tt_025C_1v80"
if ! openroad -exit -no_init -threads 1 flow/figures.tcl > "$work/figures.log" 2>&1; then
    tail -20 "$work/figures.log" >&2
    echo "flow: the figures session failed" >&2
    exit 1
fi
sed -n 's/^figure: \(.* corner,\|clock to output\)/flow: \1/p' "$work/figures.log"

# Read the figures, and count the detailed router's violations from its log and its report
if ! python3 flow/flow_figures.py "$work/figures.log" "$work/logs/sky130hd/pavic_seq/base/5_2_route.log" \
        "$reports/5_route_drc.rpt" > "$work/figures.txt"; then
    echo "flow: the figures could not be read" >&2
    exit 1
fi

# Report the CPU time of this script and everything it ran
times > "$work/times.log"
cpu=$(awk 'END { split($1, user, "m"); split($2, kernel, "m"); printf "%.0f", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' "$work/times.log")
echo "flow: finished after $(( $(date +%s) - start )) s, $cpu CPU-s"

cat "$work/figures.txt"
