#!/bin/sh
set -eu

out=${1:-${SIGNOFF_DIR:-build/rtl}}
mkdir -p "$out"
PATH=/usr/local/bin:/usr/bin:$PATH
export PATH

for tool in iverilog vvp yosys yosys-config; do
    if ! command -v "$tool" > /dev/null; then
        echo "gon_mod benches: $tool not found" >&2
        exit 1
    fi
done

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
}

figure() {
    sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$out/$1.log"
}

# the reset test also runs on a gate netlist, whose next-state gates carry an unknown that an if
# in the RTL would resolve to its else branch
# abc can hang under a long TMPDIR, so yosys runs with /tmp
gates=$out/gon_mod_gates.v
rm -f "$gates"
if ! TMPDIR=/tmp yosys -q -l "$out/gon_mod_gates.synth.log" \
    -p "read_slang rtl/gon_mod.sv; synth -top gon_mod; write_verilog -noattr -noexpr $gates" \
    > /dev/null 2>&1; then
    tail -n 30 "$out/gon_mod_gates.synth.log" >&2
    echo "gon_mod benches: synthesis of gon_mod failed" >&2
    exit 1
fi
if ! grep -q '\$_DFF' "$gates"; then
    echo "gon_mod benches: the gate netlist $gates holds no flip-flops" >&2
    exit 1
fi
cells=$(yosys-config --datdir)

compile gon_mod_tb rtl/gon_macro.sv rtl/gon_mod.sv tb/gon_mod_tb.sv
compile gon_mod_reset_tb tb/gon_mod_reset_tb.sv rtl/gon_mod.sv
compile gon_mod_reset_gates tb/gon_mod_reset_tb.sv "$gates" "$cells/simcells.v" "$cells/simlib.v"

simulate gon_mod_tb failures
simulate gon_mod_reset_tb unknown_outputs
simulate gon_mod_reset_gates unknown_outputs

grep -v '\$finish called' "$out/gon_mod_tb.log"
grep -v -e '\$finish called' -e '^unknown_outputs = ' "$out/gon_mod_reset_tb.log" | sed 's/^/rtl: /'
grep -v -e '\$finish called' -e '^unknown_outputs = ' "$out/gon_mod_reset_gates.log" | sed 's/^/gates: /'
rtl=$(figure gon_mod_reset_tb unknown_outputs)
gate=$(figure gon_mod_reset_gates unknown_outputs)
echo "info: reset test on the RTL finds $rtl unknown outputs"
echo "info: reset test on the gate netlist finds $gate unknown outputs"
echo "unknown_outputs = $((rtl + gate))"
