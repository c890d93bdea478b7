# Logic timing constraints

# Times in ps and loads in fF, as in the ASAP7 Liberty
set ref_period 4000
set div_period 1000

# Main clock
# The accumulator alone has its clock on clk, the full logic on ref_clk.
set ref_port [get_ports -quiet ref_clk]
if {![llength $ref_port]} {
    set ref_port [get_ports clk]
}
create_clock -name ref_clk -period $ref_period $ref_port
set_clock_uncertainty -setup 20 [get_clocks ref_clk]
set_clock_uncertainty -hold 10 [get_clocks ref_clk]

# Band-search counter clock, at the highest band at the fast corner
set div_port [get_ports -quiet div_clk]
if {[llength $div_port]} {
    create_clock -name div_clk -period $div_period $div_port
    set_clock_uncertainty -setup 20 [get_clocks div_clk]
    set_clock_uncertainty -hold 10 [get_clocks div_clk]

    # Gray count crossing
    # Bound the count's skew into the synchroniser to one divider period, so
    # that it never sees two bits change in one sample. The hold check is
    # removed because the two clocks have no phase relation.
    set_max_delay $div_period -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
    set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

    # Counter clear crossing
    # The clear changes only while the divider is held in reset, so it needs
    # a bound of one divider period and no removal check.
    set_max_delay $div_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk]
    set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
}

# Derates of 5% on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set clock_ports [get_ports -quiet {ref_clk clk div_clk}]
set data_inputs {}
foreach port [all_inputs] {
    if {[lsearch -exact $clock_ports $port] < 0} {
        lappend data_inputs $port
    }
}
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 2 [all_outputs]

# Input budgets
# Every input of the full logic, the reset and the host bus included, settles
# 1500 ps after the rising edge, so the analog inputs are stable 500 ps ahead
# of the falling edge that samples them. The accumulator's inputs come from
# rising-edge registers of the full logic and get their clock-to-output time.
if {[llength [get_ports -quiet ref_clk]]} {
    set input_settle 1500
} else {
    set input_settle 200
}
set_input_delay -clock ref_clk -max $input_settle $data_inputs
set_input_delay -clock ref_clk -min 50 $data_inputs

# Output budgets
# The codes are launched on the falling edge and must reach the analog blocks
# 1000 ps ahead of the next rising edge. Host bus reads use the same budget.
set_output_delay -clock ref_clk -max 1000 [all_outputs]
set_output_delay -clock ref_clk -min 0 [all_outputs]

# Asynchronous reset
# The reset is asserted at any time and released through a two-register
# synchroniser, so it keeps its recovery bound and loses its removal check.
set_false_path -hold -from [get_ports rst_n]
