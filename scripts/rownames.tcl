# Pixel names in the row's netlists

namespace eval rownames {
    variable slice_pixels 8
    variable slices 6
    variable row_pixels 50

    # Units must add up to the schematic's width and length within this share
    variable size_tolerance 0.01
}

# Logical lines of a SPICE text, continuations joined and comments dropped
proc rownames::lines {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "continuation line with no line before it: $line"
            }
            lset result end "[lindex $result end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend result $line
    }
    return $result
}

# Name, nodes, model and sizes of one element line
#
# Only the words before the first parameter are positional. Quoted
# expressions after it can hold spaces, so only plain values are read.
proc rownames::element {line} {
    set words [regexp -all -inline {\S+} $line]
    set positional {}
    foreach word $words {
        if {[string first = $word] >= 0} {
            break
        }
        lappend positional [string tolower $word]
    }
    set sizes [dict create]
    foreach {- key value} [regexp -all -inline -nocase {(?:^|\s)(w|l|m|mult|nf)=([^\s'"{}]+)} $line] {
        dict set sizes [string tolower $key] $value
    }
    return [dict create name [lindex $positional 0] nodes [lrange $positional 1 end-1] \
        model [lindex $positional end] sizes $sizes]
}

# Subcircuits of a netlist by lower-case name, each with its ports and elements
proc rownames::subcircuits {text} {
    set found [dict create]
    set inside ""
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside ne ""} {
                error "subcircuit [lindex $words 1] starts inside $inside"
            }
            set inside [string tolower [lindex $words 1]]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0 && [string tolower $word] ne "params:"} {
                    lappend ports [string tolower $word]
                }
            }
            set elements {}
            set body {}
        } elseif {$first eq ".ends"} {
            if {$inside eq ""} {
                error ".ends outside a subcircuit"
            }
            set part [dict create ports $ports elements $elements body [string tolower [join $body \n]]]
            if {[dict exists $found $inside]} {
                if {[dict get $found $inside body] ne [dict get $part body]} {
                    error "$inside is defined twice, in different ways"
                }
            } else {
                dict set found $inside $part
            }
            set inside ""
        } elseif {$inside ne ""} {
            lappend body [join $words]
            if {[string index $first 0] ne "."} {
                lappend elements [element $line]
            }
        }
    }
    if {$inside ne ""} {
        error "subcircuit $inside has no .ends"
    }
    return $found
}

# Netlist text with each repeat of a subcircuit taken out
#
# signoff writes a cell's schematic with every subcircuit under it, so a
# slice schematic brings a second pixel. ngspice keeps the first and warns.
# A repeat that differs from the first is an error.
proc rownames::unique {text} {
    subcircuits $text
    set kept {}
    set seen {}
    set block {}
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$name eq "" && $first ne ".subckt"} {
            lappend kept $line
            continue
        }
        if {$first eq ".subckt"} {
            set name [string tolower [lindex $words 1]]
        }
        lappend block $line
        if {$first eq ".ends"} {
            if {$name ni $seen} {
                lappend kept {*}$block
                lappend seen $name
            }
            set block {}
            set name ""
        }
    }
    return [join $kept \n]
}

# Names of a row's cells: whether the slice is flat, the pixel's devices and,
# for a flat slice, the slice nets of each pixel and the extracted units
#
# A flat slice takes its pixels' port nets from the slice schematic, whose
# instance xpK names pixel K's own nets xpK_<net> in the extraction.
proc rownames::view {netlist schematic} {
    variable slice_pixels
    set parts [subcircuits $netlist]
    foreach name {slice8 pixel} {
        if {![dict exists $parts $name]} {
            error "the netlist holds no $name"
        }
    }

    # Read the pixel's kit devices
    set devices [dict create]
    foreach element [dict get $parts pixel elements] {
        if {[string match sky130_fd_pr__* [dict get $element model]]} {
            dict set devices [dict get $element name] $element
        }
    }
    if {![dict size $devices]} {
        error "the pixel holds no kit device"
    }
    set view [dict create devices $devices]

    # Tell a hierarchical slice from a flat one
    set instances 0
    foreach element [dict get $parts slice8 elements] {
        if {[dict get $element model] eq "pixel"} {
            incr instances
        }
    }
    if {$instances == $slice_pixels} {
        return [dict set view flat 0]
    }
    if {$instances != 0} {
        error "slice8 holds $instances pixels, expected $slice_pixels or a flat extraction"
    }
    dict set view flat 1

    # Map each pixel's ports to the slice's nets
    set slice [subcircuits $schematic]
    if {![dict exists $slice slice8]} {
        error "the slice schematic holds no slice8"
    }
    set ports [dict get $parts pixel ports]
    set places [dict create]
    foreach element [dict get $slice slice8 elements] {
        if {[dict get $element model] ne "pixel"} {
            continue
        }
        if {![regexp {^xp([0-9]+)$} [dict get $element name] -> place] \
                || $place < 1 || $place > $slice_pixels} {
            error "the slice schematic has a pixel named [dict get $element name]"
        }
        if {[llength [dict get $element nodes]] != [llength $ports]} {
            error "xp$place has [llength [dict get $element nodes]] nodes, the pixel [llength $ports] ports"
        }
        set map [dict create]
        foreach port $ports net [dict get $element nodes] {
            dict set map $port $net
        }
        dict set places $place $map
    }
    if {[dict size $places] != $slice_pixels} {
        error "the slice schematic holds [dict size $places] pixels, expected $slice_pixels"
    }
    dict set view places $places
    dict set view slice_ports [dict get $slice slice8 ports]

    # Keep the extracted kit devices
    set units {}
    foreach element [dict get $parts slice8 elements] {
        if {[string match sky130_fd_pr__* [dict get $element model]]} {
            lappend units $element
        }
    }
    return [dict set view units $units]
}

# Instance path of a pixel in row50
proc rownames::instance {prefix pixel} {
    variable slice_pixels
    variable slices
    variable row_pixels
    if {![string is integer -strict $pixel] || $pixel < 1 || $pixel > $row_pixels} {
        error "pixel $pixel outside 1 to $row_pixels"
    }
    if {$pixel > $slices * $slice_pixels} {
        return $prefix.xp$pixel
    }
    set slice [expr {($pixel - 1) / $slice_pixels + 1}]
    set place [expr {($pixel - 1) % $slice_pixels + 1}]
    return $prefix.xs$slice.xp$place
}

# Node of a pixel's net, as ngspice names it
#
# In a flat slice a pixel's port is a slice net. One that is also a port of
# the slice has no name inside it, so it must be probed from the row.
proc rownames::node {view prefix pixel net} {
    set path [instance $prefix $pixel]
    set net [string tolower $net]
    if {![dict get $view flat] || ![regexp {^(.*\.xs[0-9]+)\.xp([0-9]+)$} $path -> slice place]} {
        return $path.$net
    }
    set map [dict get $view places $place]
    if {![dict exists $map $net]} {
        return ${slice}.xp${place}_$net
    }
    set outer [dict get $map $net]
    if {$outer in [dict get $view slice_ports]} {
        error "net $net of pixel $pixel is the slice port $outer, which has no name inside the slice"
    }
    return $slice.$outer
}

# Plain size of an element, or the default where it gives none
proc rownames::size {sizes key default what} {
    if {![dict exists $sizes $key]} {
        return $default
    }
    set value [dict get $sizes $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "$what has $key=$value, not a plain size"
    }
    return $value
}

# Kit devices that carry one pixel device, as ngspice names them
#
# In a flat slice these are every extracted unit with the device's model,
# gate, bulk and the same two channel ends, whichever end Magic calls the
# drain (ngspice gives [id] the same sign either way round). Their widths
# must add up to the schematic's W times mult, at its L, so that a missing
# unit or one of another device can't pass.
proc rownames::units {view prefix pixel device} {
    variable size_tolerance
    set device [string tolower $device]
    set devices [dict get $view devices]
    if {![dict exists $devices $device]} {
        error "the pixel has no device $device"
    }
    set wanted [dict get $devices $device]
    set model [dict get $wanted model]
    set path [instance $prefix $pixel]
    if {![dict get $view flat] || ![regexp {^(.*\.xs[0-9]+)\.xp([0-9]+)$} $path -> slice place]} {
        return [list "@m.$path.$device.m$model"]
    }

    # Rename the pixel's nets into the slice's
    set map [dict get $view places $place]
    set signatures [dict create]
    dict for {name element} $devices {
        if {[llength [dict get $element nodes]] == 4} {
            dict lappend signatures [signature $element $map $place] $name
        }
    }
    set signature [signature $wanted $map $place]
    if {[llength [dict get $signatures $signature]] > 1} {
        error "pixel devices [join [dict get $signatures $signature] { and }] share their\
            terminals, so the extraction cannot tell them apart"
    }

    # Collect the units and check their size
    set what "pixel $pixel's $device"
    set sizes [dict get $wanted sizes]
    set width [expr {[size $sizes w 0 $what] * [size $sizes mult [size $sizes m 1 $what] $what]}]
    set length [size $sizes l 0 $what]
    if {$width == 0 || $length == 0} {
        error "$what has no W or L in the schematic"
    }
    set found {}
    set total 0.0
    foreach unit [dict get $view units] {
        if {[dict get $unit model] ne $model || [llength [dict get $unit nodes]] != 4 \
                || [signature $unit {} {}] ne $signature} {
            continue
        }
        set name "unit [dict get $unit name]"
        set sizes [dict get $unit sizes]
        set unit_length [size $sizes l 0 $name]
        if {abs($unit_length - $length) > $size_tolerance * $length} {
            error "$name of $what has L=$unit_length, the schematic L=$length"
        }
        set total [expr {$total + [size $sizes w 0 $name] * [size $sizes m [size $sizes mult 1 $name] $name]}]
        lappend found "@m.$slice.[dict get $unit name].m$model"
    }
    if {![llength $found]} {
        error "the extraction holds no unit of $what"
    }
    if {abs($total - $width) > $size_tolerance * $width} {
        error "the units of $what add up to W=$total, the schematic to $width"
    }
    return $found
}

# Model, gate, bulk and the two channel ends of a device, in the slice's nets
#
# A pixel's port takes the slice net that the map gives, and its own net n
# becomes xpK_n. Without a map the nodes are taken as they are.
proc rownames::signature {element map place} {
    set nets {}
    foreach node [dict get $element nodes] {
        if {$map eq ""} {
            lappend nets $node
        } elseif {[dict exists $map $node]} {
            lappend nets [dict get $map $node]
        } else {
            lappend nets xp${place}_$node
        }
    }
    if {[llength $nets] != 4} {
        error "device [dict get $element name] has [llength $nets] nodes, expected 4"
    }
    lassign $nets drain gate source bulk
    return [list [dict get $element model] $gate $bulk [lsort [list $drain $source]]]
}
