#!/bin/sh
set -eu

out=${1:-${SIGNOFF_DIR:-build/rtl}}
mkdir -p "$out"

# gon_mod has no delays, so the timescale it inherits from the file before it is harmless
compile() {
    name=$1
    shift
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/$name.vvp" "$@" >"$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log" >&2
        echo "gon_mod benches: $name does not compile" >&2
        exit 1
    fi
}

simulate() {
    name=$1
    figure=$2
    if ! vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1; then
        cat "$out/$name.log" >&2
        echo "gon_mod benches: $name did not finish" >&2
        exit 1
    fi
    lines=$(grep -c "^$figure = " "$out/$name.log" || true)
    if [ "$lines" -ne 1 ] || ! grep -Eq "^$figure = [0-9]+\$" "$out/$name.log"; then
        cat "$out/$name.log" >&2
        echo "gon_mod benches: $name printed no single line '$figure = N'" >&2
        exit 1
    fi
    grep -v '\$finish called' "$out/$name.log"
}

compile gon_mod_tb rtl/gon_macro.sv rtl/gon_mod.sv tb/gon_mod_tb.sv
compile gon_mod_reset_tb tb/gon_mod_reset_tb.sv rtl/gon_mod.sv

simulate gon_mod_tb failures
simulate gon_mod_reset_tb unknown_outputs
