# Row bench helpers

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts rowbench.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc slurp_case {name} {
    rowbench::slurp [file join $::cases $name]
}

test code-1 {binary code, least significant bit first} {
    rowbench::code {1.8 0 1.8 0} 1.8
} 5

test code-2 {each bit weighs its place} {
    list [rowbench::code {0 0 0 1.8} 1.8] [rowbench::code {1.8 0 0 0} 1.8]
} {8 1}

test code-3 {a level between the rails is an error} -body {
    rowbench::code {1.8 0.9 0 0} 1.8
} -returnCodes error -match glob -result {*neither low nor high*}

test code-4 {a garbled level is an error} -body {
    rowbench::code {1.8 x 0 0} 1.8
} -returnCodes error -match glob -result {*not a number*}

test code-5 {a low supply still reads its own rails} {
    rowbench::code {1.62 1.62 0 0} 1.62
} 3

test printed-1 {the last printed value is taken} {
    rowbench::printed "a = 1\nb = 2.5\nb = 3e-3\n" b
} 3e-3

test printed-2 {a missing figure is an error} -body {
    rowbench::printed "a = 1\n" b
} -returnCodes error -match glob -result {*printed no b*}

test printed-3 {a garbled figure is an error} -body {
    rowbench::printed "b = nan?\n" b
} -returnCodes error -match glob -result {*not a number*}

test printed-4 {a dot in a name is literal} -body {
    rowbench::printed "bxc = 1\n" b.c
} -returnCodes error -match glob -result {*printed no*}

test printed-5 {nan is not a number} -body {
    rowbench::printed "b = nan\n" b
} -returnCodes error -match glob -result {*not a number*}

test printed-list-1 {a printed list is split into numbers} {
    rowbench::printed_list "x = 1\nvalues = 1 -2.5 3E-12\n" values 3
} {1 -2.5 3E-12}

test printed-list-2 {a short list is an error} -body {
    rowbench::printed_list "values = 1 2\n" values 3
} -returnCodes error -match glob -result {*2 values, expected 3*}

test printed-list-3 {a garbled entry is an error} -body {
    rowbench::printed_list "values = 1 two 3\n" values 3
} -returnCodes error -match glob -result {*not a number*}

test printed-list-4 {a missing list is an error} -body {
    rowbench::printed_list "" values 3
} -returnCodes error -match glob -result {*printed no values*}

# Scene of the specification: "Bright range (25 nA lit, 10 pA elsewhere)",
# "Dim range (10 pA lit, 0.5 pA elsewhere)", "Photodiodes are bench current
# sources with junction capacitance and 0.5 pA dark current", "Light on
# pixels 20 to 30". The dim range's 0.5 pA elsewhere is the dark current alone.
proc scene {range} {
    set setting [dict get $rowbench::ranges $range]
    set values [rowbench::currents bar [dict get $setting lit] [dict get $setting unlit] 50]
    set result {}
    foreach pixel {19 20 30 31} {
        lappend result [format %.6g [lindex $values [expr {$pixel - 1}]]]
    }
    return $result
}

test scene-1 {bright bar: 25 nA on pixels 20 to 30, 10 pA elsewhere, 0.5 pA dark on all} {
    scene bright
} {1.05e-11 2.50005e-08 2.50005e-08 1.05e-11}

test scene-2 {dim bar: 10 pA on pixels 20 to 30, the 0.5 pA dark current elsewhere} {
    scene dim
} {5e-13 1.05e-11 1.05e-11 5e-13}

test scene-3 {the bench settings are the specification's figures} {
    set bright [dict get $rowbench::ranges bright]
    set dim [dict get $rowbench::ranges dim]
    list [dict get $bright lit] [dict get $bright unlit] [dict get $dim lit] \
        [dict get $dim unlit] $rowbench::dark_current $rowbench::bar
} {25e-9 10e-12 10e-12 0 0.5e-12 {20 30}}

test scene-4 {a uniform scene lights every pixel} {
    set values [rowbench::currents uniform 25e-9 10e-12 50]
    list [llength $values] [lsort -unique $values]
} {50 2.50005e-8}

test scene-5 {an unknown scene is an error} -body {
    rowbench::currents spots 1 0 50
} -returnCodes error -match glob -result {*unknown scene*}

# Search rule: first quiet code plus one, at most 15
test trim-rule-1 {the first quiet code plus one is stored} {
    rowbench::trim_rule {5 3 0}
} {code 3 quiet 2 failed 0}

test trim-rule-2 {a row quiet at code 0 stores 1} {
    rowbench::trim_rule {0}
} {code 1 quiet 0 failed 0}

test trim-rule-3 {quiet first at 14 stores 15} {
    dict get [rowbench::trim_rule [list {*}[lrepeat 14 2] 0]] code
} 15

test trim-rule-4 {quiet first at 15 stores 15 and fails, as the logic does} {
    rowbench::trim_rule [list {*}[lrepeat 15 1] 0]
} {code 15 quiet 15 failed 1}

test trim-rule-5 {no quiet code up to 15 fails and stores 15} {
    rowbench::trim_rule [lrepeat 16 1]
} {code 15 quiet {} failed 1}

test trim-rule-6 {a search that stops while pixels fire is an error} -body {
    rowbench::trim_rule {5 3}
} -returnCodes error -match glob -result {*stopped at code 1*}

test trim-rule-7 {a search that goes on after a quiet code is an error} -body {
    rowbench::trim_rule {5 0 0}
} -returnCodes error -match glob -result {*went on after quiet code 1*}

test trim-rule-8 {a garbled count is an error} -body {
    rowbench::trim_rule {5 x 0}
} -returnCodes error -match glob -result {*not a count*}

test trim-rule-9 {no count is an error} -body {
    rowbench::trim_rule {}
} -returnCodes error -match glob -result {*no fire counts*}

test trim-rule-10 {more than sixteen codes is an error} -body {
    rowbench::trim_rule [lrepeat 17 1]
} -returnCodes error -match glob -result {*17 fire counts*}

test trim-rule-11 {a code without a DC operating point is not quiet} {
    rowbench::trim_rule {unsolved 0}
} {code 2 quiet 1 failed 0}

test trim-rule-13 {a search that stopped at an unsolved code names it} -body {
    rowbench::trim_rule {3 unsolved}
} -returnCodes error -match glob -result {the search stopped at code 1, whose operating point fell back*}

test trim-rule-12 {unsolved up to 15 fails} {
    dict get [rowbench::trim_rule [lrepeat 16 unsolved]] failed
} 1

# Search logs: O1 below half the supply fires
proc search_log {codes args} {
    set text ""
    foreach {code firing} $codes {
        set levels {}
        for {set pixel 1} {$pixel <= 50} {incr pixel} {
            lappend levels [expr {$pixel in $firing ? 0.3 : 1.79}]
        }
        set lines {}
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines [expr {($code >> $bit) & 1 ? 1.8 : 0}]
        }
        append text "trim_lines_$code = [join $lines]\no1_code_$code = [join $levels]\n"
    }
    return [string map $args $text]
}

test search-counts-1 {firing pixels are counted per code} {
    rowbench::search_counts [search_log {0 {20 30 31} 1 {30} 2 {}}] 1.8
} {3 1 0}

test search-counts-2 {a level just under half the supply fires, just over does not} {
    rowbench::search_counts [search_log {0 {}} "o1_code_0 = 1.79 1.79" "o1_code_0 = 0.89 0.91"] 1.8
} {1}

test search-counts-3 {TRIM lines that show another code are an error} -body {
    rowbench::search_counts [search_log {0 {20} 1 {}} "trim_lines_1 = 1.8 0" "trim_lines_1 = 0 1.8"] 1.8
} -returnCodes error -match glob -result {*show code 2 during the search at code 1*}

test search-counts-4 {a log without an operating point is an error} -body {
    rowbench::search_counts "Note: Simulation executed\n" 1.8
} -returnCodes error -match glob -result {*no operating point*}

test search-counts-5 {a garbled level is an error} -body {
    rowbench::search_counts [search_log {0 {20}} "o1_code_0 = 1.79" "o1_code_0 = x.79"] 1.8
} -returnCodes error -match glob -result {*not a number*}

test search-counts-6 {a truncated line is an error} -body {
    set log [search_log {0 {20}}]
    rowbench::search_counts [string range $log 0 end-40] 1.8
} -returnCodes error -match glob -result {*values, expected 50*}

test search-counts-7 {the search case reads as a whole} {
    rowbench::trim_rule [rowbench::search_counts [slurp_case search_dim.txt] 1.8]
} {code 2 quiet 1 failed 0}

test search-counts-8 {a code solved by the transient fallback is unsolved, in either place} {
    set fallback "Note: Transient op started\nNote: Transient op finished successfully\n"
    set log [search_log {0 {20 21} 1 {} 2 {}}]
    set first [string map [list trim_lines_0 "${fallback}trim_lines_0"] [search_log {0 {20 21} 1 {}}]]
    set second [string map [list trim_lines_1 "${fallback}trim_lines_1"] [search_log {0 {20 21} 1 {}}]]
    list [rowbench::search_counts $first 1.8] [rowbench::search_counts $second 1.8]
} {{unsolved 0} {2 unsolved}}

test fallbacks-1 {transient fallbacks are counted} {
    list [rowbench::fallbacks "Note: Transient op started\nx\nNote: Transient op started\n"] \
        [rowbench::fallbacks "Note: Dynamic gmin stepping completed\n"]
} {2 0}

# Views of a row: the slices as schematic, or extracted with Mp2 in places
# 4 to 6 and Mp3 and Mv there in two units each, Magic's drain and source
# exchanged on the second (pixels 20, 21, 29 and 30 are places 4, 5, 5, 6)
set pixel {
.subckt pixel PD H HR VDD VSS
XMp2 ISO PD VDD VDD sky130_fd_pr__pfet_01v8 L=16 W=8 nf=2 mult=1 m=1
XMp3 H PD VDD VDD sky130_fd_pr__pfet_01v8 L=16 W=8 nf=2 mult=1 m=1
XMv S VDD H VDD sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 mult=1 m=1
.ends
}

proc slice {body} {
    set ports {}
    for {set place 1} {$place <= 8} {incr place} {
        lappend ports PD$place
    }
    return ".subckt slice8 [join $ports] HL HR VDD VSS\n$body\n.ends\n"
}

proc schematic_slice {} {
    set lines {}
    for {set place 1} {$place <= 8} {incr place} {
        set left [expr {$place == 1 ? "HL" : "h$place"}]
        set right [expr {$place == 8 ? "HR" : "h[expr {$place + 1}]"}]
        lappend lines "xp$place PD$place $left $right VDD VSS pixel"
    }
    slice [join $lines \n]
}

set schematic_view [rownames::view "[schematic_slice]\n$pixel" [schematic_slice]]

proc flat_slice {} {
    set lines {}
    set unit 0
    foreach place {4 5 6} {
        foreach {drain gate source} [list xp${place}_iso PD$place VDD h$place PD$place VDD \
                xp${place}_s VDD h$place] {
            lappend lines "X[incr unit] $drain $gate $source VDD sky130_fd_pr__pfet_01v8 w=4 l=16" \
                "X[incr unit] $source $gate $drain VDD sky130_fd_pr__pfet_01v8 w=4 l=16"
        }
    }
    slice [join $lines \n]
}

set flat_view [rownames::view "[flat_slice]\n$pixel" [schematic_slice]]

test lambda-lines-1 {a schematic pixel's current is its device's} {
    lindex [rowbench::lambda_lines $schematic_view xrow] 0
} {let current0 = @m.xrow.xs3.xp4.xmp3.msky130_fd_pr__pfet_01v8[id]}

test lambda-lines-2 {an extracted pixel's current adds up its units} {
    lmap units [lrange [rowbench::lambda_currents $flat_view xrow] 0 1] {join $units}
} {{@m.xrow.xs3.x3.msky130_fd_pr__pfet_01v8[id] @m.xrow.xs3.x4.msky130_fd_pr__pfet_01v8[id]} {@m.xrow.xs3.x5.msky130_fd_pr__pfet_01v8[id] @m.xrow.xs3.x6.msky130_fd_pr__pfet_01v8[id]}}

test lambda-lines-3 {each current is one sum, and every unit is saved} {
    set lines [rowbench::lambda_lines $flat_view xrow]
    list [lindex $lines 0] [llength [rowbench::lambda_vectors $flat_view xrow]] \
        [join [lindex [rowbench::lambda_currents $flat_view xrow] end]]
} {{let current0 = @m.xrow.xs3.x3.msky130_fd_pr__pfet_01v8[id] + @m.xrow.xs3.x4.msky130_fd_pr__pfet_01v8[id]} 16 {@m.xrow.xs4.x17.msky130_fd_pr__pfet_01v8[id] @m.xrow.xs4.x18.msky130_fd_pr__pfet_01v8[id]}}

test draw-lines-1 {the first unit of Mp2 stands for an extracted pixel} -setup {
    set saved $rowbench::draw_pixels
    set rowbench::draw_pixels {20 50}
} -body {
    rowbench::draw_lines $flat_view xrow
} -cleanup {
    set rowbench::draw_pixels $saved
} -result {{let draw20 = @m.xrow.xs3.x1.msky130_fd_pr__pfet_01v8[delvto]} {let draw50 = @m.xrow.xp50.xmp2.msky130_fd_pr__pfet_01v8[delvto]} {echo "draw_delvto = $&draw20 $&draw50"}}

test drawn-1 {shifts of a mismatch run pass when each was drawn} {
    rowbench::drawn {1e-3 -2e-4 5e-4}
} {1e-3 -2e-4 5e-4}

test drawn-2 {a shift of exactly zero fails, wherever it is} -body {
    list [catch {rowbench::drawn {0 -2e-4 5e-4}} first] [catch {rowbench::drawn {1e-3 -2e-4 0.0}} last] \
        $first $last
} -result {1 1 {Mp2 of pixel 1 has no threshold shift in a mismatch run} {Mp2 of pixel 50 has no threshold shift in a mismatch run}}

test sample-1 {a zero shift passes without a seed and fails with one} -setup {
    set saved [array get ::env SIGNOFF_SEED]
    unset -nocomplain ::env(SIGNOFF_SEED)
} -body {
    set logs [list a "draw_delvto = 1e-3 0 5e-4\n" b "draw_delvto = 1e-3 0 5e-4\n"]
    set plain [rowbench::sample $logs]
    set ::env(SIGNOFF_SEED) 1
    list $plain [catch {rowbench::sample $logs}]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_SEED)
    array set ::env $saved
} -result {{1e-3 0 5e-4} 1}

test drawn-3 {a missing shift is an error} -body {
    rowbench::drawn {1e-3 -2e-4}
} -returnCodes error -match glob -result {*2 shifts for the pixels 1 30 50*}

test search-lines-1 {each code sets its bits on the sources, then stops once quiet} -body {
    set lines [rowbench::search_lines $schematic_view xrow {va vb vc vd} {ta tb tc td} 1.8]
    set start [lsearch -exact $lines "alter va dc = 1.8"]
    list [lrange $lines $start [expr {$start + 3}]] [lindex $lines 0] \
        [llength [lsearch -all -exact $lines op]] [lsearch -inline -glob $lines {let fired = *}]
} -match glob -result {{{alter va dc = 1.8} {alter vb dc = 0} {alter vc dc = 0} {alter vd dc = 0}} {set quiet = 0} 16 {let fired = (o1_1 lt 0.9)+(o1_2 lt 0.9)+*+(o1_50 lt 0.9)}}

test search-lines-2 {O1 is read by the slice's own names} {
    set schematic [rowbench::search_lines $schematic_view xrow {va vb vc vd} {ta tb tc td} 1.8]
    set flat [rowbench::search_lines $flat_view xtop.xrow {va vb vc vd} {ta tb tc td} 1.8]
    list [lsearch -inline -glob $schematic {let o1_20 = *}] [lsearch -inline -glob $flat {let o1_20 = *}] \
        [lsearch -inline -glob $flat {let o1_49 = *}]
} {{let o1_20 = v(xrow.xs3.xp4.o1)} {let o1_20 = v(xtop.xrow.xs3.xp4_o1)} {let o1_49 = v(xtop.xrow.xp49.o1)}}

# Lambda: an ideal chain with g_lat = lambda^2 g_vert, lit on 20 to 30
proc chain {lambda lit unlit} {
    set count 50
    set lateral [expr {$lambda * $lambda}]
    set diagonal {}
    set right {}
    for {set k 1} {$k <= $count} {incr k} {
        set neighbours [expr {$k == 1 || $k == $count ? 1 : 2}]
        lappend diagonal [expr {1.0 + $neighbours * $lateral}]
        lappend right [expr {$k >= 20 && $k <= 30 ? $lit : $unlit}]
    }

    # Solve the tridiagonal system by elimination
    set off [expr {-$lateral}]
    for {set k 1} {$k < $count} {incr k} {
        set factor [expr {$off / [lindex $diagonal [expr {$k - 1}]]}]
        lset diagonal $k [expr {[lindex $diagonal $k] - $factor * $off}]
        lset right $k [expr {[lindex $right $k] - $factor * [lindex $right [expr {$k - 1}]]}]
    }
    set voltage [lrepeat $count 0.0]
    lset voltage end [expr {[lindex $right end] / [lindex $diagonal end]}]
    for {set k [expr {$count - 2}]} {$k >= 0} {incr k -1} {
        lset voltage $k [expr {([lindex $right $k] - $off * [lindex $voltage [expr {$k + 1}]]) \
            / [lindex $diagonal $k]}]
    }

    # Injected and vertical currents of each pixel
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        set inject [expr {$k >= 20 && $k <= 30 ? $lit : $unlit}]
        lappend result $inject [lindex $voltage [expr {$k - 1}]]
    }
    return $result
}

proc lambda_log {lambda} {
    set profile [chain $lambda 12.5e-9 5.25e-12]
    set values {}
    foreach pixel {20 21 29 30} {
        set index [expr {2 * ($pixel - 1)}]
        lappend values {*}[lrange $profile $index [expr {$index + 1}]]
    }
    return "lambda_currents = [join $values]\n"
}

test lambda-1 {the ratio of a lambda-1 chain gives 1} {
    format %.6f [rowbench::lambda 1.0 [expr {(3 - sqrt(5)) / 2}]]
} 1.000000

test lambda-2 {a chain of lambda 1 reads 1 at both boundaries} {
    lassign [rowbench::lambda_figures [lambda_log 1.0]] left right
    list [near $left 1.0 0.005] [near $right 1.0 0.005]
} {1 1}

test lambda-3 {chains of lambda 0.5 and 2 read their own value} {
    lassign [rowbench::lambda_figures [lambda_log 0.5]] half
    lassign [rowbench::lambda_figures [lambda_log 2.0]] double
    list [near $half 0.5 0.005] [near $double 2.0 0.03]
} {1 1}

test lambda-4 {a ratio of one or more is an error} -body {
    rowbench::lambda 1.0 1.2
} -returnCodes error -match glob -result {*outside 0 to 1*}

test lambda-5 {currents of opposite sign are an error} -body {
    rowbench::lambda 1.0 -0.3
} -returnCodes error -match glob -result {*outside 0 to 1*}

test lambda-6 {a log without the currents is an error} -body {
    rowbench::lambda_figures "No. of Data Rows : 1\n"
} -returnCodes error -match glob -result {*printed no lambda_currents*}

test lambda-7 {a garbled current is an error} -body {
    rowbench::lambda_figures [string map {e- x-} [lambda_log 1.0]]
} -returnCodes error -match glob -result {*not a number*}

# Draw check across the runs of one bench
test same-draw-1 {equal shifts pass and are returned} {
    rowbench::same_draw [list a "draw_delvto = 1e-3 -2e-4 5e-4\n" b "x\ndraw_delvto = 1e-3 -2e-4 5e-4\n"]
} {1e-3 -2e-4 5e-4}

test same-draw-2 {a run with another draw is an error} -body {
    rowbench::same_draw [list a "draw_delvto = 1e-3 -2e-4 5e-4\n" b "draw_delvto = 1e-3 -2e-4 6e-4\n"]
} -returnCodes error -match glob -result {*runs a and b drew different samples*}

test same-draw-3 {a run that printed no shift is an error} -body {
    rowbench::same_draw [list a "draw_delvto = 1e-3 -2e-4 5e-4\n" b ""]
} -returnCodes error -match glob -result {*printed no draw_delvto*}

# Solver retry, with ngspice replaced by canned logs
proc with_runs {logs body} {
    set ::canned $logs
    set ::runs {}
    rename rowbench::simulate real_simulate
    proc rowbench::simulate {name text} {
        lappend ::runs $name [regexp -inline -line {^option \S+$} $text]
        set log [lindex $::canned 0]
        set ::canned [lrange $::canned 1 end]
        return $log
    }
    try {
        set log [uplevel 1 $body]
    } finally {
        rename rowbench::simulate {}
        rename real_simulate rowbench::simulate
    }
    list $log $::runs
}

set fallback "Note: Transient op started\nNote: Transient op finished successfully\n"

test solve-1 {a deck that converges with KLU runs once} {
    with_runs [list "x = 1\n"] {rowbench::solve search "* deck\n.control\noption klu\nop\n.endc"}
} {{x = 1
} {search {{option klu}}}}

test solve-2 {a transient fallback with KLU runs the deck again with Sparse 1.3} {
    with_runs [list "${fallback}x = 1\n" "x = 2\n"] {
        rowbench::solve scene "* deck\n.control\noption klu\ntran 1u 1m\n.endc"
    }
} {{x = 2
} {scene {{option klu}} scene_sparse {{option sparse}}}}

test solve-3 {a deck that selects no solver is an error} -body {
    rowbench::solve search "* deck\n.control\nop\n.endc"
} -returnCodes error -match glob -result {*does not select KLU on exactly one line*}

# Searches with canned logs: a fallback leaves its code unsolved
proc search_runs {temp first} {
    set header [makeFile ".temp 10\n.param vdd=1.62\n" header.spice]
    set saved [list [array get ::env SIGNOFF_HEADER] $rowbench::cells]
    set ::env(SIGNOFF_HEADER) $header
    set rowbench::cells [dict create text "" view $::schematic_view]
    try {
        with_runs [list "$first[search_log {0 {20} 1 {}}]" [search_log {0 {} }]] {
            dict get [rowbench::search [dict get $rowbench::ranges dim] $temp search_x] counts
        }
    } finally {
        lassign $saved variables rowbench::cells
        unset -nocomplain ::env(SIGNOFF_HEADER)
        array set ::env $variables
        removeFile header.spice
    }
}

test search-1 {a search that converges runs once} {
    search_runs 37 ""
} {{1 0} {search_x {{option klu}}}}

test search-2 {a search whose code 0 fell back counts it unsolved, in one run} {
    list [search_runs 37 $fallback] [search_runs 10 $fallback]
} {{{unsolved 0} {search_x {{option klu}}}} {{unsolved 0} {search_x {{option klu}}}}}

# The logic's search with canned logs, at a temperature of its own
proc logic_runs {temp log} {
    set header [makeFile ".temp 10\n.param vdd=1.62\n.param vddh=3.135\n" header.spice]
    set saved [list [array get ::env SIGNOFF_HEADER] [array get ::env ROOT] $rowbench::cells]
    set ::env(SIGNOFF_HEADER) $header
    set rowbench::cells [dict create text "" view $::schematic_view]
    rename rowbench::simulate real_simulate
    proc rowbench::simulate {name text} {
        set ::deck $text
        return $::canned
    }
    set ::canned $log
    try {
        set result [rowbench::logic_search dim $temp logic_x]
    } finally {
        rename rowbench::simulate {}
        rename real_simulate rowbench::simulate
        lassign $saved variables root rowbench::cells
        unset -nocomplain ::env(SIGNOFF_HEADER)
        array set ::env $variables
        removeFile header.spice
    }
    list [dict get $result code] [dict get $result done] [dict get $result failed] \
        [regexp -line {^\.temp 45$} $::deck] [regexp -line {^\.param vdd=1.8$} $::deck] \
        [regexp {"\+own_clock"} $::deck]
}

proc logic_log {levels done fail} {
    return "search_s = 0.0917\ntrim_levels = $levels\ncal_done_v = $done\ncal_fail_v = $fail\n"
}

test logic-search-1 {the register's code is read least significant bit first, at the asked temperature} {
    list [logic_runs 45 [logic_log "0 1.8 0 0" 1.8 0]] [logic_runs 45 [logic_log "1.8 0 0 1.8" 1.8 0]]
} {{2 1 0 1 1 1} {9 1 0 1 1 1}}

test logic-search-2 {CAL_FAIL fails, and so does a search with neither flag} {
    list [lrange [logic_runs 45 [logic_log "1.8 1.8 1.8 1.8" 0 1.8]] 0 2] \
        [lrange [logic_runs 45 [logic_log "0 1.8 0 0" 0 0]] 0 2]
} {{15 0 1} {2 0 1}}

test logic-search-3 {a register level between the rails is an error} -body {
    logic_runs 45 [logic_log "0 0.9 0 0" 1.8 0]
} -returnCodes error -match glob -result {*neither low nor high*}

test logic-search-4 {a log without the register is an error} -body {
    logic_runs 45 "search_s = 0.0917\ncal_done_v = 1.8\ncal_fail_v = 0\n"
} -returnCodes error -match glob -result {*printed no trim_levels*}

# CPU time from the shell's times
test cpu-1 {children's user and system time are added} {
    format %.3f [rowbench::cpu_seconds "0m0.000000s 0m0.000000s\n1m0.530000s 0m1.520000s\n"]
} 62.050

test cpu-2 {a garbled time is an error} -body {
    rowbench::cpu_seconds "0m0.00s 0m0.00s\n1m0.5s 1.5\n"
} -returnCodes error -match glob -result {*garbled time*}

test cpu-3 {an empty file is an error} -body {
    rowbench::cpu_seconds ""
} -returnCodes error -match glob -result {*0 lines*}

test retarget-1 {temperature and supply are replaced} {
    rowbench::retarget ".temp 10\n.param vdd=1.62\n.param vddh=3.135\n" 37 1.8
} ".temp 37\n.param vdd=1.8\n.param vddh=3.135\n"

test retarget-2 {a header without a temperature is an error} -body {
    rowbench::retarget ".param vdd=1.62\n" 37 1.8
} -returnCodes error -match glob -result {*0 .temp lines*}

test env-1 {a missing variable is an error} -body {
    unset -nocomplain ::env(SIGNOFF_NOT_SET)
    rowbench::env SIGNOFF_NOT_SET
} -returnCodes error -match glob -result {*not set*}

cleanupTests
