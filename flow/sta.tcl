# Controller timing at one corner

# Stop on any error, so that a half-read design gives no slack
proc fail {message} {
    puts stderr "sta: $message"
    exit 1
}

foreach name {AKERIL_LIBERTY AKERIL_RESULTS AKERIL_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set results $::env(AKERIL_RESULTS)

# Read the routed netlist with this corner's Liberty alone
if {[catch {
    read_liberty $::env(AKERIL_LIBERTY)
    read_verilog [file join $results 6_final.v]
    link_design akeril_ctrl
    read_spef [file join $results 6_final.spef]
    read_sdc $::env(AKERIL_SDC)
    set_propagated_clock [all_clocks]
} message]} {
    fail $message
}

# Report the worst paths, then the worst slack each way
if {[catch {
    check_setup -verbose
    report_checks -path_delay min_max -group_path_count 3 -format end
    report_worst_slack -max -digits 6
    report_worst_slack -min -digits 6
} message]} {
    fail $message
}
