# Datasheet plot data

source [file join [file dirname [file normalize [info script]]] stim.tcl]
source [file join [file dirname [file normalize [info script]]] system.tcl]

namespace eval plotdata {
    variable usage "usage: tclsh plotdata.tcl edges BRIGHT DIM VDD OUT | pulse FILE OUT | dac FILE OUT\
        | profile LOG OUT"
    variable pixels 50
}

proc plotdata::number {text what} {
    if {![table::is_number $text]} {
        error "$what is not a number: $text"
    }
    return $text
}

# Intervals in which each pixel's EDGE stands above half the supply
#
# An interval runs from the first row above the level to the first row
# below it, and one still open at the end closes on the last row. The
# result holds pixel, start and end in s, one interval a list.
proc plotdata::edge_intervals {path vdd} {
    variable pixels
    set level [expr {0.5 * [number $vdd supply]}]
    set data [table::load $path]
    if {![dict get $data ascending]} {
        error "$path: time decreases"
    }
    set times [lindex [dict get $data columns] 0]
    set intervals {}
    set pixel 0
    foreach name [table::pixels $data $pixels] {
        incr pixel
        set start ""
        foreach time $times value [table::column $data $name] {
            if {$value > $level && $start eq ""} {
                set start $time
            } elseif {$value <= $level && $start ne ""} {
                lappend intervals [list $pixel $start $time]
                set start ""
            }
        }
        if {$start ne ""} {
            lappend intervals [list $pixel $start [lindex $times end]]
        }
    }
    return [list $intervals [lindex $times end]]
}

# Electrode current in mA against time in us
proc plotdata::pulse_rows {path} {
    set data [table::load $path]
    if {![dict get $data ascending]} {
        error "$path: time decreases"
    }
    set rows {}
    foreach time [table::column $data time] current [table::column $data current] {
        lappend rows [list [expr {1e6 * $time}] [expr {1e3 * $current}]]
    }
    return $rows
}

# Current in mA, DNL and endpoint INL in LSB at every code
#
# Code 0 has no step below it, so its DNL is written as NaN, which gnuplot
# leaves out.
proc plotdata::dac_rows {path} {
    set currents [stim::read_codes $path]
    set errors [stim::code_errors $currents]
    set rows {}
    set code 0
    foreach current $currents dnl [list NaN {*}[dict get $errors dnl]] inl [dict get $errors inl] {
        lappend rows [list $code [expr {1e3 * $current}] $dnl $inl]
        incr code
    }
    return $rows
}

# Profile lines of the model_profile log: pixel, transistors and model in nA
proc plotdata::profile_rows {path} {
    variable pixels
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set found [dict create]
    set row 0
    foreach line $lines {
        incr row
        if {![regexp {^profile\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$path:$row: expected profile K TRANSISTOR MODEL"
        }
        lassign $fields -> pixel transistor model
        if {![regexp {^[0-9]+$} $pixel] || [scan $pixel %d] < 1 || [scan $pixel %d] > $pixels} {
            error "$path:$row: no such pixel: $pixel"
        }
        number $transistor "$path:$row: transistor current"
        number $model "$path:$row: model current"
        set pixel [scan $pixel %d]
        if {[dict exists $found $pixel]} {
            error "$path:$row: pixel $pixel appears twice"
        }
        dict set found $pixel [list [expr {1e9 * $transistor}] [expr {1e9 * $model}]]
    }
    set rows {}
    for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
        if {![dict exists $found $pixel]} {
            error "$path: no profile line for pixel $pixel"
        }
        lappend rows [list $pixel {*}[dict get $found $pixel]]
    }
    return $rows
}

proc plotdata::format_row {row} {
    join [lmap value $row {
        if {[string equal $value NaN]} { set value } else { format %.6g $value }
    }] " "
}

# Write rows under a header line of names
proc plotdata::write {path header rows} {
    set channel [open $path.tmp w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [format_row $row]
    }
    close $channel
    file rename -force $path.tmp $path
}

# Write the EDGE intervals of both ranges and the settings of their plot
#
# The data file holds one block a range, bright first, for gnuplot's index.
# The settings file gives each range's judging window and the end of its
# record in ms.
proc plotdata::write_edges {bright dim vdd out} {
    set text ""
    set settings {}
    foreach range {bright dim} path [list $bright $dim] {
        puts "plotdata: EDGE intervals of the $range bar in $path"
        lassign [edge_intervals $path $vdd] intervals last
        if {![llength $intervals]} {
            error "$path: no pixel fires, nothing to plot"
        }
        append text "# $range: pixel start_ms end_ms\n"
        foreach interval $intervals {
            lassign $interval pixel start end
            append text [format_row [list $pixel [expr {1e3 * $start}] [expr {1e3 * $end}]]] \n
        }
        append text \n\n
        foreach name {from to} {
            set time [dict get $system::windows $range $name]
            lappend settings "${range}_$name = [format %.6g [expr {1e3 * $time}]]"
        }
        lappend settings "${range}_end = [format %.6g [expr {1e3 * $last}]]"
        puts "plotdata: [llength $intervals] intervals"
    }
    foreach path [list $out $out.gp] content [list $text [join $settings \n]\n] {
        set channel [open $path.tmp w]
        puts -nonewline $channel $content
        close $channel
        file rename -force $path.tmp $path
    }
}

proc plotdata::main {argv} {
    variable usage
    set command [lindex $argv 0]
    switch -- $command {
        edges {
            if {[llength $argv] != 5} {
                error $usage
            }
            lassign $argv -> bright dim vdd out
            write_edges $bright $dim $vdd $out
            puts "plotdata: wrote $out and $out.gp"
        }
        pulse - dac - profile {
            if {[llength $argv] != 3} {
                error $usage
            }
            lassign $argv -> path out
            puts "plotdata: reading $path"
            switch -- $command {
                pulse { write $out "time_us current_ma" [pulse_rows $path] }
                dac { write $out "code current_ma dnl_lsb inl_lsb" [dac_rows $path] }
                profile { write $out "pixel transistors_na model_na" [profile_rows $path] }
            }
            puts "plotdata: wrote $out"
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plotdata::main $argv} message]} {
        puts stderr "plotdata: $message"
        exit 1
    }
}
