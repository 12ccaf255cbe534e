# SHORT discharge check tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts stim_short.tcl]
source $script
set cases [file join $here cases]

proc case {name} {
    return [file join $::cases $name]
}

proc text {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Run the command line on a log, returning exit status and output
proc run {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

# Build a log line of one corner
proc line {corner residual {charge -270} {low 3.03}} {
    return "stim_short $corner: start_low=$low, start_charge=[expr {$charge / 1000.0}],\
        electrode=[expr {-$residual / 1000.0}], start_low_v=$low,\
        start_charge_mv=$charge, residual_mv=$residual"
}

# Read the log
test short-1.1 {known log: three corners with their residuals} -body {
    set results [short::parse [text stim_short_log.txt]]
    list [dict keys $results] [lmap corner {tt ss_cold ff_hot} {
        dict get $results $corner residual_mv
    }]
} -result {{tt ss_cold ff_hot} {2.5134 2.5052 2.4798}}

test short-1.2 {lines other than the bench's are skipped} -body {
    dict keys [short::parse "Not a sign-off.\n[line tt 2.5]\nruns in build"]
} -result tt

test short-1.3 {a garbled log fails} -body {
    short::parse [text stim_short_garbled.txt]
} -returnCodes error -match glob -result {line 3: unparsed at ss_cold:*}

test short-1.4 {a failed run's message fails} -body {
    short::parse "stim_short tt: ngspice: Too many parameters for subcircuit, see run.log"
} -returnCodes error -match glob -result {line 1: unparsed at tt:*}

test short-1.5 {a value that is not a number fails} -body {
    short::parse "stim_short tt: start_low_v=3.03, start_charge_mv=-270, residual_mv=nan"
} -returnCodes error -match glob -result {*unparsed at tt*}

test short-1.6 {a corner twice fails} -body {
    short::parse "[line tt 2.5]\n[line tt 2.6]"
} -returnCodes error -result {line 2: corner tt appears twice}

# Judge the corners
test short-2.1 {known log passes, worst at tt} -body {
    short::judge [short::parse [text stim_short_log.txt]]
} -result {worst {tt 2.5134} problems {}}

test short-2.2 {worst corner listed first} -body {
    dict get [short::judge [short::parse "[line tt 3.1]\n[line ss_cold 2.5]\n[line ff_hot 2.4]"]] worst
} -result {tt 3.1}

test short-2.3 {worst corner listed last} -body {
    dict get [short::judge [short::parse "[line tt 2.4]\n[line ss_cold 2.5]\n[line ff_hot 3.1]"]] worst
} -result {ff_hot 3.1}

test short-2.4 {the bound itself passes, just above it fails} -body {
    list [dict get [short::judge [short::parse "[line tt 4.0]\n[line ss_cold 2.5]\n[line ff_hot 2.5]"]] problems] \
        [dict get [short::judge [short::parse "[line tt 4.01]\n[line ss_cold 2.5]\n[line ff_hot 2.5]"]] problems]
} -result {{} {{tt: residual_mv = 4.01 above 4.0}}}

test short-2.5 {no sink switch: tt and ss_cold fail} -body {
    short::judge [short::parse [text stim_short_no_sink_switch.txt]]
} -result {worst {ss_cold 270} problems {{tt: residual_mv = 5.8714 above 4.0} {ss_cold: residual_mv = 270 above 4.0}}}

test short-2.6 {a missing figure fails} -body {
    dict get [short::judge [short::parse [text stim_short_missing.txt]]] problems
} -result {{ff_hot: missing residual_mv}}

test short-2.7 {a missing corner fails} -body {
    dict get [short::judge [short::parse "[line tt 2.5]\n[line ff_hot 2.5]"]] problems
} -result {{ss_cold: no figures}}

test short-2.8 {an uncharged start fails} -body {
    dict get [short::judge [short::parse "[line tt 0.1 -0.5]\n[line ss_cold 2.5]\n[line ff_hot 2.5 -270 1.2]"]] problems
} -result {{tt: started at -0.5 mV, not 270.0 mV} {ff_hot: E1 started at 1.2 V, below 2.5 V}}

# Command line
test short-3.1 {known log exits 0 and prints the worst} -body {
    run [case stim_short_log.txt]
} -match glob -result {0 {stim_short: reading *
stim_short: worst residual_mv = 2.5134 at tt (bound 4.0 mV)
stim_short: pass}}

test short-3.2 {a residual above the bound exits 1 with the figure} -body {
    run [case stim_short_no_sink_switch.txt]
} -match glob -result {1 {*worst residual_mv = 270 at ss_cold*FAIL tt: residual_mv = 5.8714 above 4.0*}}

test short-3.3 {garbled log exits 1} -body {
    lindex [run [case stim_short_garbled.txt]] 0
} -result 1

test short-3.4 {missing figure exits 1} -body {
    lindex [run [case stim_short_missing.txt]] 0
} -result 1

test short-3.5 {missing log exits 1} -body {
    lindex [run [case stim_short_no_such_file.txt]] 0
} -result 1

cleanupTests
