# Row model runs

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts model_row.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc case_text {name} {
    rowbench::slurp [file join $::cases $name]
}

# Parameters of a bench row with lambda 1, as in the architecture's ideal chain
set ideal [dict create gain_iso 0.5 gain_h 0.5 gain_smt 1 trim_step 0.1 lambda_bright 1 \
    floor_bright 50e-12 lambda_dim 1 floor_dim 0.15e-12]

# Parameters

test parameters-1 {every parameter is read from the log of model_profile} {
    set parameters [modelrow::parameters [case_text model_profile_log.txt]]
    list [dict size $parameters] [dict get $parameters gain_h] [dict get $parameters lambda_dim] \
        [dict get $parameters floor_bright]
} {8 0.49667 1.2474 5.8075e-11}

test parameters-2 {a missing parameter is an error} -body {
    modelrow::parameters [regsub -line {^trim_step = .*$} [case_text model_profile_log.txt] {}]
} -returnCodes error -match glob -result {*prints no trim_step*}

test parameters-3 {a parameter printed twice is an error} -body {
    modelrow::parameters "[case_text model_profile_log.txt]\ngain_iso = 0.5\n"
} -returnCodes error -match glob -result {*prints gain_iso 2 times*}

test parameters-4 {a garbled value is an error} -body {
    modelrow::parameters [string map {"gain_smt = 1.0001" "gain_smt = 1.0O01"} [case_text model_profile_log.txt]]
} -returnCodes error -match glob -result {*gain_smt is not a number*}

test parameters-5 {a negative or zero value is an error} -body {
    modelrow::parameters [string map {"lambda_bright = 1.0469" "lambda_bright = -1.0469"} \
        [case_text model_profile_log.txt]]
} -returnCodes error -match glob -result {*lambda_bright = -1.0469 is not positive*}

test parameters-6 {a line with words after the value is an error} -body {
    modelrow::parameters [string map {"floor_dim = 2.0138e-13" "floor_dim = 2.0138e-13 A"} \
        [case_text model_profile_log.txt]]
} -returnCodes error -match glob -result {*unreadable line: floor_dim*}

test parameters-7 {an empty log is an error} -body {
    modelrow::parameters ""
} -returnCodes error -match glob -result {*prints no gain_iso*}

test log-1 {a missing run folder is an error} -body {
    modelrow::bench_log [file join $cases no_such_run] model_profile tt
} -returnCodes error -match glob -result {*no log of model_profile at tt*}

test log-2 {a sample's log is looked for in its own folder} -body {
    modelrow::bench_log /nowhere model_mismatch ff_hot 7
} -returnCodes error -match glob -result {*/spec/model_mismatch/ff_hot_sample_7/command.log)}

# Scenes and boundaries

test currents-1 {lit pixels carry the lit level and every pixel the dark current} {
    set currents [modelrow::currents {20 30} 25e-9 10e-12]
    list [llength $currents] [lindex $currents 18] [lindex $currents 19] [lindex $currents 29] \
        [lindex $currents 30]
} {50 1.05e-11 2.50005e-8 2.50005e-8 1.05e-11}

test currents-2 {a span outside the row is an error} -body {
    modelrow::currents {45 51} 25e-9 0
} -returnCodes error -match glob -result {*outside 1 to 50*}

test boundaries-1 {a bar has a boundary at each side} {
    modelrow::boundaries [modelrow::currents {20 30} 25e-9 10e-12]
} {19.5 30.5}

test boundaries-2 {a bar at the end of the row has one boundary} {
    list [modelrow::boundaries [modelrow::currents {1 5} 1 0]] \
        [modelrow::boundaries [modelrow::currents {46 50} 1 0]]
} {5.5 45.5}

test boundaries-3 {a uniform row has none} {
    modelrow::boundaries [lrepeat 50 1e-9]
} {}

test score-1 {the two edge pixels flag the bar correctly} {
    set figures [modelrow::score {20 30} {19.5 30.5}]
    list [dict get $figures correct] [dict get $figures boundary_error_px] [dict get $figures false_px]
} {1 0.0 0}

test score-2 {a pixel one inside each boundary is still correct} {
    dict get [modelrow::score {21 29} {19.5 30.5}] correct
} 1

test score-3 {two pixels inside a boundary miss it, on either side} {
    list [dict get [modelrow::score {22 30} {19.5 30.5}] boundary_error_px] \
        [dict get [modelrow::score {20 28} {19.5 30.5}] boundary_error_px] \
        [dict get [modelrow::score {22 30} {19.5 30.5}] correct]
} {2.0 2.0 0}

test score-4 {a far pixel is false though both boundaries are flagged} {
    set figures [modelrow::score {20 25 30} {19.5 30.5}]
    list [dict get $figures correct] [dict get $figures false_pixels]
} {0 25}

test score-5 {no firing pixel misses both boundaries} {
    set figures [modelrow::score {} {19.5 30.5}]
    list [dict get $figures correct] [dict get $figures missed_boundaries]
} {0 2}

# Stored code

test code-1 {the first quiet code plus one is stored} {
    dict get [modelrow::trim_code {3 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0}] code
} 3

test code-2 {a later fire after a quiet code does not count} {
    dict get [modelrow::trim_code {3 0 2 0 0 0 0 0 0 0 0 0 0 0 0 0}] code
} 2

test code-3 {a first quiet code of 14 stores 15 and succeeds} {
    set result [modelrow::trim_code [concat [lrepeat 14 1] {0 0}]]
    list [dict get $result code] [dict get $result failed]
} {15 0}

test code-4 {a first quiet code of 15 fails} {
    set result [modelrow::trim_code [concat [lrepeat 15 1] 0]]
    list [dict get $result code] [dict get $result failed]
} {15 1}

test code-5 {fires at every code fail} {
    set result [modelrow::trim_code [lrepeat 16 2]]
    list [dict get $result code] [dict get $result failed] [dict get $result quiet]
} {15 1 none}

test code-6 {a short list is an error} -body {
    modelrow::trim_code {1 0}
} -returnCodes error -match glob -result {*2 fire counts*}

test code-7 {a garbled count is an error} -body {
    modelrow::trim_code [concat 1 x [lrepeat 14 0]]
} -returnCodes error -match glob -result {*fire count x at code 1*}

test firing-1 {pixels above half the supply fire} {
    modelrow::firing {1.8 0 0.91 0.89 1.79}
} {1 3 5}

# Control lines

test alter-1 {the first state sets every source, error and bit} {
    set errors [dict create 3 {error_iso 0.01 error_h 0 error_smt -0.02}]
    set lines [modelrow::alter_lines {} [dict create currents {1e-9 2e-9} code 5 errors $errors]]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2] [lrange $lines 5 end]
} {9 {alter ipd1 dc = 1e-9} {alter n.xrow.npix3 error_iso = 0.01} {{alter vtrim0 dc = 1.8} {alter vtrim1 dc = 0} {alter vtrim2 dc = 1.8} {alter vtrim3 dc = 0}}}

test alter-2 {a sliding bar alters only the two pixels that change} {
    set before [dict create currents {1 1 0 0} code 2]
    modelrow::alter_lines $before [dict create currents {0 1 1 0} code 2]
} {{alter ipd1 dc = 0} {alter ipd3 dc = 1}}

test alter-3 {a new code alters only the bits that change} {
    modelrow::alter_lines [dict create currents {1} code 1] [dict create currents {1} code 2]
} {{alter vtrim0 dc = 0} {alter vtrim1 dc = 1.8}}

# EDGE levels

proc levels_line {tag levels} {
    return "levels $tag [join $levels]"
}

test levels-1 {levels are read by tag} {
    set log "[levels_line a [lrepeat 50 0]]\n[levels_line b [concat 1.8 [lrepeat 49 0]]]\n"
    set levels [modelrow::levels $log {a b}]
    modelrow::firing [dict get $levels b]
} 1

test levels-2 {a missing state is an error} -body {
    modelrow::levels [levels_line a [lrepeat 50 0]] {a b}
} -returnCodes error -match glob -result {*no levels of state b*}

test levels-3 {a state printed twice is an error} -body {
    set line [levels_line a [lrepeat 50 0]]
    modelrow::levels "$line\n$line" {a}
} -returnCodes error -match glob -result {*state a is printed twice*}

test levels-4 {a short line is an error} -body {
    modelrow::levels [levels_line a [lrepeat 49 0]] {a}
} -returnCodes error -match glob -result {*49 levels, expected 50*}

test levels-5 {a garbled level is an error} -body {
    modelrow::levels [levels_line a [concat nan [lrepeat 49 0]]] {a}
} -returnCodes error -match glob -result {*not a number*}

test levels-6 {a state that was not asked for is an error} -body {
    modelrow::levels "[levels_line a [lrepeat 50 0]]\n[levels_line c [lrepeat 50 0]]" {a}
} -returnCodes error -match glob -result {*2 states, expected 1*}

# Sections of a page

test section-1 {only the text between the markers is replaced} {
    modelrow::replace_section "head\n.. begin x\nold\n.. end x\ntail" x "new\nlines\n"
} "head\n.. begin x\nnew\nlines\n\n.. end x\ntail"

test section-2 {missing markers are an error} -body {
    modelrow::replace_section "head\n.. begin x\n" x new
} -returnCodes error -match glob -result {*once each*}

test section-3 {markers in the wrong order are an error} -body {
    modelrow::replace_section ".. end x\n.. begin x" x new
} -returnCodes error -match glob -result {*comes before*}

test section-4 {markers given twice are an error} -body {
    modelrow::replace_section ".. begin x\n.. end x\n.. begin x\n.. end x" x new
} -returnCodes error -match glob -result {*once each*}

# Model runs

test solve-1 {one pixel 15% high fires at codes 0 and 1 and stores code 3} {
    set dir [makeDirectory model_row_search]
    set osdi [profile::compile $dir]
    set errors [dict create 10 {error_iso 0.15}]
    lassign [modelrow::solve $dir search $osdi $ideal bright \
        [modelrow::search_states "" bright $errors]] solved
    set result [modelrow::search_result "" $solved]
    list [lrange [dict get $result counts] 0 3] [dict get $solved search0] [dict get $result code]
} {{1 1 0 0} 10 3}

test solve-2 {the same pixel 15% low never fires, so code 1 is stored} {
    set dir [makeDirectory model_row_low]
    set osdi [profile::compile $dir]
    set errors [dict create 10 {error_iso -0.15}]
    lassign [modelrow::solve $dir search $osdi $ideal bright \
        [modelrow::search_states "" bright $errors]] solved
    dict get [modelrow::search_result "" $solved] code
} 1

test solve-3 {the bright bar flags its two edge pixels and their neighbours at code 1 and only the edges at code 2} {
    set dir [makeDirectory model_row_bar]
    set osdi [profile::compile $dir]
    set bar [modelrow::currents {20 30} 25e-9 10e-12]
    lassign [modelrow::solve $dir bar $osdi $ideal bright \
        [list low [dict create currents $bar code 1] high [dict create currents $bar code 2]]] solved
    list [dict get $solved low] [dict get $solved high]
} {{20 21 29 30} {20 30}}

test solve-4 {an error on a pixel outside the row stops the run} -body {
    set dir [makeDirectory model_row_outside]
    set osdi [profile::compile $dir]
    modelrow::solve $dir outside $osdi $ideal bright \
        [list a [dict create currents [lrepeat 50 1e-9] code 0 errors {51 {error_iso 0.1}}]]
} -returnCodes error -match glob -result {*no such device*}

# Options

test options-1 {an option overrides its default and leaves the others} {
    modelrow::options {-draws 200 -out build} usage {-draws 5}
} {-draws 5 -out build}

test options-2 {an unknown option is an error} -body {
    modelrow::options {-draws 200} usage {-drawz 5}
} -returnCodes error -match glob -result {unknown option -drawz*}

test options-3 {an option without its value is an error} -body {
    modelrow::options {-draws 200} usage {-draws}
} -returnCodes error -result usage

cleanupTests
