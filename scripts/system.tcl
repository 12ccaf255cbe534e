# Whole-IP bench

source [file join [file dirname [file normalize [info script]]] rowbench.tcl]

namespace eval system {
    variable phase_charge_nc 270.0
    variable charge_tolerance 0.05
    variable balance_limit_pct 1.0

    # Bars: RST_N rises at 0.1 ms and TRIM_LOAD is held from the start, so
    # the stored code replaces 15 five clock cycles later, at about 0.35 ms.
    # Only B moves after that. EDGE last changed by 0.47 to 0.64 ms (bright)
    # and 6.3 to 7.4 ms (dim) in the runs of this bench at the three corners
    # on the extracted row, and a run fails when an EDGE still changes after
    # its window opens. B of a second pixel a little below its threshold
    # keeps creeping towards its clamp by about 2 mV/ms without changing its
    # EDGE, so the time after which B stays within 10 mV of its level at the
    # window's end, printed for every run, moves with that end: 14.4 ms at
    # ss_cold with the dim window ending at 16 ms, 16.3 ms with it at 18 ms.
    # P within 1 mV of the row's own DC level (about 4% of its current) when
    # a window opens, so a bar that started off DC cannot pass as still
    variable still_mv 1.0
    variable reset_release 0.1e-3
    variable load_end 0.6e-3
    variable windows {bright {from 1.0e-3 to 3.0e-3} dim {from 16.0e-3 to 18.0e-3}}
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

# Photoreceptor levels of the bar on the row alone
#
# The row alone converges where the top cell's operating point under the
# bar has ended in ngspice's transient fallback. Its P levels serve as
# nodesets for the top cell and as the DC levels that the bar must show
# when its window opens. The row deck places the bias generator and the row
# as the top cell does, so both draw the same sample, which the caller
# checks with the printed threshold shifts.
proc system::bar_levels {range} {
    set setting [dict get $rowbench::ranges $range]
    set header [rowbench::slurp [rowbench::env SIGNOFF_HEADER]]
    set view [dict get [rowbench::cells] view]
    set control [list op {*}[rowbench::draw_lines $view xrow]]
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
    return [dict create levels [rowbench::printed_list $log photoreceptor_levels 50] log $log]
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
    set inputs [dict merge [chip::idle_inputs] [list trim_load \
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
    set reference [bar_levels $range]
    set levels [dict get $reference levels]
    set nodes {}
    set pixel 0
    foreach level $levels {
        incr pixel
        lappend nodes "v(pd$pixel)=$level"
    }
    set release [expr {$reset_release + 10e-9}]
    set deck_options [dict create inputs $inputs control $control save $saved reltol 3e-3 klu 1 \
        reset "pwl(0 0 $reset_release 0 $release {vdd})" \
        extra_lines [list ".nodeset [join $nodes]"]]
    set currents [rowbench::currents bar [dict get $setting lit] [dict get $setting unlit] 50]
    set log [rowbench::solve ${range}_pattern \
        [chip::deck "$range bar" $header $currents $setting $deck_options]]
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
    dict set figures levels_log [dict get $reference log]
    return $figures
}

proc system::main {} {
    variable windows
    set supply [rowbench::env SIGNOFF_VDD]
    set half [expr {0.5 * $supply}]
    set parts [dict create]
    set logs {}

    # Trim both ranges by the logic
    foreach range {bright dim} {
        set trim [chip::logic_search $range [rowbench::slurp [rowbench::env SIGNOFF_HEADER]] \
            $supply ${range}_search]
        dict set parts ${range}_code [dict get $trim code]
        dict set parts ${range}_cal_done [dict get $trim done]
        dict set parts ${range}_cal_fail [dict get $trim cal_fail]
        lappend logs ${range}_search [dict get $trim log]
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
    lappend logs bright_pattern $log bright_levels [dict get $figures levels_log]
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
    lappend logs dim_pattern [dict get $figures log] dim_levels [dict get $figures levels_log]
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
