# Parallel units of an extracted netlist

namespace eval merge_units {
    variable usage "usage: tclsh merge_units.tcl EXTRACTED MERGED"
}

# Logical lines, continuations joined
#
# A comment may sit between a line and its continuation, so a continuation
# joins the last line that is not a comment.
proc merge_units::lines {text} {
    set result {}
    set last -1
    foreach line [split $text \n] {
        if {[string index [string trim $line] 0] eq "*"} {
            lappend result $line
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$last < 0} {
                error "continuation line with no line before it: $line"
            }
            lset result $last "[lindex $result $last] [string trim [string range $line 1 end]]"
            continue
        }
        lappend result $line
        set last [expr {[llength $result] - 1}]
    }
    return $result
}

# Value of a SPICE number with its scale suffix
proc merge_units::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f|a)?$} $text -> value suffix]} {
        error "$text is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# Name, nodes, model and parameters of a kit transistor line, or nothing
proc merge_units::transistor {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]] \
            || ![string match sky130_fd_pr__* [lindex $words 5]]} {
        return {}
    }
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "unreadable parameter $word in: $line"
        }
        set key [string tolower $key]
        if {$key in {m mult}} {
            error "unit [lindex $words 0] is already multiplied: $line"
        }
        dict set parameters $key $value
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "unit [lindex $words 0] has no $key: $line"
        }
        number [dict get $parameters $key]
    }
    return [dict create name [lindex $words 0] nodes [lrange $words 1 4] \
        model [lindex $words 5] parameters $parameters]
}

# Cell, model, gate, bulk, both channel ends and the sizes that a group shares
proc merge_units::key {cell unit} {
    lassign [dict get $unit nodes] drain gate source bulk
    set parameters [dict get $unit parameters]
    set sizes {}
    foreach name [lsort [dict keys $parameters]] {
        if {$name ni {ad as pd ps}} {
            lappend sizes $name=[dict get $parameters $name]
        }
    }
    return [list $cell [dict get $unit model] $gate $bulk [lsort [list $drain $source]] $sizes]
}

# One line for a group of units, areas and perimeters averaged per unit
#
# A unit drawn the other way round has its drain and source swapped, so its
# drain area is counted with the first unit's source area.
proc merge_units::line {units} {
    set first [lindex $units 0]
    lassign [dict get $first nodes] drain gate source bulk
    set given [lsort [lmap name [dict keys [dict get $first parameters]] {
        expr {$name in {ad as pd ps} ? $name : [continue]}
    }]]
    foreach unit $units {
        set own [lsort [lmap name [dict keys [dict get $unit parameters]] {
            expr {$name in {ad as pd ps} ? $name : [continue]}
        }]]
        if {$own ne $given} {
            error "units [dict get $first name] and [dict get $unit name] give different\
                junction sizes ($given against $own)"
        }
    }
    set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
    foreach unit $units {
        set parameters [dict get $unit parameters]
        set swapped [expr {[lindex [dict get $unit nodes] 0] ne $drain}]
        foreach {own other} {ad as pd ps as ad ps pd} {
            set value [expr {[dict exists $parameters $own] ? [number [dict get $parameters $own]] : 0}]
            set name [expr {$swapped ? $other : $own}]
            dict set sums $name [expr {[dict get $sums $name] + $value}]
        }
    }
    set count [llength $units]
    set words [list [dict get $first name] {*}[dict get $first nodes] [dict get $first model]]
    dict for {name value} [dict get $first parameters] {
        if {[dict exists $sums $name]} {
            set value [format %.6g [expr {[dict get $sums $name] / $count}]]
        }
        lappend words $name=$value
    }
    if {$count > 1} {
        lappend words mult=$count m=$count
    }
    return [join $words]
}

# Netlist text with every group of parallel units as one device
proc merge_units::merge {text} {
    set groups [dict create]
    set output {}
    set units 0
    set cell ""
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $words 0]] {
            .subckt {set cell [lindex $words 1]}
            .ends {set cell ""}
        }
        set unit [transistor $line]
        if {$unit eq ""} {
            lappend output [list text $line]
            continue
        }
        incr units
        set key [key $cell $unit]
        if {![dict exists $groups $key]} {
            lappend output [list group $key]
        }
        dict lappend groups $key $unit
    }
    if {!$units} {
        error "the netlist holds no kit transistor"
    }
    set result {}
    foreach item $output {
        lassign $item kind value
        if {$kind eq "text"} {
            lappend result $value
        } else {
            lappend result [line [dict get $groups $value]]
        }
    }
    return [dict create text [join $result \n] units $units devices [dict size $groups]]
}

proc merge_units::main {argv} {
    variable usage
    if {[llength $argv] != 2} {
        error $usage
    }
    lassign $argv source target
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set merged [merge $text]
    set channel [open $target.tmp w]
    puts $channel "* Generated by scripts/merge_units.tcl from $source: parallel units merged"
    puts -nonewline $channel [dict get $merged text]
    close $channel
    file rename -force $target.tmp $target
    puts "merge_units: $source, [dict get $merged units] units into [dict get $merged devices] devices"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {merge_units::main $::argv} message]} {
        puts stderr "merge_units: $message"
        exit 1
    }
}
