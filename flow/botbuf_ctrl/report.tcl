# Botbuf mode and trim decoder sign-off reports

# Load the routed layout at both corners
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_sdc $::env(SDC_PATH)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Apply the derate again where the timing is read
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst path of each corner and check
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full -digits 4 \
        > $::env(FINAL_DIR)/setup_$corner.rpt
    report_checks -corner $corner -path_delay min -format full -digits 4 \
        > $::env(FINAL_DIR)/hold_$corner.rpt
}

# Count antenna violations and signal nets with pins but no routing
set antennas [check_antennas]
set block [ord::get_db_block]
set unrouted 0
set report [open $::env(FINAL_DIR)/violations.rpt w]
foreach net [$block getNets] {
    if { [$net getSigType] ne "SIGNAL" } {
        continue
    }
    set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
    if { $pins >= 2 && [$net getWire] eq "NULL" } {
        puts $report "unrouted net [$net getName]"
        incr unrouted
    }
}
puts $report "antenna violations: $antennas"
puts $report "unrouted nets: $unrouted"
close $report
