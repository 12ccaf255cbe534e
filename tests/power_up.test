# Trim search after power-up

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts power_up.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# Leave out the lines that print the draw, which need a netlist of the row
proc rowbench::draw_lines {view prefix} {
    return {}
}

# Deck options with an empty row
proc deck_options {range cal_time supply} {
    set saved $rowbench::cells
    set rowbench::cells [dict create text "" view {}]
    try {
        return [power_up::options $range $cal_time $supply]
    } finally {
        set rowbench::cells $saved
    }
}

# Whole-IP deck of a search after power-up, as text
proc power_up_deck {range cal_time} {
    set options [deck_options $range $cal_time 1.8]
    set setting [dict get $rowbench::ranges $range]
    set saved $rowbench::cells
    set rowbench::cells [dict create text "* cells" view {}]
    try {
        return [chip::deck "search" "* header" [rowbench::currents uniform 10e-12 10e-12 50] \
            $setting $options]
    } finally {
        set rowbench::cells $saved
    }
}

proc deck_line {deck name} {
    if {![regexp -line "^$name .*\$" $deck line]} {
        error "no line $name"
    }
    return $line
}

proc trace_case {name} {
    power_up::trace [file join $::cases $name] 1.8 0.3e-3
}

# Stimulus, against the conditions of the search after power-up
test ramp-1 {VDDA and VDDH rise from 0 V to their supplies in 1 us} {
    set deck [power_up_deck dim 0.3e-3]
    list [deck_line $deck vsupply] [deck_line $deck vsupplyh]
} {{vsupply vpwr 0 pwl(0 0 1e-6 {vdd})} {vsupplyh vpwrh 0 pwl(0 0 1e-6 {vddh})}}

test ramp-2 {RANGE stays low in the dim range and rises with VDDA in the bright} {
    list [deck_line [power_up_deck dim 0.3e-3] vrange] [deck_line [power_up_deck bright 0.3e-3] vrange]
} {{vrange range_src 0 pwl(0 0 1e-6 0)} {vrange range_src 0 pwl(0 0 1e-6 {vdd})}}

test ramp-3 {a steady deck keeps its DC supplies} {
    set saved $rowbench::cells
    set rowbench::cells [dict create text "* cells" view {}]
    set options [dict remove [deck_options dim 0.3e-3 1.8] ramp]
    set deck [chip::deck "search" "* header" [rowbench::currents uniform 10e-12 10e-12 50] \
        [dict get $rowbench::ranges dim] $options]
    set rowbench::cells $saved
    list [deck_line $deck vsupply] [deck_line $deck vrange]
} {{vsupply vpwr 0 {vdd}} {vrange range_src 0 0}}

test reset-1 {RST_N is held low through the ramp and released at 0.1 ms} {
    deck_line [power_up_deck dim 0.3e-3] vrst
} {vrst rst_src 0 pwl(0 0 0.1e-3 0 0.00010001 {vdd})}

test cal-1 {CAL rises at the asked time and falls 0.2 ms later} {
    deck_line [power_up_deck dim 0.25] vcal
} {vcal cal_src 0 pwl(0 0 0.25 0 0.25000001 {vdd} 0.2502 {vdd} 0.25020001 0)}

test cal-2 {CAL before reset has been synchronised is refused} -body {
    power_up_deck dim 0.2e-3
} -returnCodes error -match glob -result {*no sooner than 0.3e-3 s*}

test cal-3 {a garbled CAL time is refused} -body {
    power_up_deck dim 0.3ms
} -returnCodes error -match glob -result {*CAL at 0.3ms*}

test control-1 {the transient starts from 0 V and stops the longest search after CAL} {
    lindex [dict get [deck_options dim 0.25 1.8] control] 2
} "tran 100e-6 [expr {0.25 + [dict get $chip::search_stops dim]}] 0 100e-6 uic"

test control-2 {a search from the operating point keeps its stop and has no uic} {
    lindex [chip::search_control bright 1.8] 2
} "tran 20e-6 [expr {[dict get $chip::search_stops bright]}] 0 20e-6"

test control-3 {an unknown initial condition is an error} -body {
    chip::search_control dim 1.8 0 cold
} -returnCodes error -match glob -result {*unknown initial condition cold*}

test light-1 {the search runs under uniform dim light: 10 pA and 0.5 pA dark current on every pixel} {
    lsort -unique [rowbench::currents uniform 10e-12 10e-12 50]
} 1.05e-11

# Codes read off the TRIM lines
test trace-1 {each code and the time it first shows, after CAL} {
    trace_case power_up_trace.txt
} {15 0.0003 0 0.00043 1 0.06048 2 0.09053 3 0.12153}

test trace-2 {a mixture of two codes held for under 1 us is dropped} {
    trace_case power_up_trace_mixed.txt
} {0 0.00043 1 0.06048 2 0.0905305}

test trace-3 {a sample with a line between the rails is skipped} {
    trace_case power_up_trace_edge.txt
} {0 0.00043 1 0.06049}

test trace-4 {codes before CAL are left out} {
    power_up::trace [file join $::cases power_up_trace.txt] 1.8 0.05
} {1 0.06048 2 0.09053 3 0.12153}

test trace-5 {three TRIM lines are an error} -body {
    trace_case power_up_trace_three.txt
} -returnCodes error -match glob -result {*3 TRIM lines, expected 4*}

test trace-6 {a file with no code after CAL is an error} -body {
    power_up::trace [file join $::cases power_up_trace.txt] 1.8 1.0
} -returnCodes error -match glob -result {*no TRIM code after 1.0 s*}

test trace-7 {a missing file is an error} -body {
    trace_case power_up_trace_absent.txt
} -returnCodes error -match glob -result {*no such file*}

test trace-8 {a garbled level is an error} -body {
    trace_case power_up_trace_garbled.txt
} -returnCodes error -match glob -result {*not a number: 1.8x*}

test trace-9 {a level is read against the given supply} {
    power_up::trace [file join $::cases power_up_trace.txt] 3.6 0.3e-3
} {0 0.00043}

test usage-1 {an unknown range is refused} -body {
    power_up::main {medium 30}
} -returnCodes error -match glob -result {usage:*}

test usage-2 {a garbled CAL time is refused} -body {
    power_up::main {dim 30ms}
} -returnCodes error -match glob -result {usage:*}

cleanupTests
