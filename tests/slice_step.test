# Slice step bench

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts slice_step.tcl]
set cases [file join $here cases]

proc case {name} {
    file join $::cases $name
}

proc slurp_case {name} {
    rowbench::slurp [case $name]
}

# Score a table of EDGE1-8 as the step run does
proc score {name} {
    set figures [slice_step::wrong [slice_step::samples [case $name] 1.8]]
    list [dict get $figures false_pixels] [dict get $figures missed_boundaries] \
        [dict get $figures wrong_px] [dict get $figures samples]
}

# Trim rule
test trim-1 {the first quiet code plus one is stored} {
    slice_step::trim_rule {3 1 0}
} {code 3 failed 0}

test trim-2 {a quiet code 0 stores 1} {
    slice_step::trim_rule {0}
} {code 1 failed 0}

test trim-3 {quiet first at code 15 stores 15 and fails, as in the logic} {
    slice_step::trim_rule [list {*}[lrepeat 15 1] 0]
} {code 15 failed 1}

test trim-4 {firing at every code stores 15 and fails} {
    slice_step::trim_rule [lrepeat 16 2]
} {code 15 failed 1}

test trim-5 {quiet at code 14 stores 15 and passes} {
    slice_step::trim_rule [list {*}[lrepeat 14 1] 0]
} {code 15 failed 0}

test trim-6 {a search that went on after a quiet code is an error} -body {
    slice_step::trim_rule {2 0 1 0}
} -returnCodes error -match glob -result {*went on after quiet code 1*}

test trim-7 {a search that stopped with pixels firing is an error} -body {
    slice_step::trim_rule {2 1}
} -returnCodes error -match glob -result {*stopped at code 1 with pixels firing*}

test trim-8 {a garbled count is an error} -body {
    slice_step::trim_rule {2 x 0}
} -returnCodes error -match glob -result {*not a count*}

test trim-9 {no counts is an error} -body {
    slice_step::trim_rule {}
} -returnCodes error -match glob -result {*no fire counts*}

# Wrong pixels from firing sets
test wrong-1 {the edge pixels alone are right} {
    dict get [slice_step::wrong {{4} {4 5} {5}}] wrong_px
} 0

test wrong-2 {pixels one from the boundary are allowed} {
    dict get [slice_step::wrong {{3 6} {3} {6}}] wrong_px
} 0

test wrong-3 {each far pixel counts once} {
    set figures [slice_step::wrong {{2 4} {2 4 7} {4 7}}]
    list [dict get $figures false_pixels] [dict get $figures wrong_px]
} {{2 7} 2}

test wrong-4 {a sample without a near pixel adds one, dark sample last} {
    set figures [slice_step::wrong {{4} {4} {}}]
    list [dict get $figures missed_boundaries] [dict get $figures wrong_px]
} {1 1}

test wrong-5 {a sample without a near pixel adds one, dark sample first} {
    set figures [slice_step::wrong {{} {4} {4}}]
    list [dict get $figures missed_boundaries] [dict get $figures wrong_px]
} {1 1}

test wrong-6 {far pixels and a miss add up, in either order} {
    list [dict get [slice_step::wrong {{1 4} {8}}] wrong_px] \
        [dict get [slice_step::wrong {{8} {1 4}}] wrong_px]
} {3 3}

test wrong-7 {a pixel outside the slice is an error} -body {
    slice_step::wrong {{4 9}}
} -returnCodes error -match glob -result {*pixel 9 outside 1 to 8*}

test part-1 {a failed trim adds one to the range} {
    list [slice_step::part {wrong_px 0} 1] [slice_step::part {wrong_px 2} 0] \
        [slice_step::part {wrong_px 2} 1]
} {1 2 3}

test part-2 {a garbled failure flag is an error} -body {
    slice_step::part {wrong_px 0} yes
} -returnCodes error -match glob -result {*neither 0 nor 1*}

# Sampled tables
test table-1 {a clean step, the operating point itself not sampled} {
    score slice_step_clean.txt
} {{} 0 0 20}

test table-2 {a far pixel and a dropped edge} {
    score slice_step_faulty.txt
} {7 1 2 20}

test table-3 {a garbled number fails} -body {
    score slice_step_garbled.txt
} -returnCodes error -match glob -result {*not a number: 1.8e+0x*}

test table-4 {a table that ends early fails} -body {
    score slice_step_short.txt
} -returnCodes error -match glob -result {*outside the data*}

test table-5 {a missing pixel column fails} -body {
    score slice_step_no_edge8.txt
} -returnCodes error -match glob -result {*no column for pixel 8*}

test table-6 {a missing table fails} -body {
    score slice_step_none.txt
} -returnCodes error -match glob -result {*no such file*}

# Search logs
test search-1 {fire counts of a search log} {
    slice_step::search_counts [slurp_case slice_search.txt] 1.8
} {2 0}

test search-2 {a garbled level fails} -body {
    slice_step::search_counts [slurp_case slice_search_garbled.txt] 1.8
} -returnCodes error -match glob -result {*not a number*}

test search-3 {TRIM lines that do not show the code fail} -body {
    slice_step::search_counts [slurp_case slice_search_trim.txt] 1.8
} -returnCodes error -match glob -result {*show code 0 during the search at code 1*}

test search-4 {a missing pixel fails} -body {
    slice_step::search_counts [slurp_case slice_search_short.txt] 1.8
} -returnCodes error -match glob -result {*printed no o1_1_8*}

test search-5 {an empty log fails} -body {
    slice_step::search_counts "" 1.8
} -returnCodes error -match glob -result {*no operating point*}

# One draw in every run
proc draws {values} {
    set text ""
    set index 1
    foreach value $values {
        append text "draw_$index = $value\n"
        incr index
    }
    return $text
}

test draw-1 {equal draws pass} {
    set log [draws {1e-4 -2e-4 0 3e-4 1e-5 2e-5 -3e-5 4e-5}]
    lindex [slice_step::same_draw [list search $log step $log]] 1
} -2e-4

test draw-2 {a different draw fails, in either order} -body {
    set first [draws {1e-4 -2e-4 0 3e-4 1e-5 2e-5 -3e-5 4e-5}]
    set second [draws {1e-4 -2e-4 0 3e-4 1e-5 2e-5 -3e-5 5e-5}]
    list [catch {slice_step::same_draw [list a $first b $second]}] \
        [catch {slice_step::same_draw [list b $second a $first]}]
} -result {1 1}

test draw-3 {a draw without mismatch fails, corner shift or not} -body {
    set log [draws [lrepeat 8 -0.0107]]
    slice_step::same_draw [list search $log step $log]
} -returnCodes error -match glob -result {*mismatch is off*}

test draw-4 {a missing value fails} -body {
    slice_step::same_draw [list search [draws {1e-4 2e-4}]]
} -returnCodes error -match glob -result {*printed no draw_3*}

test devices-1 {the first photoreceptor pfet of each pixel} {
    set netlist ".subckt slice8 PD1 VDD\n"
    for {set pixel 8} {$pixel >= 1} {incr pixel -1} {
        append netlist "X${pixel}0 VSS PD$pixel VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
        append netlist "X${pixel}1 VDD PD$pixel xp${pixel}_iso VDD sky130_fd_pr__pfet_01v8 w=4 l=16\n"
        append netlist "X${pixel}2 VDD PD$pixel PD$pixel VDD sky130_fd_pr__pfet_01v8 w=4 l=16\n"
    }
    append netlist ".ends slice8\n"
    lrange [slice_step::draw_devices $netlist] 0 1
} {{@m.xslice.x11.msky130_fd_pr__pfet_01v8[delvto]} {@m.xslice.x21.msky130_fd_pr__pfet_01v8[delvto]}}

test devices-2 {a pixel without a photoreceptor fails} -body {
    slice_step::draw_devices ".subckt slice8 PD1\nX1 VDD PD1 A VDD sky130_fd_pr__pfet_01v8\n.ends\n"
} -returnCodes error -match glob -result {*pixel 2*}

test devices-3 {a netlist without the slice fails} -body {
    slice_step::draw_devices ".subckt vfgen IREF\n.ends\n"
} -returnCodes error -match glob -result {*no slice8*}

# Header and CPU time
test retarget-1 {temperature and supply are replaced} {
    slice_step::retarget "* h\n.temp 10\n.param vdd=1.62\n.param vddh=3.135\n" 37 1.8
} "* h\n.temp 37\n.param vdd=1.8\n.param vddh=3.135\n"

test retarget-2 {a header without .temp fails} -body {
    slice_step::retarget "* h\n.param vdd=1.62\n" 37 1.8
} -returnCodes error -match glob -result {*no single .temp*}

test cpu-1 {children's user and system time} {
    rowbench::cpu_seconds "0m0.010s 0m0.002s\n1m2.500s 0m0.500s\n"
} 63.0

test cpu-2 {a garbled time fails} -body {
    rowbench::cpu_seconds "0m0.010s 0m0.002s\n1m2.5 0m0.500s\n"
} -returnCodes error -match glob -result {*garbled time*}

cleanupTests
