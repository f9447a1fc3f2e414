# PAVIC sequencer flow figures

# Read the routed design at the slow, fast and typical corners
define_corners slow fast typical
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_liberty -corner typical $::env(TYPICAL_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Keep the worst paths of each check
set reports $::env(REPORTS_DIR)/pavic_timing.rpt
report_checks -path_delay max -corner slow -group_path_count 5 -format full_clock_expanded > $reports
report_checks -path_delay min -corner fast -group_path_count 5 -format full_clock_expanded >> $reports
report_checks -path_delay min_max -corner slow -group_path_count 40 -format end >> $reports
report_checks -path_delay min_max -corner fast -group_path_count 40 -format end >> $reports
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $reports

# Print the worst slack at each timing corner
foreach corner {slow fast} {
    puts [format "figure: %s corner, setup slack %.4f ns, hold slack %.4f ns" $corner \
        [sta::worst_slack -max -corner $corner] [sta::worst_slack -min -corner $corner]]
}

# Measure each output's clock-to-output at the slow corner, from the ideal edge that launched it
set period [get_property [get_clocks clk] period]
foreach port [lsort [lmap pin [all_outputs] {get_full_name $pin}]] {
    set delay -1.0
    foreach edge {rise fall} offset [list 0.0 [expr {$period / 2.0}]] {
        set path [find_timing_paths -${edge}_from [get_clocks clk] -to [get_ports $port] -path_delay max -corner slow]
        if { [llength $path] == 1 } {
            set delay [expr {max($delay, [$path data_arrival_time] * 1e9 - $offset)}]
        }
    }
    if { $delay < 0.0 } {
        error "no timed path to $port"
    }
    puts [format "figure: clock to output %s %.4f ns" $port $delay]
}

# Count the antenna violations of the routed nets
puts "figure: antenna_violations [check_antennas -report_file $::env(REPORTS_DIR)/pavic_antennas.log]"

# Take the power at 160 MHz and the typical corner, with the workload's activity from its VCD
create_clock -name clk -period 6.25 [get_ports clk]
set_propagated_clock [all_clocks]
read_vcd -scope pavic_seq_power_tb/dut $::env(POWER_VCD)
report_power -corner typical -digits 6 > $::env(REPORTS_DIR)/pavic_power.rpt
puts [format "figure: power_uw %.2f" [expr {[lindex [sta::design_power [sta::find_scene typical]] 3] * 1e6}]]
