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

# Logs and the logic's result
test log-1 {time reversals of the Icarus bridge are counted, not failed} {
    slice_step::check_log run [slurp_case slice_step_reversals.txt]
} 3

test log-2 {another problem beside the reversals fails} -body {
    slice_step::check_log run [slurp_case slice_step_reversals_error.txt]
} -returnCodes error -match glob -result {*problem in run: Warning: singular matrix*}

test log-3 {a cut reversal line is an error like any other} -body {
    slice_step::check_log run [slurp_case slice_step_reversals_garbled.txt]
} -returnCodes error -match glob -result {*Error: time reversal*}

test log-4 {a clean log has no reversal} {
    slice_step::check_log run [slurp_case slice_search.txt]
} 0

# Logic pins
proc pin_map {text} {
    set nodes [lrange [slice_step::ctrl_instance $text] 1 end-1]
    regexp {\n\.subckt ctrl ([^\n]*(\n\+[^\n]*)*)} "\n$text" -> pins
    set pins [regexp -all -inline {[^\s+]+} $pins]
    if {[llength $pins] != [llength $nodes]} {
        error "[llength $nodes] nodes for [llength $pins] pins"
    }
    set map [dict create]
    foreach pin $pins node $nodes {
        dict set map $pin $node
    }
    return $map
}

test ctrl-1 {the project's logic: EDGE1-8 from the slice, EDGE9-50 low, TRIM to the slice} {
    set map [pin_map [rowbench::slurp [file join $here .. spice ctrl.spice]]]
    list [dict get $map EDGE1] [dict get $map EDGE8] [dict get $map EDGE9] [dict get $map EDGE50] \
        [dict get $map TRIM0] [dict get $map TRIM2] [dict get $map TRIM_OUT1] \
        [dict get $map TRIM_OUT3] [dict get $map CAL_DONE] [dict get $map CAL_FAIL] \
        [dict get $map CLK] [dict get $map VDD] [dict get $map VSS]
} {edge1 edge8 0 0 trim0 trim2 tout1 tout3 cal_done cal_fail clk vpwr 0}

test ctrl-2 {nodes follow the pins by name, whatever their order} {
    slice_step::ctrl_instance [slurp_case slice_step_ctrl_shuffled.spice]
} {xctrl 0 vpwr trim3 trim2 trim1 trim0 tout3 tout2 tout1 tout0 cal_fail cal_done 0 edge8 edge7 edge6 edge5 edge4 edge3 edge2 edge1 range cal rst_n clk ctrl}

test ctrl-3 {a logic without TRIM2 fails} -body {
    slice_step::ctrl_instance [slurp_case slice_step_ctrl_no_trim2.spice]
} -returnCodes error -match glob -result {*no pin TRIM2*}

test ctrl-4 {a netlist without the logic fails} -body {
    slice_step::ctrl_instance [slurp_case slice_step_netlist.spice]
} -returnCodes error -match glob -result {*no subckt ctrl*}

test ctrl-5 {an unknown pin fails} -body {
    slice_step::ctrl_instance ".subckt ctrl CLK SCAN_IN VSS\n.ends ctrl\n"
} -returnCodes error -match glob -result {*no node for logic pin SCAN_IN*}

test ctrl-6 {a pin listed twice fails} -body {
    slice_step::ctrl_instance ".subckt ctrl CLK EDGE3\n+ edge3 VSS\n.ends ctrl\n"
} -returnCodes error -match glob -result {*EDGE3 is listed twice*}

test ctrl-7 {an EDGE outside the row fails} -body {
    slice_step::ctrl_node EDGE51
} -returnCodes error -match glob -result {*outside EDGE1 to EDGE50*}

# Decks
proc instances {text} {
    regsub -all -nocase -line {^\.subckt(.|\n)*?^\.ends.*$} $text {} text
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(x\S*)} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

proc test_deck {options} {
    set ::env(SIGNOFF_NETLIST) [case slice_step_netlist.spice]
    set setting [dict get $slice_step::ranges bright]
    set currents [slice_step::currents step 25e-9 10e-12]
    slice_step::deck title "* header" $currents $setting {{echo done}} $options
}

test deck-1 {buffers: the bias and the slice first, then the loads and the buffers} {
    instances [test_deck {code 5}]
} {xbias xslice xload_edge1 xload_edge2 xload_edge3 xload_edge4 xload_edge5 xload_edge6 xload_edge7 xload_edge8 xtrim0 xtrim1 xtrim2 xtrim3}

test deck-2 {buffers: TRIM sources of code 5, least significant bit first} {
    regexp -all -inline -line {^vtrim[0-3] .*$} [test_deck {code 5}]
} {{vtrim0 trim0_src 0 dc {vdd}} {vtrim1 trim1_src 0 dc 0} {vtrim2 trim2_src 0 dc {vdd}} {vtrim3 trim3_src 0 dc 0}}

test deck-3 {logic: the bias and the slice first, then the logic alone} {
    instances [test_deck {logic 1 reltol 3e-3}]
} {xbias xslice xctrl}

test deck-4 {logic: KLU, one thread, the looser reltol, no TRIM sources} {
    set text [test_deck {logic 1 reltol 3e-3 save {v(tout0) v(cal_done)}}]
    list [regexp -all -line {^option klu$} $text] [regexp -all -line {^set num_threads=1$} $text] \
        [regexp -all -line {^\.option reltol=3e-3$} $text] [regexp -all -line {^vtrim[0-3] } $text] \
        [regexp -all -line {^\.save v\(tout0\) v\(cal_done\)$} $text]
} {1 1 1 0 1}

proc pwl_points {line} {
    if {![regexp {pwl\(([^)]*)\)} $line -> points]} {
        error "no pwl in $line"
    }
    set result {}
    foreach point $points {
        lappend result [expr {[string is double -strict $point] ? [format %.6g $point] : $point}]
    }
    return $result
}

test deck-5 {logic: CLK held low, reset released at 0.1 ms, CAL from 0.3 to 0.5 ms} {
    set text [test_deck {logic 1}]
    list [regexp -all -inline -line {^v\S* clk .*$} $text] \
        [pwl_points [regexp -inline -line {^vrst .*$} $text]] \
        [pwl_points [regexp -inline -line {^vcal .*$} $text]]
} {{{vclock clk 0 0}} {0 0 0.0001 0 0.00010001 vdd} {0 0 0.0003 0 0.00030001 vdd 0.0005 vdd 0.00050001 0}}

test deck-6 {logic: every input through 1 kOhm, the delayed flags through 1 MOhm and 200 pF} {
    set text [test_deck {logic 1}]
    set inputs {}
    foreach {-> name} [regexp -all -inline -line {^r(\S+) \S+_src \S+ 1k$} $text] {
        lappend inputs $name
    }
    list [lsort $inputs] [regexp -all -inline -line {^[rc](done|fail) .*$} $text]
} {{cal code0 code1 code2 code3 code4 range rst stim trim_in0 trim_in1 trim_in2 trim_in3 trim_load} {{rdone cal_done done_late 1meg} done {cdone done_late 0 200p} done {rfail cal_fail fail_late 1meg} fail {cfail fail_late 0 200p} fail}}

test deck-7 {buffer decks take no KLU} {
    regexp -all -line {^option klu$} [test_deck {code 0}]
} 0

test deck-8 {a deck with neither a code nor the logic fails} -body {
    test_deck {}
} -returnCodes error -match glob -result {*either a code or the logic*}

test deck-9 {a deck with both fails} -body {
    test_deck {code 2 logic 1}
} -returnCodes error -match glob -result {*either a code or the logic*}

test deck-10 {seven photocurrents fail} -body {
    set ::env(SIGNOFF_NETLIST) [case slice_step_netlist.spice]
    slice_step::deck title "* header" [lrange [slice_step::currents uniform 1e-9 1e-9] 1 end] \
        [dict get $slice_step::ranges dim] {} {code 0}
} -returnCodes error -match glob -result {*7 photocurrents for 8 pixels*}

test deck-11 {a missing netlist fails} -body {
    set ::env(SIGNOFF_NETLIST) [case slice_step_none.spice]
    slice_step::deck title "* header" [slice_step::currents uniform 1e-9 1e-9] \
        [dict get $slice_step::ranges dim] {} {code 0}
} -returnCodes error -match glob -result {*no such file*}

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
