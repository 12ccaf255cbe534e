# Trim search after power-up

source [file join [file dirname [file normalize [info script]]] rowbench.tcl]

namespace eval power_up {
    variable usage "usage: tclsh power_up.tcl bright|dim CAL_MS"

    # VDDA, VDDH and RANGE rise from 0 V in 1 us with every node at 0 V.
    # RST_N is held low through the ramp and released at 0.1 ms, and CAL
    # rises CAL_MS after the ramp's start and falls 0.2 ms later.
    variable ramp 1e-6
    variable reset_release 0.1e-3
    variable cal_length 0.2e-3

    # CAL can rise no sooner than two clock cycles after RST_N
    variable earliest_cal 0.3e-3

    variable shortest_code 1e-6
}

# Options of the whole-IP deck for a search raised at a time after power-up
proc power_up::options {range cal_time supply} {
    variable ramp
    variable reset_release
    variable cal_length
    variable earliest_cal
    if {![string is double -strict $cal_time] || $cal_time < $earliest_cal} {
        error "CAL at $cal_time s: it can rise no sooner than $earliest_cal s after power-up"
    }
    set view [dict get [rowbench::cells] view]
    set trims {v(xtop.trim0) v(xtop.trim1) v(xtop.trim2) v(xtop.trim3)}
    set control [list {*}[chip::search_control $range $supply $cal_time uic] \
        {*}[rowbench::draw_lines $view xtop.xrow] \
        "set wr_singlescale" "set wr_vecnames" "wrdata power_up.trim.txt $trims"]
    set inputs [dict merge [chip::idle_inputs] \
        [list cal [rowbench::pulse $cal_time [expr {$cal_time + $cal_length}]]]]
    set release [expr {$reset_release + 10e-9}]
    return [dict create inputs $inputs control $control reltol 3e-3 klu 1 \
        ramp $ramp reset "pwl(0 0 $reset_release 0 $release {vdd})" \
        extra_lines [chip::search_delays] \
        save [list v(done_late) v(fail_late) v(cal_done) v(cal_fail) \
            v(tout0) v(tout1) v(tout2) v(tout3) {*}$trims]]
}

# Times at which the code on TRIM changed after CAL, as a list of code and time
#
# A sample with any line more than 10% of the supply from its rail is
# taken as a passing edge and skipped. The four lines do not switch at
# exactly the same time point, so a code held for less than 1 us, a fiftieth
# of a clock cycle, is a passing mixture of two codes and is dropped.
proc power_up::trace {path supply after} {
    variable shortest_code
    set data [table::load $path]
    set names [lrange [dict get $data names] 1 end]
    if {[llength $names] != 4} {
        error "$path: [llength $names] TRIM lines, expected 4"
    }
    set times [table::column $data [lindex [dict get $data names] 0]]
    set lines {}
    foreach name $names {
        lappend lines [table::column $data $name]
    }
    set steps {}
    set last ""
    set index 0
    foreach time $times {
        if {$time >= $after} {
            set code 0
            set clear 1
            set bit 0
            foreach line $lines {
                set level [lindex $line $index]
                if {$level > 0.1 * $supply && $level < 0.9 * $supply} {
                    set clear 0
                }
                if {$level > 0.5 * $supply} {
                    incr code [expr {1 << $bit}]
                }
                incr bit
            }
            if {$clear && $code ne $last} {
                if {[llength $steps] && $time - [lindex $steps end] < $shortest_code} {
                    set steps [lrange $steps 0 end-2]
                }
                if {![llength $steps] || [lindex $steps end-1] != $code} {
                    lappend steps $code $time
                }
                set last $code
            }
        }
        incr index
    }
    if {![llength $steps]} {
        error "$path: no TRIM code after $after s"
    }
    return $steps
}

# The logic's search raised at a time after power-up, one run
proc power_up::search {range cal_time name} {
    set supply [rowbench::env SIGNOFF_VDD]
    set setting [dict get $rowbench::ranges $range]
    set header [rowbench::slurp [rowbench::env SIGNOFF_HEADER]]
    set lit [dict get $setting lit]
    set text [chip::deck "trim search after power-up" $header \
        [rowbench::currents uniform $lit $lit 50] $setting [options $range $cal_time $supply]]
    set log [rowbench::simulate $name $text]
    set result [chip::search_result $log $supply]
    dict set result steps [trace [file join [rowbench::env SIGNOFF_DIR] power_up.trim.txt] \
        $supply $cal_time]
    dict set result log $log
    return $result
}

proc power_up::main {argv} {
    variable usage
    if {[llength $argv] != 2} {
        error $usage
    }
    lassign $argv range cal_ms
    if {![dict exists $rowbench::ranges $range] || ![string is double -strict $cal_ms]} {
        error $usage
    }
    set cal_time [expr {1e-3 * $cal_ms}]
    set setting [dict get $rowbench::ranges $range]
    set supply [rowbench::env SIGNOFF_VDD]
    set logs {}

    # Search on the cold row, at the corner's own temperature and supply
    set cold [search $range $cal_time power_up_search]
    lappend logs power_up_search [dict get $cold log]
    puts "cal_ms = $cal_ms"
    foreach {code time} [dict get $cold steps] {
        puts "code_${code}_from_ms = [format %.2f [expr {1000.0 * $time}]]"
    }
    puts "power_up_code = [dict get $cold code]"
    puts "power_up_failed = [dict get $cold failed]"

    # The logic's search on the settled row of the same draw, from its
    # operating point at the same conditions
    set logic [chip::logic_search $range [rowbench::slurp [rowbench::env SIGNOFF_HEADER]] \
        $supply settled_search]
    lappend logs settled_search [dict get $logic log]
    puts "settled_code = [dict get $logic code]"
    puts "settled_failed = [dict get $logic failed]"
    puts "code_difference = [expr {[dict get $cold code] - [dict get $logic code]}]"

    # Bar at the code that the cold row's search stored
    set window [dict get $rowbench::windows $range]
    set figures [rowbench::scene $setting [dict get $cold code] $window {}]
    lappend logs scene [dict get $figures log]
    foreach name {boundary_error_px false_px missed_boundaries} {
        puts "$name = [dict get $figures $name]"
    }

    set draw [rowbench::sample $logs]
    puts "draw_mp2_30_mv = [format %.3f [expr {1000.0 * [lindex $draw 1]}]]"
    rowbench::report_cpu
    if {[dict get $cold failed] || [dict get $logic failed]} {
        error "the logic's search failed"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {power_up::main $::argv} message]} {
        puts stderr "power_up: $message"
        exit 1
    }
}
