#!/bin/bash
# Run the RTL testbenches in Icarus Verilog

set -euo pipefail

out=build/tests
mkdir -p "$out"

# Compile and run the accumulator testbench
echo "test-rtl: compiling frac_acc_tb"
iverilog -g2012 -Wall -o "$out/frac_acc_tb" rtl/frac_acc.sv tests/rtl/frac_acc_tb.sv
echo "test-rtl: running frac_acc_tb"
vvp -n "$out/frac_acc_tb" | tee "$out/frac_acc_tb.log"

# Require the summary line, so that a run cut short also fails
tail -n 1 "$out/frac_acc_tb.log" | grep -Eq '^[0-9]+ passed, 0 failed$'

# Run the divider release test of the co-simulation top
echo "test-rtl: compiling pll_logic_cosim_tb"
iverilog -g2012 -Wall -o "$out/pll_logic_cosim_tb" rtl/frac_acc.sv rtl/pll_logic_cosim.sv tests/rtl/pll_logic_cosim_tb.sv
echo "test-rtl: running pll_logic_cosim_tb"
vvp -n "$out/pll_logic_cosim_tb" | tee "$out/pll_logic_cosim_tb.log"
tail -n 1 "$out/pll_logic_cosim_tb.log" | grep -Eq '^[0-9]+ passed, 0 failed$'
