#!/usr/bin/env tclsh
# Controller flow runner

package require json
source [file join [file dirname [file normalize [info script]]] logic_bench.tcl]

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# Read a whole report, failing if it is missing
proc flow::read_report {path} {
    if {![file readable $path]} {
        error "the flow left no $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the flow's settings from its 'make print-NAME' lines
proc flow::settings {text names} {
    set found {}
    foreach name $names {
        set matches [regexp -all -inline -line "^$name: (.*)$" $text]
        if {[llength $matches] != 2} {
            error "the flow printed [expr {[llength $matches] / 2}] settings of $name, not one"
        }
        set value [string trim [lindex $matches 1]]
        if {$value eq ""} {
            error "the flow's $name is empty"
        }
        dict set found $name $value
    }
    return $found
}

# Count the violations left by the last detailed route in its metrics
#
# Nets that still break the antenna rule count as violations too.
proc flow::route_violations {text} {
    if {![string match "*\}" [string trim $text]] || [catch {json::json2dict $text} metrics]} {
        error "garbled route metrics"
    }
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        if {![dict exists $metrics $key]} {
            error "the route metrics have no $key"
        }
        set value [dict get $metrics $key]
        if {![string is digit -strict $value]} {
            error "garbled $key '$value'"
        }
        incr total [scan $value %d]
    }
    return $total
}

# Check that a Liberty's conditions suit its corner
#
# The slow Liberty must sit at or below the lowest supply, 1.62 V, and the
# fast one at the kit's highest, 1.95 V, since the kit has none at 1.98 V.
proc flow::check_corner {corner liberty} {
    variable number
    set text [read_report $liberty]
    set conditions {}
    foreach name {nom_voltage nom_temperature} {
        if {![regexp -line "^\\s*$name\\s*:\\s*(\\S+?)\\s*;" $text -> value] || ![regexp $number $value]} {
            error "the $corner Liberty [file tail $liberty] gives no $name"
        }
        lappend conditions [expr {double($value)}]
    }
    lassign $conditions voltage temperature
    switch $corner {
        slow {set suits [expr {$voltage <= 1.62}]}
        fast {set suits [expr {$voltage >= 1.95}]}
        default {error "unknown corner $corner"}
    }
    if {!$suits} {
        error "the $corner Liberty [file tail $liberty] is at $voltage V, which does not suit the $corner corner"
    }
    return $conditions
}

# Take the worse of the setup and hold slack that OpenSTA reports
proc flow::worst_slack {text} {
    variable number
    if {[regexp -line {^Warning: There (are|is) \d+ .*$} $text line]} {
        error "OpenSTA's setup check found gaps in the constraints: $line"
    }
    set worst {}
    foreach kind {max min} {
        set matches [regexp -all -inline -line "^worst slack $kind (.*)$" $text]
        if {[llength $matches] != 2} {
            error "the timing report has [expr {[llength $matches] / 2}] 'worst slack $kind' lines, not one"
        }
        set value [string trim [lindex $matches 1]]
        if {![regexp $number $value]} {
            error "garbled worst $kind slack '$value'"
        }
        lappend worst [expr {double($value)}]
    }
    return [tcl::mathfunc::min {*}$worst]
}

# Run the stock flow from RTL to the final layout
proc flow::run_flow {folder config} {
    logic::require make
    logic::require openroad
    logic::require yosys
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        error "FLOW_HOME does not name the OpenROAD flow"
    }
    set makefile [file join $::env(FLOW_HOME) Makefile]
    set command [list make -f $makefile DESIGN_CONFIG=$config WORK_HOME=$folder]

    # Start from an empty flow tree, so that make rebuilds every step
    foreach part {logs objects reports results} {
        file delete -force [file join $folder $part]
    }

    # Run on one core, since CI runs eight benches on eight. Yosys's abc
    # hangs under a long TMPDIR, so it gets /tmp.
    set log [file join $folder flow.log]
    puts "logic_flow: running the flow in $folder, log in $log"
    flush stdout
    set here [pwd]
    cd $folder
    set failed [catch {exec env TMPDIR=/tmp {*}$command NUM_CORES=1 >& $log} message]
    cd $here
    if {$failed} {
        set lines [split [string trimright [read_report $log]] \n]
        puts stderr [join [lrange $lines end-20 end] \n]
        error "the flow stopped: $message"
    }

    set text [exec {*}$command print-CORNERS print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1]
    return [settings $text {CORNERS SLOW_LIB_FILES FAST_LIB_FILES}]
}

# Time the final layout at one corner with its own Liberty alone
proc flow::time_corner {folder corner liberty} {
    variable root
    logic::require sta
    if {![file readable $liberty]} {
        error "the $corner Liberty $liberty is missing"
    }
    set ::env(AKERIL_LIBERTY) $liberty
    set ::env(AKERIL_RESULTS) [file join $folder results sky130hd akeril_ctrl base]
    set ::env(AKERIL_SDC) [file join $root flow akeril_ctrl.sdc]
    set log [file join $folder sta_$corner.log]

    puts "logic_flow: timing the $corner corner with [file tail $liberty], log in $log"
    flush stdout
    set failed [catch {exec sta -no_init -no_splash -exit [file join $root flow sta.tcl] 2>@1} text]
    set channel [open $log w]
    puts $channel $text
    close $channel
    if {$failed} {
        error "OpenSTA failed at the $corner corner, see $log"
    }
    return [worst_slack $text]
}

# Run the flow and print its three figures
proc flow::main {} {
    variable root
    set folder [logic::work_folder flow]
    set settings [run_flow $folder [file join $root flow config.mk]]
    if {[lsort [dict get $settings CORNERS]] ne {fast slow}} {
        error "the flow's corners are '[dict get $settings CORNERS]', not slow and fast"
    }

    set metrics [file join $folder logs sky130hd akeril_ctrl base 5_2_route.json]
    set violations [route_violations [read_report $metrics]]
    puts "logic_flow: $violations violations left after detailed routing"

    set slack {}
    foreach corner {slow fast} {
        set libraries [dict get $settings [string toupper $corner]_LIB_FILES]
        if {[llength $libraries] != 1} {
            error "the $corner corner has [llength $libraries] Liberty files, not one"
        }
        set liberty [lindex $libraries 0]
        lassign [check_corner $corner $liberty] voltage temperature
        puts "logic_flow: the $corner corner's Liberty is at $voltage V and $temperature C"
        dict set slack $corner [time_corner $folder $corner $liberty]
    }

    puts "route_violations = $violations"
    puts [format "slow_slack_ns = %.6f" [dict get $slack slow]]
    puts [format "fast_slack_ns = %.6f" [dict get $slack fast]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "logic_flow: $message"
        exit 1
    }
    exit 0
}
