# tonebit_dig constraints

set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set inputs [get_ports {enable bitstream}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.02 $outputs

# bitstream leaves the comparator's retiming flip-flop about 2 ns after clk, and 20% of the period leaves room
# for its slow corner and the wire. enable is asynchronous and lands on the first synchroniser stage, so its
# delay only bounds that wire. A minimum of zero keeps hold repair honest at the fast corner.
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs

# pd and rst drive the analog blocks through inverters, and data and valid a register on clk next to the block
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0 $outputs
