# Row bench runner

source [file join [file dirname [file normalize [info script]]] edges.tcl]
source [file join [file dirname [file normalize [info script]]] rownames.tcl]
source [file join [file dirname [file normalize [info script]]] chip.tcl]

namespace eval rowbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "usage: tclsh rowbench.tcl bright|dim|noise"

    # Light of each range in A, lit on the bar and unlit elsewhere
    variable ranges {
        bright {range 1 lit 25e-9 unlit 10e-12 tmax 20e-6}
        dim    {range 0 lit 10e-12 unlit 0 tmax 100e-6}
    }
    variable bar {20 30}
    variable dark_current 0.5e-12
    variable noise_rms 6e-12
    variable noise_step 50e-6

    # Sampling windows from the start of the scene, in s
    variable windows {bright 2e-3 dim 2e-3 noise 20e-3}

    # Search conditions and the temperatures that check the stored code
    variable search_temp 37
    variable search_vdd 1.8
    variable check_temps {10 45}
    variable last_code 15

    # Mp2 of the pixels read to show that every run of a bench has one draw
    variable draw_pixels {1 30 50}

    # CPU seconds of each ngspice run, by name
    variable cpu {}

    # Cells of the run, read once from the netlist that signoff gives
    variable cells {}
}

# Read a variable that signoff sets for a command bench
proc rowbench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

proc rowbench::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc rowbench::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc rowbench::number {value what} {
    if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf}} {
        error "$what is not a number: $value"
    }
    return $value
}

# Take a printed figure out of an ngspice log
proc rowbench::printed {log name} {
    set pattern "(?n)^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$"
    set values [regexp -all -inline $pattern $log]
    if {![llength $values]} {
        error "ngspice printed no $name"
    }
    return [number [lindex $values end] $name]
}

# Take a printed list of numbers out of an ngspice log
proc rowbench::printed_list {log name count} {
    set pattern "(?n)^\\s*[string map {. \\.} $name]\\s*=\\s*(.*?)\\s*$"
    set found [regexp -all -inline $pattern $log]
    if {![llength $found]} {
        error "ngspice printed no $name"
    }
    set values [regexp -all -inline {\S+} [lindex $found end]]
    if {[llength $values] != $count} {
        error "$name has [llength $values] values, expected $count"
    }
    foreach value $values {
        number $value $name
    }
    return $values
}

# Decode logic levels into a binary code, least significant bit first
proc rowbench::code {levels supply} {
    set value 0
    set weight 1
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "level $level is not a number"
        }
        if {$level > 0.9 * $supply} {
            incr value $weight
        } elseif {$level > 0.1 * $supply} {
            error "level $level is neither low nor high"
        }
        set weight [expr {$weight * 2}]
    }
    return $value
}

# Photocurrent of each pixel for a uniform scene or the bar
proc rowbench::currents {scene lit unlit pixels} {
    variable dark_current
    variable bar
    lassign $bar first last
    set result {}
    for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
        if {$scene eq "uniform" || ($scene eq "bar" && $pixel >= $first && $pixel <= $last)} {
            set light $lit
        } elseif {$scene eq "bar"} {
            set light $unlit
        } else {
            error "unknown scene $scene"
        }
        lappend result [expr {$dark_current + $light}]
    }
    return $result
}

# Cells of the run and their names, the slice extracted or schematic
#
# The row above the slice comes from spice/, and the slice itself only from
# the netlist, so that no deck defines it twice.
proc rowbench::cells {} {
    variable cells
    variable root
    if {![llength $cells]} {
        set text [rownames::unique [slurp [env SIGNOFF_NETLIST]]]
        set view [rownames::view $text [slurp [file join $root spice slice8.spice]]]
        set cells [dict create text $text view $view]
        puts "slices: [expr {[dict get $view flat] ? "extracted" : "schematic"}]"
    }
    return $cells
}

# Header with the temperature and supply replaced
proc rowbench::retarget {header temp vdd} {
    set count [regsub -all -line {^\.temp .*$} $header ".temp $temp" header]
    if {$count != 1} {
        error "header has $count .temp lines"
    }
    set count [regsub -all -line {^\.param vdd=.*$} $header ".param vdd=$vdd" header]
    if {$count < 1} {
        error "header sets no vdd"
    }
    return $header
}

# Piecewise-linear logic level with 10 ns edges
proc rowbench::pulse {start stop} {
    set rise 10e-9
    return "pwl(0 0 $start 0 [expr {$start + $rise}] {vdd} $stop {vdd}\
        [expr {$stop + $rise}] 0)"
}

# Stored code from the fire counts of codes 0, 1, 2 and on
#
# The first quiet code plus one is stored, at most the last code. A code
# whose operating point was not found (unsolved) is not quiet: at a quiet
# code every B rests on its lower clamp, which converges at once. A search
# that reaches the last code, quiet there or not, has failed and stores the
# last code, as the logic does.
proc rowbench::trim_rule {counts} {
    variable last_code
    if {![llength $counts]} {
        error "no fire counts"
    }
    if {[llength $counts] > $last_code + 1} {
        error "[llength $counts] fire counts for codes 0 to $last_code"
    }
    set code 0
    foreach count $counts {
        if {$count ne "unsolved" && (![string is integer -strict $count] || $count < 0)} {
            error "fire count $count at code $code is not a count"
        }
        if {$count eq "0"} {
            if {$code != [llength $counts] - 1} {
                error "the search went on after quiet code $code"
            }
            set stored [expr {min($code + 1, $last_code)}]
            return [dict create code $stored quiet $code failed [expr {$code == $last_code}]]
        }
        incr code
    }
    if {[llength $counts] != $last_code + 1} {
        set last [expr {$code - 1}]
        if {[lindex $counts end] eq "unsolved"} {
            error "the search stopped at code $last, whose operating point fell back to a\
                transient with both solvers, so it cannot count as quiet"
        }
        error "the search stopped at code $last with pixels firing"
    }
    return [dict create code $last_code quiet {} failed 1]
}

# Space constant from the net lateral currents of an edge pixel and the next
#
# The net current (injected less vertical) falls by r a pixel into the lit
# side of an edge, and the discrete network gives 1/lambda^2 = r + 1/r - 2.
proc rowbench::lambda {edge next} {
    number $edge "edge current"
    number $next "next current"
    if {$edge == 0} {
        error "no net lateral current at the edge pixel"
    }
    set ratio [expr {double($next) / $edge}]
    if {$ratio <= 0 || $ratio >= 1} {
        error "net current ratio $ratio is outside 0 to 1"
    }
    return [expr {1.0 / sqrt($ratio + 1.0 / $ratio - 2.0)}]
}

# Lambda at the left (20, 21) and right (30, 29) boundaries from a log
proc rowbench::lambda_figures {log} {
    set currents [printed_list $log lambda_currents 8]
    lassign $currents inject20 vertical20 inject21 vertical21 \
        inject29 vertical29 inject30 vertical30
    return [list \
        [lambda [expr {$inject20 - $vertical20}] [expr {$inject21 - $vertical21}]] \
        [lambda [expr {$inject30 - $vertical30}] [expr {$inject29 - $vertical29}]]]
}

# Drain currents of Mp3 and Mv in the boundary pixels, each a list of units
#
# An extracted slice splits a device into its fingers and array units,
# whose currents add up to the schematic device's.
proc rowbench::lambda_currents {view prefix} {
    set currents {}
    foreach pixel {20 21 29 30} {
        foreach device {xmp3 xmv} {
            set units {}
            foreach unit [rownames::units $view $prefix $pixel $device] {
                lappend units "$unit\[id\]"
            }
            lappend currents $units
        }
    }
    return $currents
}

# Vectors of those currents, saved in a transient
proc rowbench::lambda_vectors {view prefix} {
    concat {*}[lambda_currents $view $prefix]
}

# Control lines that print those currents at the operating point
proc rowbench::lambda_lines {view prefix} {
    set lines {}
    set names {}
    set index 0
    foreach units [lambda_currents $view $prefix] {
        lappend lines "let current$index = [join $units { + }]" \
            "let start$index = current$index\[0\]"
        lappend names "\$&start$index"
        incr index
    }
    lappend lines "echo \"lambda_currents = [join $names]\""
    return $lines
}

# Control lines that print the threshold shift of Mp2 in a few pixels
#
# In an extracted slice the first unit of Mp2 stands for the device.
proc rowbench::draw_lines {view prefix} {
    variable draw_pixels
    set lines {}
    set names {}
    foreach pixel $draw_pixels {
        set unit [lindex [rownames::units $view $prefix $pixel xmp2] 0]
        lappend lines "let draw$pixel = $unit\[delvto\]"
        lappend names "\$&draw$pixel"
    }
    lappend lines "echo \"draw_delvto = [join $names]\""
    return $lines
}

# Threshold shifts of the draw, checked to be the same in every run
proc rowbench::same_draw {logs} {
    variable draw_pixels
    set reference {}
    foreach {name log} $logs {
        set values [printed_list $log draw_delvto [llength $draw_pixels]]
        if {![llength $reference]} {
            set reference $values
            set first $name
        } elseif {$values ne $reference} {
            error "runs $first and $name drew different samples ($reference against $values)"
        }
    }
    if {![llength $reference]} {
        error "no run to compare"
    }
    return $reference
}

# Whether signoff runs this bench on a mismatch sample
proc rowbench::seeded {} {
    expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}
}

# Threshold shifts of a mismatch run, each checked to be drawn
#
# A unit that the kit's mismatch models missed keeps a shift of exactly 0.
proc rowbench::drawn {shifts} {
    variable draw_pixels
    foreach pixel $draw_pixels shift $shifts {
        if {$pixel eq "" || $shift eq ""} {
            error "[llength $shifts] shifts for the pixels $draw_pixels"
        }
        if {$shift == 0} {
            error "Mp2 of pixel $pixel has no threshold shift in a mismatch run"
        }
    }
    return $shifts
}

# Threshold shifts that every run drew alike, checked to be drawn in a mismatch run
proc rowbench::sample {logs} {
    set draw [same_draw $logs]
    if {[seeded]} {
        drawn $draw
    }
    return $draw
}

# Control lines of the operating-point search
#
# The hysteresis stage is a latch that an operating point can leave
# metastable, so each pixel is judged by O1 against half the supply. O1 is a
# plain function of B. The loop stops at the first quiet code.
proc rowbench::search_lines {view prefix sources trims supply} {
    variable last_code
    set half [expr {0.5 * $supply}]
    set levels {}
    set fired {}
    for {set pixel 1} {$pixel <= 50} {incr pixel} {
        lappend levels "\$&o1_$pixel"
        lappend fired "(o1_$pixel lt $half)"
    }
    set lines [list "set quiet = 0"]
    for {set code 0} {$code <= $last_code} {incr code} {
        lappend lines "if \$quiet = 0"
        set bit 0
        foreach source $sources {
            set level [expr {($code >> $bit) & 1 ? $supply : 0}]
            lappend lines "alter $source dc = $level"
            incr bit
        }
        lappend lines "op"
        for {set pixel 1} {$pixel <= 50} {incr pixel} {
            lappend lines "let o1_$pixel = v([rownames::node $view $prefix $pixel o1])"
        }
        set names {}
        set bit 0
        foreach trim $trims {
            lappend lines "let trim_level$bit = v($trim)"
            lappend names "\$&trim_level$bit"
            incr bit
        }
        lappend lines \
            "echo \"trim_lines_$code = [join $names]\"" \
            "echo \"o1_code_$code = [join $levels]\"" \
            "let fired = [join $fired +]" \
            "if fired = 0" "set quiet = 1" "end" "end"
    }
    return $lines
}

# Operating points that ngspice found only by its transient fallback
#
# When every stepping method fails, ngspice runs 10 us of transient and
# takes the end as the operating point. Slow nodes are then far from DC.
proc rowbench::fallbacks {text} {
    regexp -all -line {^Note: Transient op started} $text
}

# Fire counts of a search log, each code checked on the TRIM lines
#
# The log is written line by line, so the notes of each operating point come
# before the levels that it printed. A code solved only by the transient
# fallback is counted as unsolved.
proc rowbench::search_counts {log supply} {
    set counts {}
    set rest $log
    for {set code 0} {[regexp "(?n)^o1_code_$code = " $rest]} {incr code} {
        if {![regexp -indices "(?n)^trim_lines_$code = " $rest place]} {
            error "ngspice printed no trim_lines_$code"
        }
        set before [string range $rest 0 [lindex $place 0]]
        set rest [string range $rest [lindex $place 0] end]
        set levels [printed_list $rest trim_lines_$code 4]
        set shown [code $levels $supply]
        if {$shown != $code} {
            error "TRIM lines show code $shown during the search at code $code"
        }
        set count 0
        foreach level [printed_list $rest o1_code_$code 50] {
            if {$level < 0.5 * $supply} {
                incr count
            }
        }
        lappend counts [expr {[fallbacks $before] ? "unsolved" : $count}]
    }
    if {![llength $counts]} {
        error "the search printed no operating point"
    }
    return $counts
}

# CPU seconds of the children from the output of the shell's times
proc rowbench::cpu_seconds {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2} {
        error "times printed [llength $lines] lines, expected 2"
    }
    set fields [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $fields] != 2} {
        error "times printed no user and system time: [lindex $lines 1]"
    }
    set total 0.0
    foreach field $fields {
        if {![regexp {^([0-9]+)m([0-9]+(\.[0-9]*)?)s$} $field -> minutes seconds]} {
            error "times printed a garbled time: $field"
        }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

# Run one deck and return its log
proc rowbench::simulate {name text} {
    variable cpu
    set dir [env SIGNOFF_DIR]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set times [file join $dir $name.times]
    spit $deck $text
    puts "running $name"
    flush stdout

    # Line buffering keeps ngspice's notes in order with the values it prints
    set script "cd \"$dir\" && { stdbuf -oL ngspice -b $name.sp > $name.log 2>&1;\
        status=\$?; times > $name.times; exit \$status; }"
    if {[catch {exec sh -c $script} message]} {
        error "ngspice failed on $name: $message (see $log)"
    }
    set output [slurp $log]
    dict set cpu $name [cpu_seconds [slurp $times]]

    # The Icarus bridge reports a rejected analog step after the logic has
    # moved on as a time reversal; it goes on, so these lines are counted
    # and printed, not taken as a failure.
    set reversal {Error: time reversal \([^)]*\) in Icarus Shim VPI!}
    set reversals [regexp -all -line $reversal $output]
    if {$reversals} {
        puts "$name: $reversals time reversals reported by the Icarus bridge"
    }
    regsub -all -line $reversal $output {} checked
    if {[regexp -line {^.*(Error|error:|failed!|Timestep too small).*$} $checked line]} {
        error "ngspice reported a problem in $name: $line"
    }
    return $output
}

# Run a bar deck with KLU, and again with Sparse 1.3 where its operating point fell back
#
# KLU solves the row's operating points two to four times faster, but on
# some bars every stepping method fails with it where Sparse 1.3 converges,
# and ngspice then takes its transient fallback. Searches take no second
# run. Their fallbacks came only at code 0, where Sparse 1.3 fell back as
# well, and an unsolved code counts as firing (see trim_rule).
proc rowbench::solve {name text} {
    if {[regsub -all -line {^option klu$} $text {option sparse} sparse] != 1} {
        error "deck $name does not select KLU on exactly one line"
    }
    set log [simulate $name $text]
    if {[fallbacks $log]} {
        puts "$name: KLU fell back to a transient operating point, running again with Sparse 1.3"
        set log [simulate ${name}_sparse $sparse]
    }
    return $log
}

# Print the fire count of each code of a search
proc rowbench::print_counts {prefix counts} {
    set code 0
    foreach count $counts {
        if {$count eq "unsolved"} {
            puts "${prefix}unsolved_code_$code = 1"
        } else {
            puts "${prefix}fired_code_$code = $count"
        }
        incr code
    }
}

# Print the CPU seconds of every run and their sum
proc rowbench::report_cpu {} {
    variable cpu
    set total 0.0
    dict for {name seconds} $cpu {
        puts "cpu_${name}_s = [format %.1f $seconds]"
        set total [expr {$total + $seconds}]
    }
    puts "cpu_s = [format %.1f $total]"
}

# Photodiodes of the row, each a current source beside the junction
# capacitance, and a 10 fF load on each EDGE: lines, PD nodes and EDGE nodes
proc rowbench::photodiodes {currents} {
    set lines {}
    set pds {}
    set edges {}
    set pixel 0
    foreach current $currents {
        incr pixel
        lappend lines "ipd$pixel pd$pixel 0 dc $current" "cpd$pixel pd$pixel 0 0.1p" \
            "cedge$pixel edge$pixel 0 10f"
        lappend pds pd$pixel
        lappend edges edge$pixel
    }
    if {$pixel != 50} {
        error "$pixel photocurrents for a row of 50"
    }
    return [list $lines $pds $edges]
}

# TRIM lines at a code, each through 1 kOhm and a kit buffer
proc rowbench::trim_sources {code} {
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
        lappend lines "vtrim$bit trim${bit}_src 0 dc $level" \
            "rtrim$bit trim${bit}_src trim${bit}_in 1k" \
            "xtrim$bit trim${bit}_in 0 0 vpwr vpwr trim$bit sky130_fd_sc_hd__buf_2"
    }
    return $lines
}

# Bench around row50 and vfgen, TRIM driven through kit buffers
#
# Every run of a bench holds the same transistors in the same order, so the
# header's seed draws the same sample in each. Sources draw nothing.
proc rowbench::deck {title header currents setting code control options} {
    variable root
    variable noise_rms
    variable noise_step
    set lines [list "* $title" $header [dict get [cells] text] \
        [slurp [file join $root spice row50.spice]]]

    # Supplies and references
    lappend lines "vsupply vpwr 0 {vdd}" \
        "iref vpwr iref_pix 10n" \
        "rrange range_src range 1k" \
        "vrange range_src 0 [expr {[dict get $setting range] ? "{vdd}" : 0}]"

    # Photodiodes and EDGE loads
    lassign [photodiodes $currents] diodes pds edges
    lappend lines {*}$diodes

    # Bias and row
    #
    # The bias generator and the row come first, as in the top cell, so
    # that the seed gives their devices the same draw in this deck and in
    # the whole IP's.
    lappend lines "xbias iref_pix range vf vg va vb vfl vbl vbh vpwr 0 vfgen" \
        "xrow $pds $edges trim0 trim1 trim2 trim3 vf vg va vb vfl vbl vbh vpwr 0 row50"
    lappend lines {*}[trim_sources $code]

    # Noise sources after the row, which they leave at zero in the
    # transient's operating point. Given a dc value, trrandom stays silent.
    if {[dict exists $options noise]} {
        for {set pixel 1} {$pixel <= 50} {incr pixel} {
            lappend lines "ipn$pixel pd$pixel 0 trrandom(2 $noise_step 0 $noise_rms 0)"
        }
    }

    if {[dict exists $options save] && [llength [dict get $options save]]} {
        lappend lines ".save [join [dict get $options save]]"
    }
    lappend lines ".control" "set num_threads=1" "option klu" {*}$control ".endc" ".end"
    return [join $lines \n]
}

# Operating-point search under uniform light, one run
proc rowbench::search {setting temp name} {
    variable search_vdd
    set header [retarget [slurp [env SIGNOFF_HEADER]] $temp $search_vdd]
    set lit [dict get $setting lit]
    set view [dict get [cells] view]
    set control [search_lines $view xrow {vtrim0 vtrim1 vtrim2 vtrim3} \
        {trim0 trim1 trim2 trim3} $search_vdd]
    lappend control {*}[draw_lines $view xrow]
    set text [deck "row trim search at $temp C" $header [currents uniform $lit $lit 50] \
        $setting 0 $control {}]
    set log [simulate $name $text]
    set counts [search_counts $log $search_vdd]
    set result [trim_rule $counts]
    dict set result counts $counts
    dict set result log $log
    return $result
}

# The logic's own search under uniform light at a temperature and 1.8 V
#
# It runs on the whole IP, whose bias generator and row draw the same
# sample as this bench's row decks.
proc rowbench::logic_search {range temp name} {
    variable search_vdd
    set header [retarget [slurp [env SIGNOFF_HEADER]] $temp $search_vdd]
    return [chip::logic_search $range $header $search_vdd $name]
}

# Scene from its operating point at the stored code, corner conditions
proc rowbench::scene {setting code window options} {
    variable noise_step
    set header [slurp [env SIGNOFF_HEADER]]
    set supply [env SIGNOFF_VDD]
    set vectors {}
    for {set pixel 1} {$pixel <= 50} {incr pixel} {
        lappend vectors v(edge$pixel)
    }
    set tmax [dict get $setting tmax]
    if {[dict exists $options noise]} {
        set tmax [expr {min($tmax, $noise_step)}]
    }
    set view [dict get [cells] view]
    set control [list "tran $tmax $window 0 $tmax" \
        {*}[lambda_lines $view xrow] {*}[draw_lines $view xrow] \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata scene.edges.txt $vectors"]
    dict set options save [list {*}$vectors {*}[lambda_vectors $view xrow]]
    set currents [currents bar [dict get $setting lit] [dict get $setting unlit] 50]
    set log [solve scene [deck "row scene" $header $currents $setting $code $control $options]]
    if {[fallbacks $log]} {
        error "the scene's operating point came from the transient fallback, not from DC"
    }
    set path [file join [env SIGNOFF_DIR] scene.edges.txt]
    set figures [edges::measure $path -vdd $supply -from 0 -to $window]
    dict set figures lambda [lambda_figures $log]
    dict set figures log $log
    return $figures
}

proc rowbench::main {argv} {
    variable ranges
    variable windows
    variable usage
    variable search_temp
    variable check_temps
    if {[llength $argv] != 1} {
        error $usage
    }
    set kind [lindex $argv 0]
    set options {}
    switch -- $kind {
        bright - dim {
            set range $kind
        }
        noise {
            set range dim
            dict set options noise 1
        }
        default {
            error $usage
        }
    }
    set setting [dict get $ranges $range]
    set window [dict get $windows $kind]

    # Search at 37 C and 1.8 V by operating points, then by the logic
    set trim [search $setting $search_temp search]
    set op_code [dict get $trim code]
    print_counts "" [dict get $trim counts]
    puts "op_code = $op_code"
    puts "op_failed = [dict get $trim failed]"
    set logs [list search [dict get $trim log]]
    set logic [logic_search $range $search_temp logic_search]
    lappend logs logic_search [dict get $logic log]
    set code [dict get $logic code]
    puts "logic_code = $code"
    puts "logic_failed = [dict get $logic failed]"
    puts "trim_code = $code"

    # Search again at the ends of the temperature range
    #
    # Only on the typical corner's draws, because each search costs several
    # minutes of a row's CPU time and the three corners already cover 10 C
    # and 45 C in their own scenes.
    if {$kind ne "noise" && [env SIGNOFF_CORNER] eq "tt"} {
        foreach temp $check_temps {
            set check [logic_search $range $temp logic_search_${temp}c]
            lappend logs logic_search_${temp}c [dict get $check log]
            puts "code_${temp}c = [dict get $check code]"
            if {[dict get $check failed]} {
                puts "search at $temp C failed"
            }
        }
        puts "code_${search_temp}c = $code"
    }

    # Scene at the stored code
    set figures [scene $setting $code $window $options]
    lappend logs scene [dict get $figures log]
    foreach name {boundary_error_px false_px missed_boundaries} {
        puts "$name = [dict get $figures $name]"
    }
    lassign [dict get $figures lambda] left right
    puts "lambda_$range = [format %.3f $left]"
    puts "lambda_${range}_right = [format %.3f $right]"

    # Show that every run drew the same sample, mismatch in the slices too
    set draw [sample $logs]
    puts "draw_mp2_30_mv = [format %.3f [expr {1000.0 * [lindex $draw 1]}]]"
    report_cpu

    if {[dict get $logic failed]} {
        error "the logic's trim search failed"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {rowbench::main $::argv} message]} {
        puts stderr "rowbench: $message"
        exit 1
    }
}
