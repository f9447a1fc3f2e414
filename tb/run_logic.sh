#!/usr/bin/env bash
# PAVIC sequencer testbench run

set -euo pipefail

cd "$(dirname "$0")/.."
work="${SIGNOFF_DIR:-build/logic}"
netlist="${1:-build/rtl/pavic_seq_syn.v}"
cells="${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/verilog"
mkdir -p "$work"

# Check the synthesized netlist, which this bench does not build
if [ ! -s "$netlist" ]; then
    echo "logic: no synthesized netlist at $netlist (make rtl writes it)" >&2
    exit 1
fi

# Run the testbench on one design and keep its two figures
declare -A failures unknowns
run_bench() {
    local name=$1
    shift
    echo "logic: $name run on $1"
    if ! iverilog -g2012 -s pavic_seq_tb -o "$work/$name.vvp" tb/pavic_seq_tb.sv "$@"; then
        echo "logic: $name compilation failed" >&2
        return 1
    fi
    if ! vvp -n "$work/$name.vvp" > "$work/$name.log"; then
        sed "s/^/$name: /" "$work/$name.log"
        echo "logic: $name simulation failed" >&2
        return 1
    fi
    sed "s/^/$name: /" "$work/$name.log"
    local figure
    for figure in failures unknown_outputs; do
        if ! grep -Eq "^$figure = [0-9]+$" "$work/$name.log"; then
            echo "logic: no '$figure' line in the $name run" >&2
            return 1
        fi
    done
    failures[$name]=$(sed -n 's/^failures = //p' "$work/$name.log")
    unknowns[$name]=$(sed -n 's/^unknown_outputs = //p' "$work/$name.log")
}

# Run on the RTL, then on the netlist, both with the kit's functional cell models
# The flops' 1 ps delay keeps the registers behind the clock gates from seeing values of the same edge.
run_bench rtl rtl/pavic_seq.sv -DFUNCTIONAL -DUNIT_DELAY=#0.001 "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
run_bench netlist "$netlist" -DFUNCTIONAL -DUNIT_DELAY=#0.001 "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"

# Report each run, then both together
for name in rtl netlist; do
    if [ "${failures[$name]}" -ne 0 ] || [ "${unknowns[$name]}" -ne 0 ]; then
        echo "logic: the $name run FAILED with ${failures[$name]} failed checks and ${unknowns[$name]} unknown output bits"
    else
        echo "logic: the $name run passed"
    fi
done
echo "failures = $(( failures[rtl] + failures[netlist] ))"
echo "unknown_outputs = $(( unknowns[rtl] + unknowns[netlist] ))"
