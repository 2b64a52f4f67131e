current_design guevo_cal

# CLOCKS

# clk32 is held to 50 MHz, above the ring at code 63 at the fast corner.
set ref_period 250.0
set ring_period 20.0

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name clk32 -period $ring_period [get_ports clk32]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS

# The control inputs pass synchronisers, yet they are budgeted as ref_clk
# inputs so that every path from them is timed. rst_n and en also clear
# registers asynchronously, and their release is timed the same way, which the
# chip's reset and enable logic must honour.
set inputs [get_ports {rst_n en cal_start trim_hold}]
set outputs [get_ports {trim[*] cal_done}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

set_input_delay -clock ref_clk -max [expr {0.2 * $ref_period}] $inputs
set_input_delay -clock ref_clk -min 0.0 $inputs
set_output_delay -clock ref_clk -max [expr {0.2 * $ref_period}] $outputs
set_output_delay -clock ref_clk -min 0.0 $outputs

# CLOCK CROSSINGS

# The count returns to ref_clk as a Gray code, so its bits must land within one
# clk32 period of each other for a sampled word to be at most one count off.
# The word is sampled half a ref_clk period after the window closes.
set_max_delay -ignore_clock_latency $ring_period -from [get_clocks clk32] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks clk32] -to [get_clocks ref_clk]

# The window enters clk32 through a two-flop synchroniser, and count_clear
# clears the counter asynchronously. count_clear is released one ref_clk
# period before the window opens, while the counter holds zero, so a late
# release cannot change it. The flag that marks a window counted whole
# samples window directly and is read half a ref_clk period later. All keep
# a bound of one clk32 period.
set_max_delay -ignore_clock_latency $ring_period -from [all_registers -clock ref_clk] -to [get_clocks clk32]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks clk32]

# The watchdog samples the ref_clk port itself through a two-flop synchroniser
# in the clk32 domain. Without this bound STA times the clock as data against
# the nearest clk32 edge, 5 ns away, as if the two clocks were related.
set_max_delay -ignore_clock_latency $ring_period -from [get_ports ref_clk] -to [get_clocks clk32]

# rst_n also resets the window synchroniser, whose input is low from reset
# until the first search, so its release there has nothing to resolve.
set_false_path -from [get_ports rst_n] -to [get_clocks clk32]
