#!/usr/bin/env bash
# PAVIC sequencer testbench run

set -euo pipefail

cd "$(dirname "$0")/.."
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

# Select the RTL, or a netlist given as the argument on the kit's functional cell models
if [ $# -ge 1 ]; then
    cells="${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/verilog"
    sources=(-DFUNCTIONAL -DUNIT_DELAY= "$1" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")
    echo "logic: netlist $1 on functional cell models"
else
    sources=(rtl/pavic_seq.sv)
    echo "logic: RTL rtl/pavic_seq.sv"
fi

# Compile
if ! iverilog -g2012 -s pavic_seq_tb -o "$work/pavic_seq_tb.vvp" tb/pavic_seq_tb.sv "${sources[@]}"; then
    echo "logic: compilation failed" >&2
    exit 1
fi

# Simulate
log="$work/pavic_seq_tb.log"
if ! vvp -n "$work/pavic_seq_tb.vvp" | tee "$log"; then
    echo "logic: simulation failed" >&2
    exit 1
fi

# Check that both figures were printed
status=0
for figure in failures unknown_outputs; do
    if ! grep -Eq "^$figure = [0-9]+$" "$log"; then
        echo "logic: no '$figure' line in the simulation output" >&2
        status=1
    fi
done
exit $status
