#!/bin/sh
# Build the co-simulation libraries for ngspice d_cosim

set -eu

out=build/cosim
kit_cells=/opt/pdk/asap7/netlist/asap7sc7p5t_28_L.sp

fail() {
    echo "build_cosim: $*" >&2
    for log in "$out"/vlnggen.log "$out"/*/vlnggen.log; do
        if [ -f "$log" ]; then
            tail -n 20 "$log" >&2
        fi
    done
    exit 1
}

# Check the tools and sources
for tool in ngspice verilator g++ make nm sed; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool not found on PATH"
done
for file in rtl/frac_acc.sv rtl/pll_logic_cosim.sv rtl/dcc_loop.sv rtl/dcc_loop_cosim.sv; do
    [ -f "$file" ] || fail "$file not found (run from the repository root)"
done
[ -f "$kit_cells" ] || fail "$kit_cells not found"

# Start from an empty build folder
# vlnggen refuses to run beside a stale inputs.h, and it names its library
# after the first .v file only. With .sv sources the name comes out empty
# (".so"), so each top is built in a folder of its own and the one library
# in it renamed below.
rm -rf "$out"
mkdir -p "$out"
root=$(pwd)

# Verilate and compile one top through the ngspice script into build/cosim/TOP.so
build() {
    top=$1
    shift
    folder="$out/$top"
    mkdir -p "$folder"
    args=""
    for file in "$@"; do
        args="$args $root/$file"
    done
    echo "build_cosim: verilating $top"
    (
        cd "$folder"
        ngspice vlnggen -- --top-module "$top" -Wall -O2 $args </dev/null >vlnggen.log 2>&1
    ) || fail "ngspice vlnggen returned an error, see $folder/vlnggen.log"
    libraries=$(find "$folder" -maxdepth 1 -name '*.so' -type f)
    [ -n "$libraries" ] || fail "no library built, see $folder/vlnggen.log"
    [ "$(echo "$libraries" | wc -l)" -eq 1 ] || fail "more than one library in $folder"
    mv "$libraries" "$out/$top.so"
    nm -D "$out/$top.so" | grep -q " T Cosim_setup" || fail "$out/$top.so has no Cosim_setup"
    echo "build_cosim: built $out/$top.so"
}

build pll_logic_cosim rtl/frac_acc.sv rtl/pll_logic_cosim.sv
build dcc_loop_cosim rtl/dcc_loop.sv rtl/dcc_loop_cosim.sv

# Convert the kit cells for the OSDI device models
# The kit netlist names its transistors M and gives them a width, but the
# OSDI BSIM-CMG devices must be named N and take no width (nfin sets it).
sed -e '/^M/{s/^M/N/;s/ W=[^ ]*//;}' "$kit_cells" >"$out/asap7sc7p5t_28_L.sp"
if grep -q '^M' "$out/asap7sc7p5t_28_L.sp"; then
    fail "M devices left in $out/asap7sc7p5t_28_L.sp"
fi
echo "build_cosim: wrote $out/asap7sc7p5t_28_L.sp"
