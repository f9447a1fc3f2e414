# PAVIC sequencer constraints

# Clock at 200 MHz, both edges used
set period 5.0
set half [expr {$period / 2.0}]
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.05 [get_ports clk]

# Derate every cell and net by 5% in both directions
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Host inputs
# The column benches change them 0.5 ns after a rising edge, and the testbench at the falling edge.
set host_inputs [get_ports {start we waddr[*] wdata}]
set_input_transition 0.1 $host_inputs
set_input_delay -clock clk -min 0.5 $host_inputs
set_input_delay -clock clk -max $half $host_inputs

# Comparator decision
# cmp changes once the strobed latch decides, 0.67 ns after a falling edge at the earliest (wake bench at ff).
# Its latest change follows ctl, because a late trial plate leaves the latch a smaller input at the strobe.
# In a copy of the fast bench at ss with ctl 1.25 ns late, the decisions of the trials came up to 2.133 ns
# after a falling edge, rounded up here. With rst high the latch can decide later, but no register then
# loads from cmp.
set ctl_max 1.25
set_input_transition 0.1 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.6 [get_ports cmp]
set_input_delay -clock clk -clock_fall -max 2.14 [get_ports cmp]

# Asynchronous reset
# The drawn header's flops release pd_hold 0.57 ns (ff) to 1.35 ns (ss) after a falling edge in the wake
# and wakeedge benches, so the release is timed for recovery and removal.
set_input_transition 0.1 [get_ports pd_hold]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports pd_hold]
set_input_delay -clock clk -clock_fall -max 1.35 [get_ports pd_hold]

# pd_hold rises while pd is high, when the gated rail is off and code and done are isolated, so the path
# from pd_hold through the flops' clear arcs to the outputs is not timed.
set_false_path -from [get_ports pd_hold] -to [all_outputs]

# Column loads
# Each output drives one kit buffer on the gated rail, row_en a buf_8 and the others a buf_1 or buf_2.
set_load 0.005 [all_outputs]
set_load 0.010 [get_ports row_en]

# Outputs
# Copies of the fast bench at ss and 200 MHz gave no wrong code with every output 1.5 ns after its clock
# edge, and two with 1.55 ns, through the trial plates. Each output is held to 1.5 ns after either edge.
set output_max [expr {$half - 1.5}]
set_output_delay -clock clk -max $output_max [all_outputs]
set_output_delay -clock clk -min 0.0 -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -max $output_max -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [all_outputs]

# row_en and ofs lift the row and offset plates a full period before the first strobe, and a copy of the
# same bench gave no wrong code with them 2.0 ns late and the rest 1.5 ns, so they are held to 2.0 ns.
set row_outputs [get_ports {row_en ofs}]
set row_max [expr {$half - 2.0}]
set_output_delay -clock clk -max $row_max $row_outputs
set_output_delay -clock clk -min 0.0 -add_delay $row_outputs
set_output_delay -clock clk -clock_fall -max $row_max -add_delay $row_outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $row_outputs

# ctl closes the trial loop through cmp, so it is held to ctl_max after either edge.
set ctl_outputs [get_ports {ctl[*]}]
set_output_delay -clock clk -max [expr {$half - $ctl_max}] $ctl_outputs
set_output_delay -clock clk -min 0.0 -add_delay $ctl_outputs
set_output_delay -clock clk -clock_fall -max [expr {$half - $ctl_max}] -add_delay $ctl_outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $ctl_outputs
