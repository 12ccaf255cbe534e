# Controller flow runner tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts logic_flow.tcl]
set cases [file join $here cases]

proc text {name} {
    return [flow::read_report [file join $::cases $name]]
}

# Route violations from the detailed route's metrics
test route-left {reads the count of the last detailed route, not of an iteration} -body {
    flow::route_violations [text flow_route_left.json]
} -result 7

test route-clean {reads a clean route as zero} -body {
    flow::route_violations [text flow_route_clean.json]
} -result 0

test route-rerouted {takes the count after the antenna repair's second route} -body {
    flow::route_violations [text flow_route_rerouted.json]
} -result 1

test route-missing {fails without the final count} -body {
    flow::route_violations [text flow_route_missing.json]
} -returnCodes error -match glob -result "*no detailedroute__route__drc_errors"

test route-garbled {fails on a count that is not a number} -body {
    flow::route_violations [text flow_route_garbled.json]
} -returnCodes error -match glob -result "garbled detailedroute__route__drc_errors*"

test route-truncated {fails on metrics cut short} -body {
    flow::route_violations [text flow_route_truncated.json]
} -returnCodes error -result "garbled route metrics"

test route-empty {fails on empty metrics} -body {
    list [catch {flow::route_violations ""}] [catch {flow::route_violations "\[0, 0\]"}]
} -result {1 1}

test route-no-report {fails when the flow left no metrics} -body {
    flow::read_report [file join $cases flow_route_absent.json]
} -returnCodes error -match glob -result "the flow left no *flow_route_absent.json"

# Worst slack from OpenSTA's report
test slack-known {takes the hold slack under a far larger setup slack} -body {
    flow::worst_slack [text flow_sta_slow.txt]
} -result 0.8477

test slack-hold-worse {keeps a negative hold slack negative} -body {
    flow::worst_slack [text flow_sta_hold_worse.txt]
} -result -0.0421

test slack-setup-worse {picks a worse setup slack printed after the hold slack} -body {
    flow::worst_slack [text flow_sta_setup_worse.txt]
} -result -3.5

test slack-order {picks the same worst in either line order} -body {
    list [flow::worst_slack "worst slack max 2.0\nworst slack min 0.5"] \
        [flow::worst_slack "worst slack min 0.5\nworst slack max 2.0"] \
        [flow::worst_slack "worst slack max 0.5\nworst slack min 2.0"] \
        [flow::worst_slack "worst slack min 2.0\nworst slack max 0.5"]
} -result {0.5 0.5 0.5 0.5}

test slack-missing {fails without the hold line} -body {
    flow::worst_slack [text flow_sta_missing.txt]
} -returnCodes error -result "the timing report has 0 'worst slack min' lines, not one"

test slack-garbled {fails on a slack that is not a number} -body {
    flow::worst_slack [text flow_sta_garbled.txt]
} -returnCodes error -result "garbled worst min slack 'INF'"

test slack-twice {fails when a slack is reported twice} -body {
    flow::worst_slack [text flow_sta_twice.txt]
} -returnCodes error -match glob -result "*has 2 'worst slack min' lines*"

test slack-bad-numbers {fails on words and partial numbers} -body {
    set results {}
    foreach value {NaN Inf 1.5ns -- ""} {
        lappend results [catch {flow::worst_slack "worst slack max 1.0\nworst slack min $value"}]
    }
    set results
} -result {1 1 1 1 1}

test slack-empty {fails on an empty report} -body {
    flow::worst_slack ""
} -returnCodes error -match glob -result "*0 'worst slack max' lines*"

# Flow settings from 'make print-NAME'
test settings-known {reads each setting once} -body {
    flow::settings "CORNERS: slow fast\nSLOW_LIB_FILES: /kit/ss.lib\nFAST_LIB_FILES: /kit/ff.lib\n" \
        {CORNERS SLOW_LIB_FILES FAST_LIB_FILES}
} -result {CORNERS {slow fast} SLOW_LIB_FILES /kit/ss.lib FAST_LIB_FILES /kit/ff.lib}

test settings-missing {fails on a setting that was not printed} -body {
    flow::settings "CORNERS: slow fast\n" {CORNERS FAST_LIB_FILES}
} -returnCodes error -result "the flow printed 0 settings of FAST_LIB_FILES, not one"

test settings-empty {fails on an empty setting} -body {
    flow::settings "CORNERS: \n" CORNERS
} -returnCodes error -result "the flow's CORNERS is empty"

test settings-twice {fails on a setting printed twice} -body {
    flow::settings "CORNERS: slow\nCORNERS: fast\n" CORNERS
} -returnCodes error -match glob -result "*printed 2 settings*"

# Timing that can't run
test corner-no-liberty {fails on a missing Liberty} -body {
    flow::time_corner [file join $cases absent] slow [file join $cases absent.lib]
} -returnCodes error -match glob -result "the slow Liberty *absent.lib is missing"

test corner-no-layout {fails when the flow left no final netlist} -setup {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] logic_flow_test_[pid]]
    file mkdir $folder
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set liberty [file join $kit sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ff_n40C_1v95.lib]
} -body {
    flow::time_corner $folder fast $liberty
} -cleanup {
    file delete -force $folder
} -output "*timing the fast corner*" -match glob -returnCodes error \
    -result "OpenSTA failed at the fast corner*"

test require-missing {fails on a tool that is not installed} -body {
    logic::require no_such_router_here
} -returnCodes error -result "no_such_router_here is not on the PATH"

# Timing of a known layout and the Liberty of each corner

set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set libraries [file join $kit sky130A libs.ref sky130_fd_sc_hd lib]
set slow_liberty [file join $libraries sky130_fd_sc_hd__ss_100C_1v60.lib]
set fast_liberty [file join $libraries sky130_fd_sc_hd__ff_n40C_1v95.lib]

# Copy the two-flop layout into a scratch run folder
proc scratch_run {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        logic_flow_two_flops_[pid]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases flow_two_flops results] $folder
    return $folder
}

# Antenna violations left by the route
test route-antenna {counts nets that still break the antenna rule} -body {
    flow::route_violations [flow::read_report [file join $cases flow_route_antenna.json]]
} -result 2

# Timing reports with unconstrained endpoints
test slack-unconstrained {fails when OpenSTA found unconstrained endpoints} -body {
    flow::worst_slack [flow::read_report [file join $cases flow_sta_unconstrained.txt]]
} -returnCodes error -match glob -result "*gaps in the constraints*set_output_delay*"

# Each corner timed with its own Liberty
test corner-two-flops {gives each corner's own hold slack on a known layout} -setup {
    set folder [scratch_run]
} -body {
    set slow [flow::time_corner $folder slow $slow_liberty]
    set fast [flow::time_corner $folder fast $fast_liberty]
    list [format %.4f $slow] [format %.4f $fast]
} -cleanup {
    file delete -force $folder
} -output "*timing the fast corner*" -match glob -result {-0.1874 -0.2359}

# Liberty conditions against the corner names
test corner-conditions {rejects a fast Liberty named as the slow corner} -body {
    flow::check_corner slow $fast_liberty
} -returnCodes error -match glob -result "*slow*1.95*"

test corner-conditions-2 {the kit's slow and fast Liberty suit their corners} -body {
    list [flow::check_corner slow $slow_liberty] [flow::check_corner fast $fast_liberty]
} -result {{1.6 100.0} {1.95 -40.0}}

test corner-conditions-3 {a Liberty without its conditions is an error} -body {
    flow::check_corner slow [file join $cases flow_route_clean.json]
} -returnCodes error -match glob -result {*gives no nom_voltage*}

cleanupTests
