# Release case helpers

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
source [file join $here .. scripts release.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] release-test-[pid]]

proc text {name} {
    release::slurp [file join $::cases $name]
}

# Run the step measures on a made-up EDGE, B held at 0.95 V
proc measured {name edge} {
    set lines [list "Release measures on $name" \
        "vedge edge 0 pwl($edge)" "redge edge 0 1k" "vb b 0 0.95" "rb b 0 1k" \
        ".control" "set num_threads=1" "save v(edge) v(b)" "tran 10u 101m 0 10u" \
        {*}[release::measures edge b 0.9] ".endc" ".end"]
    release::outcome [case::simulate $::scratch $name [join $lines \n]] 1.8
}

# Lower a made-up B on an EDGE that trips at 0.8 V
proc descended {name threshold} {
    set lines [list "Release trip on $name" "vhold b 0 1" "rb b 0 1k" \
        "bedge edge 0 v = v(b) $threshold ? 1.8 : 0" "redge edge 0 1k" \
        ".control" "set num_threads=1" "save v(edge)" {*}[release::descend vhold edge 0.9] ".endc" ".end"]
    release::trip [case::simulate $::scratch $name [join $lines \n]] 1.8
}

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

# Settle from the controller
test settle-1 {the controller's own file gives whole cycles of 50 us} {
    set settle [release::settle [release::slurp [file join $here .. rtl akeril_ctrl.sv]]]
    expr {$settle > 0 && $settle * 20 == round($settle * 20)}
} 1

test settle-1.1 {600 cycles give exactly 30 ms} {
    release::settle "  parameter int SETTLE_DIM = 600,\n"
} 30.0

test settle-2 {the dim settle is read, not the bright one or a comment} {
    release::settle [text release_settle.sv]
} 6.0

test settle-3 {a controller without SETTLE_DIM is an error} -body {
    release::settle [text release_settle_missing.sv]
} -returnCodes error -match glob -result {no parameter int SETTLE_DIM*}

test settle-4 {a garbled value is an error} -body {
    release::settle [text release_settle_garbled.sv]
} -returnCodes error -match glob -result {*not a positive whole number: 2OO}

test settle-5 {an expression is not read as its first number} -body {
    release::settle [text release_settle_expression.sv]
} -returnCodes error -match glob -result {no parameter int SETTLE_DIM*}

test settle-6 {two settings are an error} -body {
    release::settle [text release_settle_twice.sv]
} -returnCodes error -match glob -result {*more than once*}

test settle-7 {an empty controller is an error} -body {
    release::settle ""
} -returnCodes error -match glob -result {no parameter*}

# Decks
test row-1 {held row: 15 pixels, each B held, the probe alone raised} {
    set lines [release::row tt 1.2e-11 1]
    list [llength [lsearch -all -regexp $lines {^xp\d+ }]] \
        [llength [lsearch -all -regexp $lines {^vhold\d+ xp\d+\.b 0 0\.75$}]] \
        [lsearch -inline -regexp $lines {^ipd8 }] [lsearch -inline -regexp $lines {^ipd7 }]
} {15 15 {ipd8 pd8 0 1.2e-11} {ipd7 pd7 0 1.05e-11}}

test row-2 {free row: no holds, open chain ends, code 1 from 1 ms} {
    set lines [release::row tt 1.2e-11 0]
    list [llength [lsearch -all -regexp $lines {^vhold}]] \
        [lindex [lsearch -inline -regexp $lines {^xp1 }] 2] \
        [lrange [lsearch -inline -regexp $lines {^xp15 }] 2 3] \
        [lsearch -inline -regexp $lines {^vtrim0 }]
} {0 h1 {h15 h15} {vtrim0 trim0_source 0 pwl(0 0 1e-3 0 0.00100001 {vdd})}}

test light-1 {a light factor scales the lit current and keeps the dark current} {
    format %.4g [release::light 1.2]
} 1.25e-11

# Printed vectors
test vector-1 {a printed vector is split into numbers} {
    release::vector "sweep_net = 1E-13 -2.5E-13 \nNote" sweep_net
} {1E-13 -2.5E-13}

test vector-2 {a missing vector is an error} -body {
    release::vector "sweep_light = 1 2\n" sweep_net
} -returnCodes error -match glob -result {ngspice printed no sweep_net}

test vector-3 {a vector printed twice is an error} -body {
    release::vector "sweep_net = 1 2\nsweep_net = 1 2\n" sweep_net
} -returnCodes error -match glob -result {*more than once}

test vector-4 {an empty vector is an error} -body {
    release::vector "sweep_net = \n" sweep_net
} -returnCodes error -match glob -result {*empty}

# Sweep of the probe light
test sweep-1 {codes of a known sweep} {
    lmap pair [release::sweep [text release_sweep.txt]] {
        list [format %.3g [lindex $pair 0]] [format %.3f [lindex $pair 1]]
    }
} {{1.05e-11 -0.500} {1.15e-11 0.000} {1.25e-11 1.250}}

test sweep-2 {vectors of unequal length are an error} -body {
    release::sweep [text release_sweep_short.txt]
} -returnCodes error -match glob -result {*differ in length*}

test sweep-3 {a garbled current is an error} -body {
    release::sweep [text release_sweep_garbled.txt]
} -returnCodes error -match glob -result {*not a number: nan}

test sweep-4 {an empty log is an error} -body {
    release::sweep ""
} -returnCodes error -match glob -result {ngspice printed no*}

# Lights for the targets
test lights-1 {lights interpolated in the bracket of each code} {
    rounded [release::lights {{1.0 -0.5} {2.0 0.5} {3.0 1.5}} {0.5 0.25 1.5}]
} {2.000 2.250 1.000}

test lights-2 {the same lights from a sweep in the other order} {
    rounded [release::lights {{3.0 1.5} {2.0 0.5} {1.0 -0.5}} {0.5 0.25 1.5}]
} {2.000 2.250 1.000}

test lights-3 {a code outside the sweep is an error} -body {
    release::lights {{1.0 -0.5} {2.0 0.5}} {0.2}
} -returnCodes error -match glob -result {code 0.800 (d = 0.2) lies outside the sweep*}

# Probe operating points
test codes-1 {d of known operating points} {
    rounded [release::codes [text release_codes.txt] {1.300004e-11 1.2e-11}]
} {0.000 1.250}

test codes-2 {a missing operating point is an error} -body {
    release::codes [text release_codes.txt] {1.3e-11 1.2e-11 1.1e-11}
} -returnCodes error -match glob -result {*2 of 3*}

test codes-3 {a garbled current is an error} -body {
    release::codes [text release_codes_garbled.txt] {1.3e-11 1.2e-11}
} -returnCodes error -match glob -result {*not a number: 4E-1x2}

test codes-4 {an operating point at another light is an error} -body {
    release::codes [text release_codes.txt] {1.3e-11 1.21e-11}
} -returnCodes error -match glob -result {operating point at 1.2E-11 A, not at 1.21e-11 A}

# Outcome of a code step from its log
test outcome-1 {EDGE down at 13.4 ms releases 12.4 ms after the step} {
    rounded [release::outcome [text release_step.txt] 1.8]
} {12.400 0.947}

test outcome-2 {EDGE that stays high is not released} {
    release::outcome [text release_step_quiet.txt] 1.8
} {none 0.956}

test outcome-3 {a probe that is quiet at code 0 is an error} -body {
    release::outcome [text release_step_idle.txt] 1.8
} -returnCodes error -match glob -result {the probe does not fire at code 0*}

test outcome-4 {a fall that was not measured is an error} -body {
    release::outcome [text release_step_unmeasured.txt] 1.8
} -returnCodes error -match glob -result {*release did not run}

test outcome-5 {a garbled figure is an error} -body {
    release::outcome [text release_step_garbled.txt] 1.8
} -returnCodes error -match glob -result {release is not a number*}

test outcome-6 {a missing figure is an error} -body {
    release::outcome [text release_step_missing.txt] 1.8
} -returnCodes error -match glob -result {ngspice printed start_b 0 times*}

test outcome-7 {a release time with EDGE high throughout is an error} -body {
    release::outcome [string map {"lowest 1.79" "lowest 1.79\nfigure release 0.02"} \
        [string map {"figure release -1E+09" ""} [text release_step_quiet.txt]]] 1.8
} -returnCodes error -match glob -result {release measured although*}

# Step measures in ngspice
file mkdir $scratch

test measures-1 {a fall at 13.405 ms after a high start, rising again later} {
    rounded [measured fall "0 1.8 13.4m 1.8 13.41m 0 20m 0 20.01m 1.8"]
} {12.405 0.950}

test measures-2 {EDGE high throughout is not released} {
    lindex [measured high "0 1.8 101m 1.8"] 0
} none

test measures-3 {EDGE rising after the step is not a release} -body {
    measured rise "0 0 5m 0 5.01m 1.8 30m 1.8 30.01m 0"
} -returnCodes error -match glob -result {the probe does not fire at code 0*}

test measures-4 {EDGE low throughout is quiet at code 0, with no failed meas} -body {
    measured low "0 0 101m 0"
} -returnCodes error -match glob -result {the probe does not fire at code 0 (EDGE 0.000 V, B 0.950 V)}

test descend-1 {EDGE high above 0.8 V falls near 0.8 V as B is lowered} {
    format %.3f [descended above "> 0.8"]
} 0.799

test descend-2 {EDGE that only rises as B is lowered is a failed meas} -body {
    descended below "< 0.8"
} -returnCodes error -match glob -result {below: Error: measure  trip *out of interval*}

file delete -force $scratch

# Trip from the sweep log
test trip-1 {a known trip} {
    release::trip [text release_trip.txt] 1.8
} 0.7481

test trip-2 {a trip whose measure did not run is an error} -body {
    release::trip [text release_trip_unmeasured.txt] 1.8
} -returnCodes error -result {the measure of the trip did not run}

test trip-3 {a garbled trip is an error} -body {
    release::trip [text release_trip_garbled.txt] 1.8
} -returnCodes error -match glob -result {the trip is not a number*}

test trip-4 {a missing trip is an error} -body {
    release::trip [text release_sweep.txt] 1.8
} -returnCodes error -match glob -result {ngspice printed the trip 0 times*}

test trip-5 {a trip outside the supply is an error} -body {
    release::trip "figure trip 1.9\n" 1.8
} -returnCodes error -match glob -result {*outside the supply}

# Smallest d within the settle
test smallest-1 {1/t interpolated between the points around the settle} {
    set found [release::smallest {{0.2 20.0} {0.3 13.333333} {0.5 8.0} {1.0 4.0}} 10.0]
    list [format %.3f [dict get $found d]] [dict get $found lower] [dict get $found upper]
} {0.400 {0.3 13.333333} {0.5 8.0}}

test smallest-2 {the same from points in the other order} {
    set found [release::smallest {{1.0 4.0} {0.5 8.0} {0.3 13.333333} {0.2 20.0}} 10.0]
    list [format %.3f [dict get $found d]] [dict get $found lower] [dict get $found upper]
} {0.400 {0.3 13.333333} {0.5 8.0}}

test smallest-3 {a slow point above a fast one moves the bracket up} {
    set found [release::smallest {{0.2 none} {0.3 8.0} {0.5 12.0} {0.75 6.0}} 10.0]
    list [dict get $found lower] [dict get $found upper]
} {{0.5 12.0} {0.75 6.0}}

test smallest-4 {the same slow point with the points reversed} {
    set found [release::smallest {{0.75 6.0} {0.5 12.0} {0.3 8.0} {0.2 none}} 10.0]
    list [dict get $found lower] [dict get $found upper]
} {{0.5 12.0} {0.75 6.0}}

test smallest-5 {every point in time gives a bound below the smallest d} {
    list [release::smallest {{0.3 9.0} {0.1 9.5}} 10.0] [release::smallest {{0.1 9.5} {0.3 9.0}} 10.0]
} {{kind below d 0.1} {kind below d 0.1}}

test smallest-6 {no point in time gives a bound above the largest d} {
    list [release::smallest {{0.3 11.0} {0.5 none}} 10.0] [release::smallest {{0.5 none} {0.3 11.0}} 10.0]
} {{kind above d 0.5} {kind above d 0.5}}

test smallest-7 {an unreleased lower point gives a bracket without interpolation} {
    release::smallest {{0.1 none} {0.2 6.0}} 10.0
} {lower {0.1 none} upper {0.2 6.0} kind bracket}

test smallest-8 {a garbled time is an error} -body {
    release::smallest {{0.1 12.x} {0.2 6.0}} 10.0
} -returnCodes error -match glob -result {release time is not a number*}

test smallest-9 {no points is an error} -body {
    release::smallest {} 10.0
} -returnCodes error -result {no points}

test closing-1 {closing line of an interpolated d} {
    release::closing [release::smallest {{0.5 13.37} {0.75 8.77}} 10.0]
} {smallest_d = 0.661, interpolated between d = 0.500 (13.4 ms) and d = 0.750 (8.8 ms)}

test closing-2 {closing line of an unreleased bracket} {
    release::closing {lower {0.1 none} upper {0.2 6.0} kind bracket}
} {smallest_d between 0.100 (not released) and 0.200 (6.0 ms)}

# Corners
test main-1 {an unknown corner is an error before any run} -body {
    release::main {tt nowhere}
} -returnCodes error -result {unknown corner nowhere}

test main-2 {a corner given twice is an error before any run} -body {
    release::main {tt ff_hot tt}
} -returnCodes error -result {corner tt is given twice}

cleanupTests
