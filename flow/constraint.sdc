# lecto_selftest: timing constraints (ORFS, OpenSTA). Units: ns and pF, as sky130_fd_sc_hd's Liberty.
current_design lecto_selftest

# CLK: 100 kHz nominal (the specification's 20 ms settle and 25 ms windows are counted in it).
set clk_period 10000.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derates of 5%, early and late, on cells and nets (on-chip variation).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs come from the tester and the column; outputs go to the tester (BUSY, DONE, SCAN_OUT) and
# to the column's pedestal and injector switches (PED, C). A fifth of the period each way is far
# more than any board or column wire takes; the least delays are zero, so hold is held at the ports.
set in_ports [get_ports {RST_N START SCAN_EN}]
set_input_delay -clock CLK -max [expr 0.2 * $clk_period] $in_ports
set_input_delay -clock CLK -min 0.0 $in_ports
set_output_delay -clock CLK -max [expr 0.2 * $clk_period] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# FLAG comes from the column's Schmitt trigger with no relation to CLK. It reaches only the capture
# flop's asynchronous set; the flop's output enters a two-flop synchroniser, so no timing of FLAG
# against CLK is needed or can be met, and both its recovery and removal checks are false paths.
set_input_delay -clock CLK 0.0 [get_ports FLAG]
set_false_path -from [get_ports FLAG]
