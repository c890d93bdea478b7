#!/bin/sh
# Build the co-simulation libraries for ngspice d_cosim

set -eu

out=build/cosim
kit_cells=/opt/pdk/asap7/netlist/asap7sc7p5t_28_L.sp
shim_source=/usr/local/share/ngspice/scripts/src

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
for tool in ngspice verilator gcc g++ make nm sed; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool not found on PATH"
done
logic_units="rtl/frac_acc.sv rtl/regs.sv rtl/sequencer.sv rtl/band_search.sv rtl/lock_detect.sv rtl/dtc_lms.sv rtl/spread.sv rtl/dcc_loop.sv rtl/pll_logic.sv"
for file in $logic_units rtl/pll_logic_cosim.sv rtl/dcc_loop_cosim.sv tools/cosim_check.c; do
    [ -f "$file" ] || fail "$file not found (run from the repository root)"
done
[ -f "$kit_cells" ] || fail "$kit_cells not found"
[ -f "$shim_source/verilator_shim.cpp" ] || fail "$shim_source/verilator_shim.cpp not found"

# Start from an empty build folder
# vlnggen refuses to run beside a stale inputs.h, and it names its library
# after the first .v file only. With .sv sources the name comes out empty
# (".so"), so each top is built in a folder of its own and the one library
# in it renamed below.
rm -rf "$out"
mkdir -p "$out"
root=$(pwd)

# Copy the d_cosim shim with 64-bit bit masks
# The installed shim tests and sets each bit with (1 << i), an int, so a
# port wider than 32 bits, such as the 43-bit output of pll_logic_cosim,
# reads bit 31 and above wrong. vlnggen looks for the shim on sourcepath,
# which a .spiceinit in each build folder points at this copy first.
cp -r "$shim_source" "$out/shim"
sed -i 's/(1 << /(1ULL << /g' "$out/shim/verilator_shim.cpp"
if grep -q '(1 << ' "$out/shim/verilator_shim.cpp" || ! grep -q '(1ULL << ' "$out/shim/verilator_shim.cpp"; then
    fail "could not widen the bit masks in $out/shim/verilator_shim.cpp"
fi

# Verilate and compile one top through the ngspice script into build/cosim/TOP.so
build() {
    top=$1
    shift
    folder="$out/$top"
    mkdir -p "$folder"
    echo "set sourcepath = ( $root/$out/shim \$sourcepath )" >"$folder/.spiceinit"
    args=""
    for file in "$@"; do
        args="$args $root/$file"
    done
    echo "build_cosim: verilating $top"
    (
        cd "$folder"
        ngspice vlnggen -- --top-module "$top" -Wall -O2 $args </dev/null >vlnggen.log 2>&1
    ) || fail "ngspice vlnggen returned an error, see $folder/vlnggen.log"
    grep -q -- "-I$root/$out/shim" "$folder/vlnggen.log" || fail "vlnggen did not take the shim in $out/shim"
    libraries=$(find "$folder" -maxdepth 1 -name '*.so' -type f)
    [ -n "$libraries" ] || fail "no library built, see $folder/vlnggen.log"
    [ "$(echo "$libraries" | wc -l)" -eq 1 ] || fail "more than one library in $folder"
    mv "$libraries" "$out/$top.so"
    nm -D "$out/$top.so" | grep -q " T Cosim_setup" || fail "$out/$top.so has no Cosim_setup"
    echo "build_cosim: built $out/$top.so"
}

# shellcheck disable=SC2086
build pll_logic_cosim $logic_units rtl/pll_logic_cosim.sv
build dcc_loop_cosim rtl/dcc_loop.sv rtl/dcc_loop_cosim.sv

# Check the logic library's vectors through the shim
echo "build_cosim: checking the vectors of $out/pll_logic_cosim.so"
gcc -O1 -Wall -I"$out/shim" -o "$out/cosim_check" tools/cosim_check.c -ldl || fail "cannot compile tools/cosim_check.c"
"$out/cosim_check" "$out/pll_logic_cosim.so" || fail "the vectors of $out/pll_logic_cosim.so are wrong"

# Convert the kit cells for the OSDI device models
# The kit netlist names its transistors M and gives them a width, but the
# OSDI BSIM-CMG devices must be named N and take no width (nfin sets it).
sed -e '/^M/{s/^M/N/;s/ W=[^ ]*//;}' "$kit_cells" >"$out/asap7sc7p5t_28_L.sp"
if grep -q '^M' "$out/asap7sc7p5t_28_L.sp"; then
    fail "M devices left in $out/asap7sc7p5t_28_L.sp"
fi
echo "build_cosim: wrote $out/asap7sc7p5t_28_L.sp"
