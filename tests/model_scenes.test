# Bars and gaps on the row model

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts model_scenes.tcl]

# Lit pixels of a bright scene
proc lit {currents} {
    set result {}
    set pixel 0
    foreach current $currents {
        incr pixel
        if {$current > 1e-9} {
            lappend result $pixel
        }
    }
    return $result
}

# Scored scene for the grouping tests
proc scene {kind width first error false} {
    dict create kind $kind width $width first $first boundary_error_px $error false_px $false \
        correct [expr {$error <= 1 && $false == 0}]
}

# Scenes

test currents-1 {a bar is lit from its first pixel over its width} {
    lit [scenes::currents bar 3 10 bright]
} {10 11 12}

test currents-2 {a gap is dark there and lit elsewhere} {
    set currents [scenes::currents gap 2 49 bright]
    list [llength [lit $currents]] [lindex [lit $currents] end] [lindex $currents 48]
} {48 48 1.05e-11}

test currents-3 {the dim range is lit at 10 pA over no unlit light} {
    set currents [scenes::currents bar 1 5 dim]
    list [lindex $currents 4] [lindex $currents 5]
} {1.05e-11 5e-13}

test currents-4 {a scene past the end of the row is an error} -body {
    scenes::currents bar 5 47 bright
} -returnCodes error -match glob -result {*leaves the row*}

test currents-5 {an unknown kind is an error} -body {
    scenes::currents stripe 5 1 bright
} -returnCodes error -match glob -result {*unknown kind stripe*}

test catalogue-1 {every place of every width, both kinds} {
    set catalogue [scenes::catalogue 20]
    list [dict size $catalogue] [dict get $catalogue bar_20_31] [dict exists $catalogue bar_20_32]
} {1620 {kind bar width 20 first 31} 0}

# Summaries

test spans-1 {consecutive places are joined} {
    scenes::spans {7 1 2 3 9 10}
} {1-3, 7, 9-10}

test spans-2 {no places give nothing} {
    scenes::spans {}
} {}

test failing-1 {failing scenes are grouped by kind, width and failure} {
    set scored [dict create \
        a [scene bar 5 5 0 1] b [scene bar 5 6 0 1] c [scene bar 5 9 0 1] \
        d [scene bar 2 3 2 0] e [scene gap 1 4 0 0] f [scene gap 12 1 3 2]]
    scenes::failing $scored
} {{bar 2 missed 3} {bar 5 false {5-6, 9}} {gap 12 {missed and false} 1}}

test failing-2 {passing scenes give no group} {
    scenes::failing [dict create a [scene bar 1 1 0 0]]
} {}

cleanupTests
