# Design-review case runner

namespace eval case {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The specification's corners
    variable corners {
        tt      {process tt vdd 1.8  vddh 3.3   temp 37}
        ss_cold {process ss vdd 1.62 vddh 3.135 temp 10}
        ff_hot  {process ff vdd 1.98 vddh 3.465 temp 45}
    }
}

# Header of a deck at one corner, with the pixel cells
proc case::header {title corner} {
    variable root
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner"
    }
    set values [dict get $corners $corner]
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list $title \
        ".lib $kit [dict get $values process]" \
        ".temp [dict get $values temp]" \
        ".param vdd=[dict get $values vdd] vddh=[dict get $values vddh]" \
        ".option gmin=1e-15 abstol=1e-15 chgtol=1e-17"]
    foreach cell {pixel vfgen} {
        lappend lines ".include [file join $root build schematic $cell.spice]"
    }
    return [join $lines \n]
}

# Deck of one case at one corner
proc case::deck {name corner} {
    variable root
    variable corners
    set source [file join $root benches cases $name.sp]
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set body [join [lrange $lines 1 end] \n]
    set header [header [lindex $lines 0] $corner]
    set half [expr {[dict get $corners $corner vdd] / 2.0}]
    set body [string map [list "{vdd/2}" $half] $body]
    return "$header\n$body"
}

# Run a deck in its own folder and return the log
proc case::simulate {dir name text} {
    file mkdir $dir
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    if {[catch {exec sh -c "cd \"$dir\" && ngspice -b $name.sp" > $log 2>@1} message]} {
        error "ngspice failed on $name: $message (see $log)"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|failed!).*$} $output line]} {
        error "$name: $line (see $log)"
    }
    return $output
}

# Run one case and return its figures
proc case::run {name corner} {
    variable root
    set dir [file join $root build cases $name $corner]
    set output [simulate $dir run [deck $name $corner]]
    set figures [regexp -all -inline -line {^(\w+) = (\S+)$} $output]
    if {![llength $figures]} {
        error "$name at $corner printed no figure (see [file join $dir run.log])"
    }
    set result {}
    foreach {- figure value} $figures {
        dict set result $figure $value
    }
    return $result
}

proc case::main {argv} {
    variable corners
    if {[llength $argv] < 1} {
        error "usage: tclsh case.tcl NAME ?CORNER ...?"
    }
    set names [lassign $argv name]
    if {![llength $names]} {
        set names [dict keys $corners]
    }
    foreach corner $names {
        puts "running $name at $corner"
        dict for {figure value} [run $name $corner] {
            puts "$name $corner $figure = $value"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {case::main $::argv} message]} {
        puts stderr "case: $message"
        exit 1
    }
}
