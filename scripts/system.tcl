# Whole-IP bench

source [file join [file dirname [file normalize [info script]]] rowbench.tcl]

namespace eval system {
    variable phase_charge_nc 270.0
    variable charge_tolerance 0.05
    variable balance_limit_pct 1.0
    variable clock_period 50e-6

    # Length of the logic's search, in s
    variable search_stops {bright 0.040 dim 0.240}

    # Bars: RST_N rises at 0.1 ms and TRIM_LOAD is held from the start, so
    # the stored code replaces 15 five clock cycles later, at about 0.35 ms.
    # Only B moves after that. Each window opens once B of pixels 20, 21, 29
    # and 30 stays within 10 mV of its final level, as measured in one run
    # of this bench at tt on the schematic, without mismatch and at code 1
    # in both ranges: bright by 0.41 ms, dim by 9.8 ms for the edge pixels
    # and by 13.9 ms for the second pixels, which creep up by about 2 mV/ms.
    # Every run prints the same measure for its own corner. A second pixel
    # a little below its threshold keeps sliding towards B's lower clamp for
    # tens of milliseconds without changing its EDGE, so a run fails only
    # when an EDGE still changes after its window opens.
    # P within 1 mV of the row's own DC level (about 4% of its current) when
    # a window opens, so a bar that started off DC cannot pass as still
    variable still_mv 1.0
    variable reset_release 0.1e-3
    variable load_end 0.6e-3
    variable windows {bright {from 1.0e-3 to 3.0e-3} dim {from 14.0e-3 to 16.0e-3}}
}

# Count the parts of the run that failed
proc system::failures {parts} {
    variable still_mv
    variable windows
    variable phase_charge_nc
    variable charge_tolerance
    variable balance_limit_pct
    set failed {}
    foreach range {bright dim} {
        if {![dict get $parts ${range}_cal_done] || [dict get $parts ${range}_cal_fail]} {
            lappend failed ${range}_trim
        }
        if {[dict get $parts ${range}_op_failed]} {
            lappend failed ${range}_op_trim
        }
        if {[dict get $parts ${range}_code] != [dict get $parts ${range}_op_code]} {
            lappend failed ${range}_codes_differ
        }
        if {[dict get $parts ${range}_p_offset_mv] > $still_mv} {
            lappend failed ${range}_not_still
        }
        if {[dict get $parts ${range}_edge_settle_ms] > 1000.0 * [dict get $windows $range from]} {
            lappend failed ${range}_late
        }
        if {[dict get $parts ${range}_boundary_error_px] > 1} {
            lappend failed ${range}_boundary
        }
        if {[dict get $parts ${range}_false_px] > 0} {
            lappend failed ${range}_false
        }
    }
    foreach phase {anodic cathodic} {
        set charge [dict get $parts ${phase}_nc]
        if {abs($charge - $phase_charge_nc) > $charge_tolerance * $phase_charge_nc} {
            lappend failed ${phase}_charge
        }
    }
    if {[dict get $parts imbalance_pct] > $balance_limit_pct} {
        lappend failed imbalance
    }
    return $failed
}

# Charges of the pair from the capacitor voltage after each phase
proc system::charges {after_first after_second} {
    variable phase_charge_nc
    set anodic [expr {1000.0 * $after_first}]
    set net [expr {1000.0 * $after_second}]
    set cathodic [expr {$anodic - $net}]
    set imbalance [expr {100.0 * abs($net) / $phase_charge_nc}]
    return [dict create anodic_nc $anodic cathodic_nc $cathodic imbalance_pct $imbalance]
}

# Firing pixels at the end of a pattern run, as a line of marks
proc system::edge_map {path supply time} {
    set data [table::load $path]
    set columns [table::pixels $data 50]
    set marks ""
    for {set pixel 1} {$pixel <= 50} {incr pixel} {
        set name [lindex $columns [expr {$pixel - 1}]]
        set level [lindex [table::sample $data $name [list $time]] 0]
        append marks [expr {$level > 0.5 * $supply ? "#" : "."}]
    }
    return $marks
}

# Times and value columns of a table up to a limit, for the measure named
proc system::columns {path until measure} {
    set data [table::load $path]
    set names [dict get $data names]
    if {[llength $names] < 2} {
        error "$path: no column to $measure"
    }
    set times [table::column $data [lindex $names 0]]
    set last [lsearch -bisect -real -increasing $times $until]
    if {$last < 0} {
        error "$path: no row at or before $until"
    }
    set columns {}
    foreach name [lrange $names 1 end] {
        lappend columns [lrange [table::column $data $name] 0 $last]
    }
    return [list [lrange $times 0 $last] $columns]
}

# Last time at or before a limit when any column crossed a level
proc system::last_crossing {path level until} {
    lassign [columns $path $until cross] times columns
    set crossed [lindex $times 0]
    foreach values $columns {
        for {set index 1} {$index < [llength $values]} {incr index} {
            set before [expr {[lindex $values [expr {$index - 1}]] > $level}]
            if {[expr {[lindex $values $index] > $level}] != $before} {
                set crossed [expr {max($crossed, [lindex $times $index])}]
            }
        }
    }
    return $crossed
}

# Time after which every column stays within a band of its level at the end
proc system::settle_time {path band until} {
    lassign [columns $path $until settle] times columns
    set settled [lindex $times 0]
    foreach values $columns {
        set final [lindex $values end]
        set index 0
        foreach value $values {
            if {abs($value - $final) > $band} {
                set time [lindex $times [expr {$index + 1}]]
                if {$time > $settled} {
                    set settled $time
                }
            }
            incr index
        }
    }
    return $settled
}

# Logic wrapper with the project root filled in
#
# CLK reaches the logic as a digital source. An analog clock puts two
# breakpoints in every 50 us, which made a row run five times slower, and CLK
# drives nothing but the logic. With static set, the co-simulated logic is
# replaced by gates that pass TRIM_IN to TRIM and hold the stimulator idle;
# every transistor stays where it is, so the seed draws the same sample.
proc system::ctrl_text {text root static} {
    set text [string map [list {%vd(CLK VSS) } {} {+ [ d_clk d_rst_n_b} {+ [ d_rst_n_b} \
        {alogic [ d_clk } {alogic [ CLK }] $text]
    set text [string map [list {$ROOT} $root] $text]
    if {!$static} {
        return $text
    }

    # Cut the logic instance and its model
    set count [regsub {\nalogic \[[^\n]*(\n\+[^\n]*)*} $text {} text]
    if {$count != 1} {
        error "ctrl netlist holds $count logic instances"
    }
    set count [regsub {\n\.model ctrl_logic [^\n]*} $text {} text]
    if {$count != 1} {
        error "ctrl netlist holds $count logic models"
    }

    # Pass TRIM_IN through and hold the stimulator idle
    set gates {}
    foreach bit {0 1 2 3} {
        lappend gates "apass_trim$bit d_trim_in${bit}_b d_trim$bit static_inverter" \
            "apass_out$bit d_trim_in${bit}_b d_trim_out$bit static_inverter"
    }
    foreach name {busy cal_done cal_fail en sign unsign dcode0 dcode1 dcode2 dcode3 dcode4} {
        lappend gates "ahold_$name d_$name static_low"
    }
    lappend gates "ahold_short d_short static_high" \
        ".model static_inverter d_inverter" \
        ".model static_low d_pulldown" \
        ".model static_high d_pullup"
    set count [regsub {\n\.ends ctrl} $text "\n[join $gates \n]\n.ends ctrl" text]
    if {$count != 1} {
        error "ctrl netlist has no end"
    }
    return $text
}

# Deck of the whole IP
proc system::deck {title header currents setting options} {
    variable clock_period
    set root $rowbench::root
    set lines [list "* $title" $header]

    # A looser reltol halves the time points of a co-simulated search
    if {[dict exists $options reltol]} {
        lappend lines ".option reltol=[dict get $options reltol]"
    }
    lappend lines [dict get [rowbench::cells] text] \
        [rowbench::slurp [file join $root spice row50.spice]]
    set static [dict exists $options static]
    lappend lines [ctrl_text [rowbench::slurp [file join $root spice ctrl.spice]] $root $static]
    foreach name {stimulator akeril} {
        lappend lines [rowbench::slurp [file join $root spice $name.spice]]
    }

    # Supplies and references
    lappend lines "vsupply vpwr 0 {vdd}" "vsupplyh vpwrh 0 {vddh}" \
        "iref vpwr iref_pix 10n" "istim 0 iref_stim 1u" \
        "rrange range_src range 1k" \
        "vrange range_src 0 [expr {[dict get $setting range] ? "{vdd}" : 0}]"

    # Photodiodes: current source beside the junction capacitance
    set pixel 0
    set pds {}
    set edges {}
    foreach current $currents {
        incr pixel
        lappend lines "ipd$pixel pd$pixel 0 dc $current" "cpd$pixel pd$pixel 0 0.1p"
        lappend pds pd$pixel
        lappend edges edge$pixel
        lappend lines "cedge$pixel edge$pixel 0 10f"
    }

    # Clock, reset and the other inputs through 1 kOhm
    set frequency [expr {1.0 / $clock_period}]
    lappend lines \
        "vclock_rate clock_rate 0 1" \
        "aclock clock_rate clk clock_20k" \
        ".model clock_20k d_osc(cntl_array=\[0 2\] freq_array=\[$frequency $frequency\] duty_cycle=0.5 init_phase=0)" \
        "vrst rst_src 0 [dict get $options reset]" \
        "rrst rst_src rst_n 1k"
    if {[dict exists $options extra_lines]} {
        lappend lines {*}[dict get $options extra_lines]
    }
    foreach {name wave} [dict get $options inputs] {
        lappend lines "v$name ${name}_src 0 $wave" "r$name ${name}_src $name 1k"
    }

    # Electrode and the top cell
    lappend lines "velectrode e1 e1m 0" "relectrode e1m em 1k" "celectrode em e2 1u" \
        "xtop vpwr 0 vpwrh iref_pix iref_stim range clk rst_n cal stim\
            code0 code1 code2 code3 code4 trim_in0 trim_in1 trim_in2 trim_in3 trim_load\
            tout0 tout1 tout2 tout3 busy cal_done cal_fail e1 e2 $pds $edges akeril"
    if {[dict exists $options save] && [llength [dict get $options save]]} {
        lappend lines ".save [join [dict get $options save]]"
    }

    # Solve with KLU where asked. rowbench::solve repeats the bar on the row
    # alone with Sparse 1.3 where it fell back. The searches count an
    # unsolved code as firing, and the logic's search starts from reset, so
    # neither runs again. The bar patterns keep Sparse 1.3, which solved all
    # six of them in the last schematic sign-off while KLU failed the bright
    # one on the extracted row at tt, because a second run would double them.
    set solver [expr {[dict exists $options klu] ? [list "option klu"] : {}}]
    lappend lines ".control" "set num_threads=1" {*}$solver {*}[dict get $options control] \
        ".endc" ".end"
    return [join $lines \n]
}

# Idle levels of the inputs that a run does not use
proc system::idle_inputs {} {
    set inputs {cal 0 stim 0 trim_load 0}
    foreach name {code0 code1 code2 code3 code4 trim_in0 trim_in1 trim_in2 trim_in3} {
        lappend inputs $name 0
    }
    return $inputs
}

# The logic's own search under uniform light, at the corner's conditions
proc system::logic_search {range} {
    variable search_stops
    set setting [dict get $rowbench::ranges $range]
    set header [rowbench::slurp [rowbench::env SIGNOFF_HEADER]]
    set supply [rowbench::env SIGNOFF_VDD]
    set tmax [dict get $setting tmax]
    set stop [dict get $search_stops $range]
    set view [dict get [rowbench::cells] view]
    set control [list \
        "stop when v(done_late) > [expr {0.5 * $supply}]" \
        "stop when v(fail_late) > [expr {0.5 * $supply}]" \
        "tran $tmax $stop 0 $tmax" \
        {*}[rowbench::draw_lines $view xtop.xrow] \
        "let last = length(time) - 1" \
        "let search_end = time\[last\]" \
        "echo \"search_s = \$&search_end\"" \
        "let level0 = v(tout0)\[last\]" "let level1 = v(tout1)\[last\]" \
        "let level2 = v(tout2)\[last\]" "let level3 = v(tout3)\[last\]" \
        "echo \"trim_levels = \$&level0 \$&level1 \$&level2 \$&level3\"" \
        "let done_level = v(cal_done)\[last\]" "let fail_level = v(cal_fail)\[last\]" \
        "echo \"cal_done_v = \$&done_level\"" \
        "echo \"cal_fail_v = \$&fail_level\""]

    # Read the register about three cycles after the search ends
    set inputs [dict merge [idle_inputs] [list cal [rowbench::pulse 0.3e-3 0.5e-3]]]
    set options [dict create inputs $inputs control $control reltol 3e-3 klu 1 \
        reset "pwl(0 0 0.1m 0 0.10001m {vdd})" \
        extra_lines [list "rdone cal_done done_late 1meg" "cdone done_late 0 200p" \
            "rfail cal_fail fail_late 1meg" "cfail fail_late 0 200p"] \
        save {v(done_late) v(fail_late) v(cal_done) v(cal_fail)
            v(tout0) v(tout1) v(tout2) v(tout3)}]
    set lit [dict get $setting lit]
    set text [deck "logic trim search" $header [rowbench::currents uniform $lit $lit 50] \
        $setting $options]
    set log [rowbench::simulate ${range}_search $text]
    if {[rowbench::fallbacks $log]} {
        puts "${range}_search: the operating point before reset came from the transient fallback"
    }

    # Stored code from the register
    set levels [rowbench::printed_list $log trim_levels 4]
    set done [expr {[rowbench::printed $log cal_done_v] > 0.5 * $supply}]
    set failed [expr {[rowbench::printed $log cal_fail_v] > 0.5 * $supply}]
    return [dict create code [rowbench::code $levels $supply] done $done failed $failed log $log]
}

# Operating-point search on the same row, at the corner's conditions
proc system::op_search {range} {
    set setting [dict get $rowbench::ranges $range]
    set header [rowbench::slurp [rowbench::env SIGNOFF_HEADER]]
    set supply [rowbench::env SIGNOFF_VDD]
    set view [dict get [rowbench::cells] view]
    set control [rowbench::search_lines $view xtop.xrow \
        {vtrim_in0 vtrim_in1 vtrim_in2 vtrim_in3} \
        {xtop.trim0 xtop.trim1 xtop.trim2 xtop.trim3} $supply]
    lappend control {*}[rowbench::draw_lines $view xtop.xrow]
    set options [dict create static 1 inputs [idle_inputs] control $control reset "dc {vdd}" \
        klu 1]
    set lit [dict get $setting lit]
    set text [deck "operating-point trim search" $header \
        [rowbench::currents uniform $lit $lit 50] $setting $options]
    set log [rowbench::simulate ${range}_op_search $text]
    set counts [rowbench::search_counts $log $supply]
    set result [rowbench::trim_rule $counts]
    dict set result counts $counts
    dict set result log $log
    return $result
}

# Photoreceptor levels of the bar on the row alone
#
# Under the bar the top cell's operating point can fail every stepping
# method and end in ngspice's transient fallback, which leaves P off its DC
# level. The row alone converges. Its P levels serve as nodesets for the top
# cell and as the DC levels that the bar must show when its window opens.
proc system::bar_levels {range} {
    set setting [dict get $rowbench::ranges $range]
    set header [rowbench::slurp [rowbench::env SIGNOFF_HEADER]]
    set control [list op]
    set names {}
    for {set pixel 1} {$pixel <= 50} {incr pixel} {
        lappend control "let level$pixel = v(pd$pixel)"
        lappend names "\$&level$pixel"
    }
    lappend control "echo \"photoreceptor_levels = [join $names]\""
    set currents [rowbench::currents bar [dict get $setting lit] [dict get $setting unlit] 50]
    set log [rowbench::solve ${range}_bar_levels \
        [rowbench::deck "$range bar on the row alone" $header $currents $setting 15 $control {}]]
    if {[rowbench::fallbacks $log]} {
        error "the $range bar on the row alone has no DC operating point"
    }
    return [rowbench::printed_list $log photoreceptor_levels 50]
}

# Largest distance in mV between the columns of a table at one time and their levels
proc system::offset_mv {path time levels} {
    set data [table::load $path]
    set names [lrange [dict get $data names] 1 end]
    if {[llength $names] != [llength $levels]} {
        error "$path: [llength $names] columns for [llength $levels] levels"
    }
    set largest 0.0
    foreach name $names level $levels {
        set value [lindex [table::sample $data $name [list $time]] 0]
        set distance [expr {1000.0 * abs($value - $level)}]
        if {$distance > $largest} {
            set largest $distance
        }
    }
    return $largest
}

# Bar from its operating point at code 15, stored code loaded after reset
proc system::pattern {range code options} {
    variable windows
    variable reset_release
    variable load_end
    set setting [dict get $rowbench::ranges $range]
    set header [rowbench::slurp [rowbench::env SIGNOFF_HEADER]]
    set view [dict get [rowbench::cells] view]
    set from [dict get $windows $range from]
    set to [dict get $windows $range to]
    set tmax [dict get $setting tmax]
    set stop [expr {[dict exists $options stop] ? [dict get $options stop] : $to}]
    set vectors {}
    for {set pixel 1} {$pixel <= 50} {incr pixel} {
        lappend vectors v(edge$pixel)
    }
    set settle {}
    foreach pixel {20 21 29 30} {
        lappend settle v([rownames::node $view xtop.xrow $pixel b])
    }
    set photoreceptors {}
    for {set pixel 1} {$pixel <= 50} {incr pixel} {
        lappend photoreceptors v(pd$pixel)
    }
    set control [list "tran $tmax $stop 0 $tmax" \
        {*}[rowbench::draw_lines $view xtop.xrow] \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata ${range}_pattern.edges.txt $vectors" \
        "wrdata ${range}_pattern.b.txt $settle" \
        "wrdata ${range}_pattern.p.txt $photoreceptors"]
    if {[dict exists $options measures]} {
        lappend control {*}[dict get $options measures]
    }

    # Hold TRIM_LOAD from the start, so the logic loads as soon as it leaves reset
    set inputs [dict merge [idle_inputs] [list trim_load \
        "pwl(0 {vdd} $load_end {vdd} [expr {$load_end + 10e-9}] 0)"]]
    foreach bit {0 1 2 3} {
        dict set inputs trim_in$bit [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
    }
    if {[dict exists $options inputs]} {
        set inputs [dict merge $inputs [dict get $options inputs]]
    }
    set saved [list {*}$vectors {*}$settle {*}$photoreceptors]
    if {[dict exists $options saved]} {
        lappend saved {*}[dict get $options saved]
    }
    set levels [bar_levels $range]
    set nodes {}
    set pixel 0
    foreach level $levels {
        incr pixel
        lappend nodes "v(pd$pixel)=$level"
    }
    set release [expr {$reset_release + 10e-9}]
    set deck_options [dict create inputs $inputs control $control save $saved reltol 3e-3 \
        reset "pwl(0 0 $reset_release 0 $release {vdd})" \
        extra_lines [list ".nodeset [join $nodes]"]]
    set currents [rowbench::currents bar [dict get $setting lit] [dict get $setting unlit] 50]
    set log [rowbench::simulate ${range}_pattern \
        [deck "$range bar" $header $currents $setting $deck_options]]
    if {[rowbench::fallbacks $log]} {
        puts "${range}_pattern: the operating point came from the transient fallback"
    }
    set dir [rowbench::env SIGNOFF_DIR]
    set figures [edges::measure [file join $dir ${range}_pattern.edges.txt] \
        -vdd [rowbench::env SIGNOFF_VDD] -from $from -to $to]
    dict set figures map [edge_map [file join $dir ${range}_pattern.edges.txt] \
        [rowbench::env SIGNOFF_VDD] $to]
    dict set figures p_offset_mv [offset_mv [file join $dir ${range}_pattern.p.txt] $from $levels]
    dict set figures settle [settle_time [file join $dir ${range}_pattern.b.txt] 0.01 $to]
    dict set figures edge_settle [last_crossing [file join $dir ${range}_pattern.edges.txt] \
        [expr {0.5 * [rowbench::env SIGNOFF_VDD]}] $to]
    dict set figures log $log
    return $figures
}

proc system::main {} {
    variable windows
    set supply [rowbench::env SIGNOFF_VDD]
    set half [expr {0.5 * $supply}]
    set parts [dict create]
    set logs {}

    # Trim both ranges by the logic and by operating points
    foreach range {bright dim} {
        set trim [logic_search $range]
        dict set parts ${range}_code [dict get $trim code]
        dict set parts ${range}_cal_done [dict get $trim done]
        dict set parts ${range}_cal_fail [dict get $trim failed]
        lappend logs ${range}_search [dict get $trim log]

        set trim [op_search $range]
        dict set parts ${range}_op_code [dict get $trim code]
        dict set parts ${range}_op_failed [dict get $trim failed]
        rowbench::print_counts ${range}_op_ [dict get $trim counts]
        lappend logs ${range}_op_search [dict get $trim log]
    }

    # Bright bar at the logic's code, then one pair at code 31
    set to [dict get $windows bright to]
    set stim_at [expr {$to + 0.2e-3}]
    set stop [expr {$stim_at + 0.8e-3}]
    set inputs [list stim [rowbench::pulse $stim_at [expr {$stim_at + 0.1e-3}]]]
    foreach bit {0 1 2 3 4} {
        lappend inputs code$bit "{vdd}"
    }
    set measures [list \
        "meas tran first_plus find v(em) when v(xtop.sign)=$half fall=1" \
        "meas tran first_minus find v(e2) when v(xtop.sign)=$half fall=1" \
        "meas tran second_plus find v(em) when v(xtop.unsign)=$half fall=1" \
        "meas tran second_minus find v(e2) when v(xtop.unsign)=$half fall=1"]
    set options [list inputs $inputs stop $stop measures $measures \
        saved {v(em) v(e2) v(xtop.sign) v(xtop.unsign)}]
    set figures [pattern bright [dict get $parts bright_code] $options]
    set log [dict get $figures log]
    lappend logs bright_pattern $log
    foreach name {boundary_error_px false_px p_offset_mv} {
        dict set parts bright_$name [dict get $figures $name]
    }
    set after_first [expr {[rowbench::printed $log first_plus] - [rowbench::printed $log first_minus]}]
    set after_second [expr {[rowbench::printed $log second_plus] - [rowbench::printed $log second_minus]}]
    set parts [dict merge $parts [charges $after_first $after_second]]
    set bright_map [dict get $figures map]
    dict set parts bright_edge_settle_ms [format %.2f [expr {1000.0 * [dict get $figures edge_settle]}]]
    puts "bright_b_settle_ms = [format %.2f [expr {1000.0 * [dict get $figures settle]}]]"

    # Dim bar at the logic's code
    set figures [pattern dim [dict get $parts dim_code] {}]
    lappend logs dim_pattern [dict get $figures log]
    foreach name {boundary_error_px false_px p_offset_mv} {
        dict set parts dim_$name [dict get $figures $name]
    }
    set dim_map [dict get $figures map]
    dict set parts dim_edge_settle_ms [format %.2f [expr {1000.0 * [dict get $figures edge_settle]}]]
    puts "dim_b_settle_ms = [format %.2f [expr {1000.0 * [dict get $figures settle]}]]"

    # Report the edge maps, the parts and the count
    rowbench::sample $logs
    puts "edge map, bright: $bright_map"
    puts "edge map, dim:    $dim_map"
    dict for {name value} $parts {
        puts "$name = $value"
    }
    rowbench::report_cpu
    set failed [failures $parts]
    if {[llength $failed]} {
        puts "failed parts: [join $failed {, }]"
    }
    puts "failures = [llength $failed]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {system::main} message]} {
        puts stderr "system: $message"
        exit 1
    }
}
