# Stimulator measurements

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval stim {
    variable phase_charge 270e-9
    variable electrode_capacitance 1e-6
    variable flat_top_delay 10e-6
    variable imbalance_delay 1e-6
}

# Interpolate a sampled signal at one time
proc stim::value_at {times values time} {
    set count [llength $times]
    if {$count == 0 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the record"
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values 0]
}

# Find the first rising and the next falling crossing of a level
proc stim::high_interval {times values level} {
    set start ""
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set rising [expr {$start eq "" && $v0 < $level && $v1 >= $level}]
        set falling [expr {$start ne "" && $v0 >= $level && $v1 < $level}]
        if {!$rising && !$falling} {
            continue
        }
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set crossing [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        if {$rising} {
            set start $crossing
        } else {
            return [list $start $crossing]
        }
    }
    if {$start eq ""} {
        error "the signal never rises through $level"
    }
    error "the signal never falls through $level after [format %g $start] s"
}

# Lowest and highest value over a window
#
# The window opens at an interpolated value but closes on the last sample at
# or before its end, because the bridge turns off within a step or two after
# the logic edge and a value interpolated across that step is never reached.
proc stim::extremes {times values from to} {
    if {$to <= $from} {
        error "empty window from $from to $to"
    }
    if {$to > [lindex $times end]} {
        error "time $to lies outside the record"
    }
    set window [list [value_at $times $values $from]]
    foreach time $times value $values {
        if {$time > $from && $time <= $to} {
            lappend window $value
        }
    }
    set sorted [lsort -real $window]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# Flat-top currents of both phases and the charge left after the pair
proc stim::pulse_figures {table level} {
    variable flat_top_delay
    variable imbalance_delay
    variable phase_charge
    variable electrode_capacitance

    foreach name {time current vcap sign unsign} {
        set $name [table::column $table $name]
    }
    set anodic [high_interval $time $sign $level]
    set cathodic [high_interval $time $unsign $level]
    if {[lindex $cathodic 0] <= [lindex $anodic 1]} {
        error "UNSIGN rises before SIGN falls"
    }

    # Take the first phase as drawn from E1 to E2 and the second reversed
    lassign [extremes $time $current [expr {[lindex $anodic 0] + $flat_top_delay}] [lindex $anodic 1]] low high
    dict set figures anodic_low_ma [expr {$low * 1e3}]
    dict set figures anodic_high_ma [expr {$high * 1e3}]
    set reversed [lmap value $current {expr {-$value}}]
    lassign [extremes $time $reversed [expr {[lindex $cathodic 0] + $flat_top_delay}] [lindex $cathodic 1]] low high
    dict set figures cathodic_low_ma [expr {$low * 1e3}]
    dict set figures cathodic_high_ma [expr {$high * 1e3}]

    set residual [value_at $time $vcap [expr {[lindex $cathodic 1] + $imbalance_delay}]]
    dict set figures imbalance_pct [expr {abs($residual) * $electrode_capacitance / $phase_charge * 100.0}]
    return $figures
}

# Read code and current from the last two fields of each line
proc stim::read_codes {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set file [open $path r]
    set lines [split [string trim [read $file]] \n]
    close $file
    set currents [dict create]
    set row 0
    foreach line $lines {
        incr row
        if {[llength $line] < 2} {
            error "$path line $row: expected a code and a current"
        }
        lassign [lrange $line end-1 end] code current
        if {![table::is_number $code] || ![table::is_number $current]} {
            error "$path line $row: not a number"
        }
        if {$code != round($code) || $code < 0 || $code > 31} {
            error "$path line $row: no such code: $code"
        }
        set code [expr {int(round($code))}]
        if {[dict exists $currents $code]} {
            error "$path line $row: code $code appears twice"
        }
        dict set currents $code $current
    }
    set list {}
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $currents $code]} {
            error "$path: code $code is missing"
        }
        lappend list [dict get $currents $code]
    }
    return $list
}

# DNL of every step and endpoint INL of every code, in LSB
#
# The DNL list starts at code 1, the step from code 0, and the INL list at
# code 0.
proc stim::code_errors {currents} {
    set last [expr {[llength $currents] - 1}]
    if {$last < 1} {
        error "need at least two codes"
    }
    set zero [lindex $currents 0]
    set lsb [expr {([lindex $currents end] - $zero) / $last}]
    if {$lsb <= 0} {
        error "full scale does not exceed code 0"
    }
    set dnl {}
    set inl {0.0}
    for {set code 1} {$code <= $last} {incr code} {
        lappend dnl [expr {([lindex $currents $code] - [lindex $currents [expr {$code - 1}]]) / $lsb - 1.0}]
        lappend inl [expr {([lindex $currents $code] - $zero) / $lsb - $code}]
    }
    return [dict create lsb $lsb dnl $dnl inl $inl]
}

# Largest DNL and endpoint INL in LSB
proc stim::linearity {currents} {
    set errors [code_errors $currents]
    set dnl 0.0
    set inl 0.0
    foreach step [dict get $errors dnl] {
        set dnl [expr {max($dnl, abs($step))}]
    }
    foreach deviation [dict get $errors inl] {
        set inl [expr {max($inl, abs($deviation))}]
    }
    return [dict create dnl_lsb $dnl inl_lsb $inl lsb_ua [expr {[dict get $errors lsb] * 1e6}]]
}

proc stim::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Run one measurement on a file in the run folder
proc stim::main {argv} {
    lassign $argv command path
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    switch -- $command {
        pulse {
            if {$path eq ""} { set path [file join $folder stim_pulse.dat] }
            if {![info exists ::env(SIGNOFF_VDD)]} {
                error "SIGNOFF_VDD is not set"
            }
            puts "stim: reading $path"
            print [pulse_figures [table::load $path] [expr {$::env(SIGNOFF_VDD) / 2.0}]]
        }
        linearity {
            if {$path eq ""} { set path [file join $folder dac_linearity.dat] }
            puts "stim: reading $path"
            set figures [linearity [read_codes $path]]
            print [dict remove $figures lsb_ua]
            puts [format "stim: LSB %.3f uA" [dict get $figures lsb_ua]]
        }
        default {
            error "usage: stim.tcl pulse|linearity ?file?"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stim::main $argv} message]} {
        puts stderr "stim: $message"
        exit 1
    }
}
