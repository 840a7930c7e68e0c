#!/bin/sh
set -eu

bench=${1:?usage: tb/run.sh keepalive_bench|keepalive_reset}
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
netlist=build/netlist/keepalive.v
python=build/venv/bin/python

case $bench in
    keepalive_bench) top=tb/keepalive_tb.sv; figure=failures ;;
    keepalive_reset) top=tb/keepalive_reset.sv; figure=unknown_outputs ;;
    *) echo "unknown bench $bench" >&2; exit 2 ;;
esac

for file in "$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" "$python"; do
    test -e "$file" || { echo "missing $file (run make all)" >&2; exit 1; }
done

# the netlist has no timescale of its own. iverilog leaves the kit's specify blocks out
# (with a "sorry" for each ifnone edge path), so the cells run at zero delay.
printf '+timescale+1ns/1ps\n' >"$dir/$bench.cmd"

build() {
    view=$1
    shift
    iverilog -g2012 -o "$dir/$bench.$view.vvp" "$@" >"$dir/$bench.$view.build.log" 2>&1 ||
        { cat "$dir/$bench.$view.build.log" >&2; echo "$bench: $view does not build" >&2; exit 1; }
    vvp -n "$dir/$bench.$view.vvp" >"$dir/$bench.$view.log" 2>&1 ||
        { tail -20 "$dir/$bench.$view.log" >&2; echo "$bench: $view simulation failed" >&2; exit 1; }
}

build rtl "$top" rtl/keepalive.sv
build gate -c "$dir/$bench.cmd" "$netlist" "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" "$top"

grep -h '^mismatch\|^unknown' "$dir/$bench.rtl.log" "$dir/$bench.gate.log" | head -20 >&2 || true
$python post/keepalive.py "$figure" rtl="$dir/$bench.rtl.log" gate="$dir/$bench.gate.log"
