# sawxo_trim timing constraints: read by the flow (flow/config.mk) and by its
# report (flow/report.tcl).
current_design sawxo_trim

# clk_ref: the tester's 10 MHz reference
set clk_period 100.0
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
# uncertainty: the reference's jitter and margin for setup; the tree's skew is
# in the propagated clock after the tree is built
set_clock_uncertainty -setup 0.5 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ref]

# start and rst_n come from the tester, synchronous to clk_ref; load_code and
# done go to the oscillator's code inputs and the tester: 20 % of the
# period each side
set_input_delay  [expr {0.2 * $clk_period}] -clock clk_ref [get_ports {start rst_n}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk_ref [get_ports {load_code[*] done}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {start rst_n xo_clk}]
set_load 0.010 [get_ports {load_code[*] done}]

# xo_clk (CLK_OUT of the oscillator) is asynchronous to clk_ref: it enters
# only the first flop of its two-flop synchroniser
set_false_path -from [get_ports xo_clk]

# 5 % on-chip variation: early paths 0.95, late paths 1.05
set_timing_derate -early 0.95
set_timing_derate -late 1.05
