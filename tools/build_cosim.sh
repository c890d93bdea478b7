#!/bin/sh
# Build the co-simulation library for ngspice d_cosim

set -eu

sources="rtl/frac_acc.sv rtl/pll_logic_cosim.sv"
top=pll_logic_cosim
out=build/cosim
kit_cells=/opt/pdk/asap7/netlist/asap7sc7p5t_28_L.sp

fail() {
    echo "build_cosim: $*" >&2
    if [ -f "$out/vlnggen.log" ]; then
        tail -n 20 "$out/vlnggen.log" >&2
    fi
    exit 1
}

# Check the tools and sources
for tool in ngspice verilator g++ make nm sed; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool not found on PATH"
done
for file in $sources; do
    [ -f "$file" ] || fail "$file not found (run from the repository root)"
done
[ -f "$kit_cells" ] || fail "$kit_cells not found"

# Start from an empty build folder
# vlnggen refuses to run beside a stale inputs.h, and it names its library
# after the first .v file only. With .sv sources the name comes out empty
# (".so"), so the folder is cleared and the one library in it renamed below.
rm -rf "$out"
mkdir -p "$out"
root=$(pwd)
args=""
for file in $sources; do
    args="$args $root/$file"
done

# Verilate and compile through the ngspice script
echo "build_cosim: verilating $top"
(
    cd "$out"
    ngspice vlnggen -- --top-module "$top" -Wall -O2 $args </dev/null >vlnggen.log 2>&1
) || fail "ngspice vlnggen returned an error, see $out/vlnggen.log"

# Check that exactly one library came out
libraries=$(find "$out" -maxdepth 1 -name '*.so' -type f)
[ -n "$libraries" ] || fail "no library built, see $out/vlnggen.log"
[ "$(echo "$libraries" | wc -l)" -eq 1 ] || fail "more than one library in $out"
mv "$libraries" "$out/$top.so"
nm -D "$out/$top.so" | grep -q " T Cosim_setup" || fail "$out/$top.so has no Cosim_setup"
echo "build_cosim: built $out/$top.so"

# Convert the kit cells for the OSDI device models
# The kit netlist names its transistors M and gives them a width, but the
# OSDI BSIM-CMG devices must be named N and take no width (nfin sets it).
sed -e '/^M/{s/^M/N/;s/ W=[^ ]*//;}' "$kit_cells" >"$out/asap7sc7p5t_28_L.sp"
if grep -q '^M' "$out/asap7sc7p5t_28_L.sp"; then
    fail "M devices left in $out/asap7sc7p5t_28_L.sp"
fi
echo "build_cosim: wrote $out/asap7sc7p5t_28_L.sp"
