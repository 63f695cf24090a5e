# Routed timing of the control logic

# Load the routed block at both corners
source $::env(PLATFORM_TCL)
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
    read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
    read_liberty -corner fast $lib
}
read_db $::env(ROUTED_ODB)
read_sdc $::env(KASRO_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires
set spef $::env(STA_DIR)/kasro_ctrl.spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $spef
read_spef $spef

# List what the constraints leave unchecked
check_setup -verbose > $::env(STA_DIR)/check_setup.rpt

# Report the worst slack of each path group, then its path
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set report $::env(STA_DIR)/${check}_$corner.rpt
        puts "sta: $check at $corner into $report"
        sta::redirect_file_begin $report
        report_units
        report_checks -path_delay $delay -scenes $corner -format slack_only
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
            -fields {capacitance slew fanout} -digits 2
        sta::redirect_file_end
    }
}
