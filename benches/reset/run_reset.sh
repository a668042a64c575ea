#!/bin/sh
# usage: run_reset.sh [NETLIST]
set -eu

netlist=${1:-build/rtl/tsmon_control_gates.v}
out=${SIGNOFF_DIR:-build/reset}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

if [ ! -s "$netlist" ]; then
    echo "error: $netlist is missing (make gates)" >&2
    exit 1
fi
mkdir -p "$out"

# The kit's models need -gno-specify, and Icarus still reports each of their
# ifnone paths, so those lines go to the log alone.
iverilog -g2012 -gno-specify -o "$out/reset.vvp" benches/reset/reset_test.sv "$netlist" \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2> "$out/iverilog.log" || {
    cat "$out/iverilog.log" >&2
    exit 1
}
grep -v "sorry: ifnone" "$out/iverilog.log" >&2 || true

vvp -n "$out/reset.vvp" > "$out/reset.log"
cat "$out/reset.log"
grep -q "^unknown_outputs = [0-9][0-9]*$" "$out/reset.log"
