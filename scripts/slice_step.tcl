# Step bench of the drawn slice

source [file join [file dirname [file normalize [info script]]] rowbench.tcl]
source [file join [file dirname [file normalize [info script]]] edges.tcl]

namespace eval slice_step {
    # Light of each range in A, lit on pixels 1-4 and unlit on 5-8
    variable ranges {
        bright {range 1 lit 25e-9 unlit 10e-12}
        dim    {range 0 lit 10e-12 unlit 0}
    }
    variable dark_current 0.5e-12
    variable pixels 8
    variable lit_pixels 4
    variable boundary 4.5

    # Search conditions and the last code of the trim
    variable search_temp 37
    variable search_vdd 1.8
    variable last_code 15

    # Logic search: reset release, CAL pulse and a looser reltol
    variable reset_release 0.1e-3
    variable cal_pulse {0.3e-3 0.5e-3}
    variable logic_reltol 3e-3

    # Step run and its samples, in s
    variable stop 2e-3
    variable first_sample 100e-6
    variable sample_step 100e-6
    variable max_step 10e-6

    # CPU seconds of each ngspice run, by name
    variable cpu {}
}

# Stored code from the fire counts of codes 0, 1, 2 and on
#
# The first quiet code plus one is stored. A search that reaches the last
# code, quiet there or not, stores it and has failed, as in the logic.
proc slice_step::trim_rule {counts} {
    variable last_code
    if {![llength $counts]} {
        error "no fire counts"
    }
    if {[llength $counts] > $last_code + 1} {
        error "[llength $counts] fire counts for codes 0 to $last_code"
    }
    set code 0
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 0} {
            error "fire count $count at code $code is not a count"
        }
        if {$count == 0 && $code != [llength $counts] - 1} {
            error "the search went on after quiet code $code"
        }
        incr code
    }
    set reached [expr {[llength $counts] - 1}]
    if {[lindex $counts end] != 0 && $reached != $last_code} {
        error "the search stopped at code $reached with pixels firing"
    }
    if {$reached == $last_code} {
        return [dict create code $last_code failed 1]
    }
    return [dict create code [expr {$reached + 1}] failed 0]
}

# Wrong pixels of one range from its firing sets
#
# Pixels that fire in any sample more than one pixel from the boundary,
# plus one if some sample has no firing pixel within one pixel of it.
proc slice_step::wrong {samples} {
    variable boundary
    variable pixels
    set figures [edges::figures $samples [list $boundary] $pixels]
    dict set figures wrong_px \
        [expr {[dict get $figures false_px] + [dict get $figures missed_boundaries]}]
    return $figures
}

# Part of one range: its wrong pixels, plus one for a failed trim
proc slice_step::part {figures failed} {
    if {$failed ni {0 1}} {
        error "trim failure flag $failed is neither 0 nor 1"
    }
    return [expr {[dict get $figures wrong_px] + $failed}]
}

# Firing sets of a wrdata table of EDGE1-8
proc slice_step::samples {path supply} {
    variable pixels
    variable stop
    variable first_sample
    variable sample_step
    # List the sample times, the operating point itself left out
    set count [expr {int(round(($stop - $first_sample) / $sample_step)) + 1}]
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$first_sample + $k * $sample_step}]
    }

    # Read each EDGE against half the supply
    set table [table::load $path]
    set samples [lrepeat $count {}]
    set pixel 0
    foreach name [table::pixels $table $pixels] {
        incr pixel
        set k 0
        foreach value [table::sample $table $name $times] {
            if {$value > 0.5 * $supply} {
                lset samples $k end+1 $pixel
            }
            incr k
        }
    }
    return $samples
}

# Header with the temperature and supply replaced
proc slice_step::retarget {header temp vdd} {
    if {[regsub -all -line {^\.temp .*$} $header ".temp $temp" header] != 1} {
        error "header has no single .temp line"
    }
    if {[regsub -all -line {^\.param vdd=.*$} $header ".param vdd=$vdd" header] < 1} {
        error "header sets no vdd"
    }
    return $header
}

# Photoreceptor transistor of each pixel in the extracted slice
#
# The first kit pfet whose gate is PD<k> stands for pixel k in the check
# that every run of the bench holds one mismatch draw.
proc slice_step::draw_devices {netlist} {
    variable pixels
    if {![regexp -nocase {\n\.subckt slice8 .*?\n\.ends} "\n$netlist" body]} {
        error "the netlist holds no slice8"
    }
    set found [dict create]
    foreach line [split $body \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 6 || ![string match -nocase x* [lindex $fields 0]]} {
            continue
        }
        if {![string equal -nocase [lindex $fields 5] sky130_fd_pr__pfet_01v8]} {
            continue
        }
        if {[regexp -nocase {^pd([0-9]+)$} [lindex $fields 2] -> pixel] && ![dict exists $found $pixel]} {
            dict set found $pixel [string tolower [lindex $fields 0]]
        }
    }
    set devices {}
    for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
        if {![dict exists $found $pixel]} {
            error "no photoreceptor transistor of pixel $pixel in the netlist"
        }
        lappend devices "@m.xslice.[dict get $found $pixel].msky130_fd_pr__pfet_01v8\[delvto\]"
    }
    return $devices
}

# Control lines that print the threshold shifts of those transistors
proc slice_step::draw_lines {devices} {
    set lines {}
    set index 1
    foreach device $devices {
        lappend lines "let draw$index = $device" "echo \"draw_$index = \$&draw$index\""
        incr index
    }
    return $lines
}

# Threshold shifts of every run, checked to be one draw with mismatch
#
# The transistors are equal in size, and a corner moves them all alike.
proc slice_step::same_draw {logs} {
    variable pixels
    set reference {}
    foreach {name log} $logs {
        set values {}
        for {set index 1} {$index <= $pixels} {incr index} {
            lappend values [rowbench::printed $log draw_$index]
        }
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
    foreach value $reference {
        if {$value != [lindex $reference 0]} {
            return $reference
        }
    }
    error "every photoreceptor transistor has the same shift: mismatch is off"
}

# Control lines of the operating-point search
#
# The hysteresis stage is a latch that an operating point can leave
# metastable, so each pixel is judged by O1, a plain function of B, against
# half the supply. The loop stops at the first quiet code.
proc slice_step::search_lines {supply} {
    variable pixels
    variable last_code
    set half [expr {0.5 * $supply}]
    set fired {}
    for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
        lappend fired "(o1_$pixel lt $half)"
    }
    set lines [list "let quiet = 0"]
    for {set code 0} {$code <= $last_code} {incr code} {
        lappend lines "if quiet = 0"
        for {set bit 0} {$bit < 4} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? $supply : 0}]
            lappend lines "alter vtrim$bit dc = $level"
        }
        lappend lines "op"
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "let trim_$bit = v(trim$bit)" \
                "echo \"trim_${code}_$bit = \$&trim_$bit\""
        }
        for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
            lappend lines "let o1_$pixel = v(xslice.xp${pixel}_o1)" \
                "echo \"o1_${code}_$pixel = \$&o1_$pixel\""
        }
        lappend lines "let fired = [join $fired +]" "if fired = 0" "let quiet = 1" "end" "end"
    }
    return $lines
}

# Fire counts of a search log, each code checked on the TRIM lines
proc slice_step::search_counts {log supply} {
    variable pixels
    variable last_code
    set counts {}
    for {set code 0} {$code <= $last_code && [regexp "(?n)^o1_${code}_1 = " $log]} {incr code} {
        set levels {}
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend levels [rowbench::printed $log trim_${code}_$bit]
        }
        set shown [rowbench::code $levels $supply]
        if {$shown != $code} {
            error "TRIM lines show code $shown during the search at code $code"
        }
        set count 0
        for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
            if {[rowbench::printed $log o1_${code}_$pixel] < 0.5 * $supply} {
                incr count
            }
        }
        lappend counts $count
    }
    if {![llength $counts]} {
        error "the search printed no operating point"
    }
    return $counts
}

# Problems that ngspice reported in a log, and the count of time reversals
#
# The Icarus bridge reports a rejected analog step after the logic has moved
# on as a time reversal and goes on, so those lines are counted, not taken as
# a failure. Any other error voids the run.
proc slice_step::check_log {name log} {
    set reversal {Error: time reversal \([^)]*\) in Icarus Shim VPI!}
    set reversals [regexp -all -line $reversal $log]
    regsub -all -line $reversal $log {} checked
    if {[regexp -line {^.*(Error|error:|failed!|Timestep too small|singular).*$} $checked line]} {
        error "ngspice reported a problem in $name: $line"
    }
    return $reversals
}

# Run one deck and return its log
proc slice_step::simulate {name text} {
    variable cpu
    set dir [rowbench::env SIGNOFF_DIR]
    rowbench::spit [file join $dir $name.sp] $text
    puts "running $name"
    flush stdout
    set script "cd \"$dir\" && { ngspice -b $name.sp > $name.log 2>&1; status=\$?;\
        times > $name.times; exit \$status; }"
    if {[catch {exec sh -c $script} message]} {
        error "ngspice failed on $name: $message (see [file join $dir $name.log])"
    }
    set log [rowbench::slurp [file join $dir $name.log]]
    set reversals [check_log $name $log]
    if {$reversals} {
        puts "$name: $reversals time reversals reported by the Icarus bridge"
    }
    dict set cpu $name [rowbench::cpu_seconds [rowbench::slurp [file join $dir $name.times]]]
    return $log
}

# Node of one pin of the logic in the slice's deck
#
# EDGE9 to EDGE50 are tied low, so the logic sees the slice's pixels alone.
proc slice_step::ctrl_node {pin} {
    variable pixels
    set pin [string toupper $pin]
    if {[regexp {^EDGE([0-9]+)$} $pin -> pixel]} {
        if {$pixel < 1 || $pixel > 50} {
            error "logic pin $pin is outside EDGE1 to EDGE50"
        }
        return [expr {$pixel <= $pixels ? "edge$pixel" : 0}]
    }
    if {[regexp {^TRIM_OUT([0-3])$} $pin -> bit]} {
        return tout$bit
    }
    switch -regexp -- $pin {
        {^VDD$} {return vpwr}
        {^VSS$} {return 0}
        {^(CLK|RST_N|CAL|STIM|RANGE|TRIM_LOAD|BUSY|CAL_DONE|CAL_FAIL|EN|SIGN|UNSIGN|SHORT)$} -
        {^(CODE[0-4]|TRIM_IN[0-3]|TRIM[0-3]|DCODE[0-4])$} {
            return [string tolower $pin]
        }
    }
    error "no node for logic pin $pin"
}

# Instance line of the logic, its nodes matched to the pins by name
proc slice_step::ctrl_instance {text} {
    variable pixels
    if {![regexp -nocase {\n\.subckt\s+ctrl\s([^\n]*(?:\n\+[^\n]*)*)} "\n$text" -> header]} {
        error "the logic netlist holds no subckt ctrl"
    }
    set seen [dict create]
    set nodes {}
    foreach pin [regexp -all -inline {[^\s+]+} $header] {
        set pin [string toupper $pin]
        if {[dict exists $seen $pin]} {
            error "logic pin $pin is listed twice"
        }
        dict set seen $pin 1
        lappend nodes [ctrl_node $pin]
    }

    # Check the pins that the bench drives or reads
    set needed {CLK RST_N CAL RANGE CAL_DONE CAL_FAIL VDD VSS}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend needed TRIM$bit TRIM_OUT$bit
    }
    for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
        lappend needed EDGE$pixel
    }
    foreach pin $needed {
        if {![dict exists $seen $pin]} {
            error "the logic has no pin $pin"
        }
    }
    return "xctrl [join $nodes] ctrl"
}

# Reset and the other inputs of the logic, each through 1 kOhm
#
# CLK is held low, because the co-simulated logic runs its own 20 kHz clock.
proc slice_step::ctrl_sources {} {
    variable reset_release
    variable cal_pulse
    set lines [list "vclock clk 0 0" \
        "vrst rst_src 0 pwl(0 0 $reset_release 0 [expr {$reset_release + 10e-9}] {vdd})" \
        "rrst rst_src rst_n 1k"]
    set inputs [dict merge [chip::idle_inputs] [list cal [rowbench::pulse {*}$cal_pulse]]]
    foreach {name wave} $inputs {
        lappend lines "v$name ${name}_src 0 $wave" "r$name ${name}_src $name 1k"
    }

    lappend lines {*}[chip::search_delays]
    return $lines
}

# Bench around the slice and vfgen, TRIM from kit buffers or from the logic
#
# The header's seed draws in instance order, so the bias generator and the
# slice come ahead of every other instance in each deck, and every run draws
# the same sample in them. Sources draw nothing. The logic's own input
# inverters load EDGE in its deck, in place of the loads of the others.
proc slice_step::deck {title header currents setting control options} {
    variable pixels
    set root $rowbench::root
    set logic [dict exists $options logic]
    if {$logic == [dict exists $options code]} {
        error "a deck takes either a code or the logic"
    }
    set lines [list "* $title" $header]
    if {[dict exists $options reltol]} {
        lappend lines ".option reltol=[dict get $options reltol]"
    }
    lappend lines [rowbench::slurp [rowbench::env SIGNOFF_NETLIST]]
    if {$logic} {
        set ctrl [chip::ctrl_text [rowbench::slurp [file join $root spice ctrl.spice]] $root]
        lappend lines $ctrl
    }

    # Feed the supply, the reference and RANGE
    lappend lines "vsupply vpwr 0 {vdd}" \
        "iref vpwr iref_pix 10n" \
        "vrange range_src 0 [expr {[dict get $setting range] ? "{vdd}" : 0}]" \
        "rrange range_src range 1k"

    # Light each photodiode beside its junction capacitance
    if {[llength $currents] != $pixels} {
        error "[llength $currents] photocurrents for $pixels pixels"
    }
    set pixel 0
    foreach current $currents {
        incr pixel
        lappend lines "ipd$pixel pd$pixel 0 dc $current" "cpd$pixel pd$pixel 0 0.1p"
    }

    # Place the bias and the slice, the far end of the lateral chain open
    set pds {}
    set edges {}
    for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
        lappend pds pd$pixel
        lappend edges edge$pixel
    }
    lappend lines "xbias iref_pix range vf vg va vb vfl vbl vbh vpwr 0 vfgen" \
        "xslice $pds hl hr $edges trim0 trim1 trim2 trim3 vf vg va vb vfl vbl vbh vpwr 0 slice8"

    if {$logic} {
        # Drive TRIM from the logic
        lappend lines {*}[ctrl_sources] [ctrl_instance $ctrl]
    } else {
        # Load each EDGE with the logic's input inverter
        foreach edge $edges {
            lappend lines "xload_$edge $edge 0 0 vpwr vpwr ${edge}_n sky130_fd_sc_hd__inv_1"
        }

        # Drive TRIM through 1 kOhm and a kit buffer each
        lappend lines {*}[rowbench::trim_sources [dict get $options code]]
    }

    if {[dict exists $options save]} {
        lappend lines ".save [join [dict get $options save]]"
    }

    # Solve the logic's search with KLU, as the whole IP's search does
    set solver [expr {$logic ? [list "option klu"] : {}}]
    lappend lines ".control" "set num_threads=1" {*}$solver {*}$control ".endc" ".end"
    return [join $lines \n]
}

# Photocurrent of each pixel, uniform or the step
proc slice_step::currents {scene lit unlit} {
    variable pixels
    variable lit_pixels
    variable dark_current
    set result {}
    for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
        switch -- $scene {
            uniform {set light $lit}
            step {set light [expr {$pixel <= $lit_pixels ? $lit : $unlit}]}
            default {error "unknown scene $scene"}
        }
        lappend result [expr {$dark_current + $light}]
    }
    return $result
}

# Operating-point search under uniform light at 37 C and 1.8 V
proc slice_step::search {range devices} {
    variable ranges
    variable search_temp
    variable search_vdd
    set setting [dict get $ranges $range]
    set header [retarget [rowbench::slurp [rowbench::env SIGNOFF_HEADER]] $search_temp $search_vdd]
    set lit [dict get $setting lit]
    set control [list {*}[search_lines $search_vdd] {*}[draw_lines $devices]]
    set text [deck "slice8 trim search, $range range" $header \
        [currents uniform $lit $lit] $setting $control {code 0}]
    set log [simulate search_$range $text]
    set counts [search_counts $log $search_vdd]
    set result [trim_rule $counts]
    dict set result counts $counts
    dict set result log $log
    return $result
}

# The logic's own search on the slice under uniform light at 37 C and 1.8 V
#
# The search starts from the slice's operating point in reset, and CAL is
# pulsed once the logic has left reset. The register is read on TRIM_OUT.
proc slice_step::logic_search {range devices} {
    variable ranges
    variable search_temp
    variable search_vdd
    variable logic_reltol
    set setting [dict get $ranges $range]
    set header [retarget [rowbench::slurp [rowbench::env SIGNOFF_HEADER]] $search_temp $search_vdd]
    set lit [dict get $setting lit]
    set control [list {*}[chip::search_control $range $search_vdd] {*}[draw_lines $devices]]
    set options [dict create logic 1 reltol $logic_reltol \
        save {v(done_late) v(fail_late) v(cal_done) v(cal_fail) v(tout0) v(tout1) v(tout2) v(tout3)}]
    set name logic_search_$range
    set text [deck "slice8 logic trim search, $range range" $header \
        [currents uniform $lit $lit] $setting $control $options]
    set log [simulate $name $text]
    if {[rowbench::fallbacks $log]} {
        puts "$name: the operating point before reset came from the transient fallback"
    }
    set result [chip::search_result $log $search_vdd]
    dict set result log $log
    return $result
}

# Step from its operating point at the stored code, corner conditions
proc slice_step::step {range code devices} {
    variable ranges
    variable pixels
    variable stop
    variable max_step
    set setting [dict get $ranges $range]
    set supply [rowbench::env SIGNOFF_VDD]
    set vectors {}
    for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
        lappend vectors v(edge$pixel)
    }
    set table step_$range.edges.txt
    set control [list "save [join $vectors] v(trim0) v(trim1) v(trim2) v(trim3)" \
        "tran $max_step $stop 0 $max_step"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend control "let trim_$bit = v(trim$bit)\[0\]" "echo \"trim_$bit = \$&trim_$bit\""
    }
    lappend control {*}[draw_lines $devices] \
        "set wr_singlescale" "set wr_vecnames" "wrdata $table [join $vectors]"
    set currents [currents step [dict get $setting lit] [dict get $setting unlit]]
    set log [simulate step_$range \
        [deck "slice8 step, $range range" [rowbench::slurp [rowbench::env SIGNOFF_HEADER]] \
            $currents $setting $control [list code $code]]]

    # Check the code on the TRIM lines, then score the samples
    set levels {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend levels [rowbench::printed $log trim_$bit]
    }
    if {[rowbench::code $levels $supply] != $code} {
        error "TRIM lines show code [rowbench::code $levels $supply] in the step at code $code"
    }
    set samples [samples [file join [rowbench::env SIGNOFF_DIR] $table] $supply]
    set figures [wrong $samples]
    dict set figures firing [lsort -unique -integer [concat {*}$samples]]
    dict set figures log $log
    return $figures
}

proc slice_step::main {} {
    variable ranges
    variable cpu
    set devices [draw_devices [rowbench::slurp [rowbench::env SIGNOFF_NETLIST]]]
    set logs {}
    set total 0

    foreach range [dict keys $ranges] {
        # Search by operating points at 37 C and 1.8 V
        set trim [search $range $devices]
        lappend logs search_$range [dict get $trim log]
        set index 0
        foreach count [dict get $trim counts] {
            puts "fired_${range}_code_$index = $count"
            incr index
        }
        puts "op_code_$range = [dict get $trim code]"
        puts "op_failed_$range = [dict get $trim failed]"

        # Search by the logic on the same slice and draw
        set logic [logic_search $range $devices]
        lappend logs logic_search_$range [dict get $logic log]
        set code [dict get $logic code]
        puts "logic_code_$range = $code"
        puts "logic_failed_$range = [dict get $logic failed]"
        puts "logic_end_ms_$range = [format %.2f [expr {1000.0 * [dict get $logic end]}]]"
        puts "trim_code_$range = $code"

        # Run the step at the logic's code
        set figures [step $range $code $devices]
        lappend logs step_$range [dict get $figures log]
        set part [part $figures [dict get $logic failed]]
        puts "false_px_$range = [dict get $figures false_px]"
        puts "missed_$range = [dict get $figures missed_boundaries]"
        puts "boundary_error_px_$range = [format %g [dict get $figures boundary_error_px]]"
        puts "step $range: pixels that fire in some sample: [join [dict get $figures firing] {, }]"
        puts "wrong_px_$range = $part"
        incr total $part
    }

    # Show that every run drew the same sample
    set draw [same_draw $logs]
    puts "draw_photoreceptor_1_mv = [format %.3f [expr {1000.0 * [lindex $draw 0]}]]"

    puts "wrong_px = $total"

    # Report the CPU time of every run
    set sum 0.0
    dict for {name seconds} $cpu {
        puts "cpu_${name}_s = [format %.1f $seconds]"
        set sum [expr {$sum + $seconds}]
    }
    puts "cpu_s = [format %.1f $sum]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {slice_step::main} message]} {
        puts stderr "slice_step: $message"
        exit 1
    }
}
