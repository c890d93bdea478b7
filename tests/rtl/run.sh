#!/bin/bash
# Run the RTL testbenches in Icarus Verilog

set -euo pipefail

out=build/tests
mkdir -p "$out"

# Compile and run one testbench, then require its summary line
# The summary must be the last line and report no failure, so that a run
# cut short or a missing summary also fails.
run_bench() {
    local bench=$1
    shift
    echo "test-rtl: compiling $bench"
    iverilog -g2012 -Wall -I tests/rtl -o "$out/$bench" "$@" "tests/rtl/$bench.sv"
    echo "test-rtl: running $bench"
    vvp -n "$out/$bench" | tee "$out/$bench.log"
    if ! tail -n 1 "$out/$bench.log" | grep -Eq '^[0-9]+ passed, 0 failed$'; then
        echo "test-rtl: $bench failed or gave no summary" >&2
        exit 1
    fi
}

units="rtl/frac_acc.sv rtl/regs.sv rtl/sequencer.sv rtl/band_search.sv rtl/lock_detect.sv rtl/dtc_lms.sv rtl/spread.sv rtl/dcc_loop.sv"

run_bench frac_acc_tb rtl/frac_acc.sv
# shellcheck disable=SC2086
run_bench pll_logic_cosim_tb $units rtl/pll_logic.sv rtl/pll_logic_cosim.sv
run_bench regs_tb rtl/regs.sv
run_bench spread_tb rtl/spread.sv
run_bench lock_detect_tb rtl/lock_detect.sv
run_bench band_search_tb rtl/band_search.sv
run_bench dtc_lms_tb rtl/dtc_lms.sv
run_bench sequencer_tb rtl/sequencer.sv
run_bench dcc_loop_tb rtl/dcc_loop.sv
# shellcheck disable=SC2086
run_bench pll_logic_tb $units rtl/pll_logic.sv
