# Threshold window helpers

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts window.tcl]

# A log line for every pixel, the same currents each
proc log_of {count {line "1e-9 0.8e-9 0.8e-9 2e-10"}} {
    set text ""
    for {set pixel 1} {$pixel <= $count} {incr pixel} {
        append text "pixel $pixel $line\n"
    }
    return $text
}

test threshold-1 {a pixel 20% over its smoothed current quits at code 2} {
    window::threshold 2e-12 10e-12
} 2.0

test threshold-2 {a deficit gives a negative code} {
    window::threshold -5e-13 10e-12
} -0.5

test threshold-3 {a smoothed current of zero is an error} -body {
    window::threshold 1e-12 0
} -returnCodes error -match glob -result {*not positive*}

test currents-1 {every pixel is read} {
    dict size [window::currents [log_of 50]]
} 50

test currents-2 {a missing pixel is an error} -body {
    window::currents [log_of 49]
} -returnCodes error -match glob -result {*49 of 50*}

test currents-3 {a garbled current is an error} -body {
    window::currents "[log_of 49]pixel 50 1e-9 nan? 1e-9 1e-10\n"
} -returnCodes error -match glob -result {*not a number*}

test figures-1 {codes and lambda of a known bar} {
    set currents [window::currents [log_of 50]]
    foreach pixel {20 30} {
        dict set currents $pixel {1e-9 0.6e-9 0.6e-9 3e-10}
    }
    foreach pixel {21 29} {
        dict set currents $pixel {1e-9 0.847214e-9 0.8e-9 1e-10}
    }
    set figures [window::figures $currents]
    list [format %.3f [dict get $figures edge_code]] [format %.3f [dict get $figures edge_ratio]] \
        [format %.3f [dict get $figures second_code]] \
        [format %.3f [dict get $figures lambda]] [format %.3f [dict get $figures lambda_right]]
} {5.000 1.667 1.250 1.000 1.000}

test path-1 {pixels 1-48 sit in slices, 49 and 50 alone} {
    list [window::path 1] [window::path 20] [window::path 48] [window::path 50]
} {xrow.xs1.xp1 xrow.xs3.xp4 xrow.xs6.xp8 xrow.xp50}

cleanupTests
