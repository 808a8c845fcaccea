# Final timing and power of a routed block

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Assume each data input toggles every other cycle, with the reset released
# and the host's settings held low
set_power_activity -input -activity 0.5 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
if {[env_var_exists_and_non_empty HELD_INPUTS]} {
    set_power_activity -input_ports [get_ports $::env(HELD_INPUTS)] -activity 0 -duty 0
}

# Write one report a check and corner
set report_dir $::env(FINAL_STA_DIR)
file mkdir $report_dir
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops \
    -generated_clocks > $report_dir/check_setup.rpt
foreach corner $::env(CORNERS) {
    report_checks -path_delay max -corner $corner -digits 4 > $report_dir/setup_$corner.rpt
    report_checks -path_delay min -corner $corner -digits 4 > $report_dir/hold_$corner.rpt
    report_power -corner $corner -digits 4 > $report_dir/power_$corner.rpt
}

# Write the worst path at the fast corner to each bus that FAST_ARRIVAL_PORTS names
foreach port [env_var_or_empty FAST_ARRIVAL_PORTS] {
    report_checks -path_delay max -corner fast -to [get_ports "$port\[*\]"] -digits 4 \
        > $report_dir/${port}_fast.rpt
}
