# Final timing and power of the routed encoder

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Assume each thermometer bit toggles every other cycle, with the reset held
set_power_activity -input -activity 0.5 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1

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
report_checks -path_delay max -corner fast -to [get_ports {sel[*]}] -digits 4 > $report_dir/sel_fast.rpt
