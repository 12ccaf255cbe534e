# Row model against the transistor row

source [file join [file dirname [file normalize [info script]]] rowbench.tcl]

namespace eval profile {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Light of each range in A, as the row benches use it
    variable ranges {
        bright {range 1 lit 25e-9 unlit 10e-12}
        dim    {range 0 lit 10e-12 unlit 0}
    }

    # B held at the inverter's trip while the copies are read
    variable trip 0.75

    # Code of the transistor row, which H does not see
    variable row_code 15

    # Vertical conductance of the model's H in its pseudo-voltage, in S
    variable g_unit 1e-9

    variable pixels 50
}

# Lines of one range's bias generator, and the bias nets it drives
proc profile::bias_lines {range setting} {
    set level [expr {[dict get $setting range] ? "{vdd}" : 0}]
    set bias "vf_$range vg_$range va_$range vb_$range vfl_$range vbl_$range vbh_$range"
    set lines [list "iref_$range vpwr iref_$range 10n" "vrange_$range range_$range 0 $level" \
        "xbias_$range iref_$range range_$range $bias vpwr 0 vfgen"]
    return [list $bias $lines]
}

# Control lines that read a pixel's device currents, and the fields that print them
#
# Each current becomes a vector named after its label and the pixel's name.
proc profile::current_lines {name labels} {
    set devices [dict create \
        iso xmp2.msky130_fd_pr__pfet_01v8 injected xmp3.msky130_fd_pr__pfet_01v8 \
        lateral xms.msky130_fd_pr__pfet_01v8 vertical xmv.msky130_fd_pr__pfet_01v8 \
        smoothed xmn2.msky130_fd_pr__nfet_g5v0d10v5 unit xmt0.msky130_fd_pr__nfet_g5v0d10v5 \
        floor xmfl.msky130_fd_pr__nfet_01v8]
    set lines {}
    set fields {}
    foreach label $labels {
        lappend lines "let ${label}_$name = abs(@m.x$name.[dict get $devices $label]\[id\])"
        lappend fields "$label \$&${label}_$name"
    }
    return [list $lines [join $fields]]
}

# Lines of the block deck: the bias generator and a pair of pixels per range
#
# The lit pixel's lateral joins it to the unlit one, whose own lateral is
# shorted as at the row's end, so that Ms works between two H nodes as in
# the row, where the bright range's VF takes it out of weak inversion.
proc profile::block_deck {header cells} {
    variable ranges
    variable trip
    set lines [list "* Pixel and bias blocks for the row model" $header $cells \
        "vsupply vpwr 0 {vdd}" "vtrim trim 0 0"]
    set control [list ".control" "set num_threads=1" "op"]
    dict for {range setting} $ranges {
        lassign [bias_lines $range $setting] bias bias_lines
        lappend lines {*}$bias_lines
        foreach light {lit unlit} {
            set name ${light}_$range
            set current [expr {[dict get $setting $light] + $::rowbench::dark_current}]
            lappend lines "ipd_$name pd_$name 0 dc $current" "vb_$name x$name.b 0 $trip" \
                "x$name pd_$name h_$name h_unlit_$range edge_$name trim trim trim trim $bias vpwr 0 pixel"

            # Print the device currents of the pixel
            lassign [current_lines $name {iso injected lateral vertical smoothed unit floor}] \
                lets fields
            lappend control {*}$lets "echo \"block $name photo $current $fields\""
        }
    }
    lappend lines {*}$control ".endc" ".end"
    return [join $lines \n]
}

# Block currents from a log, by block name and label
proc profile::block_currents {log} {
    variable ranges
    if {[rowbench::fallbacks $log]} {
        error "the blocks' operating point came from the transient fallback, not from DC"
    }
    set result [dict create]
    foreach {- name fields} [regexp -all -inline -line {^block (\S+) (.*)$} $log] {
        if {[dict exists $result $name]} {
            error "block $name is printed twice"
        }
        set values [dict create]
        foreach {label value} [regexp -all -inline {\S+} $fields] {
            if {![string is double -strict $value]} {
                error "block $name has a $label current that is not a number: $value"
            }
            dict set values $label $value
        }
        foreach label {photo iso injected lateral vertical smoothed unit floor} {
            if {![dict exists $values $label]} {
                error "block $name has no $label current"
            }
            if {[dict get $values $label] < 0} {
                error "block $name has a negative $label current"
            }
            if {$label in {photo vertical smoothed} && [dict get $values $label] == 0} {
                error "block $name has no $label current to divide by"
            }
        }
        dict set result $name $values
    }
    dict for {range -} $ranges {
        foreach light {lit unlit} {
            if {![dict exists $result ${light}_$range]} {
                error "the log has no block ${light}_$range"
            }
        }
    }
    return $result
}

# Model parameters from the block currents
#
# The copy gains, the mirror and the trim step come from the bright lit
# pixel, where the row's profile has its swing. Lambda of each range comes
# from its pair, whose lateral current over the difference of the vertical
# currents is lambda squared, and the floor from its lit pixel.
proc profile::parameters {blocks} {
    set bright [dict get $blocks lit_bright]
    set parameters [dict create \
        gain_iso [expr {[dict get $bright iso] / [dict get $bright photo]}] \
        gain_h [expr {[dict get $bright injected] / [dict get $bright photo]}] \
        gain_smt [expr {[dict get $bright smoothed] / [dict get $bright vertical]}] \
        trim_step [expr {[dict get $bright unit] / [dict get $bright smoothed]}]]
    foreach range {bright dim} {
        set lit [dict get $blocks lit_$range]
        set unlit [dict get $blocks unlit_$range]
        set difference [expr {[dict get $lit vertical] - [dict get $unlit vertical]}]
        if {$difference <= 0} {
            error "the $range pair has no more vertical current in its lit pixel"
        }
        dict set parameters lambda_$range [expr {sqrt([dict get $lit lateral] / $difference)}]
        dict set parameters floor_$range [dict get $lit floor]
    }
    return $parameters
}

# Name of a pixel's H node in the row deck
#
# The first pixel of a slice and pixels 49 and 50 have H on a net of the
# row itself, the others on a net inside their slice.
proc profile::h_node {view pixel} {
    if {$pixel > 48 || ($pixel - 1) % 8 == 0} {
        return xrow.h$pixel
    }
    return [rownames::node $view xrow $pixel h]
}

# Lines of the transistor row: the bright bar, its vertical currents and H printed
proc profile::row_deck {header} {
    variable ranges
    variable row_code
    set setting [dict get $ranges bright]
    set view [dict get [rowbench::cells] view]
    set control {op}
    for {set pixel 1} {$pixel <= 50} {incr pixel} {
        set units {}
        foreach unit [rownames::units $view xrow $pixel xmv] {
            lappend units "abs($unit\[id\])"
        }
        lappend control "let vertical$pixel = [join $units { + }]" \
            "echo \"vertical $pixel \$&vertical$pixel\"" \
            "echo \"node $pixel \$&v([h_node $view $pixel])\""
    }
    set currents [rowbench::currents bar [dict get $setting lit] [dict get $setting unlit] 50]
    return [rowbench::deck "Transistor row, bright bar" $header $currents $setting \
        $row_code $control {}]
}

# Lines of the model row: the same bar, the vertical currents from H
proc profile::model_deck {osdi parameters} {
    variable root
    variable ranges
    variable pixels
    variable g_unit
    set setting [dict get $ranges bright]
    set card ".model pixel_model akeril_pixel g_unit=$g_unit"
    dict for {name value} $parameters {
        append card " $name=$value"
    }
    set lines [list "* Model row, bright bar" \
        [rowbench::slurp [file join $root model row50_model.spice]] $card \
        "vsupply vpwr 0 1.8" "vrange range 0 1.8" "vtrim trim 0 0"]
    set currents [rowbench::currents bar [dict get $setting lit] [dict get $setting unlit] $pixels]
    set pds {}
    set edges {}
    set pixel 0
    foreach current $currents {
        incr pixel
        lappend lines "ipd$pixel pd$pixel 0 dc $current"
        lappend pds pd$pixel
        lappend edges edge$pixel
    }
    lappend lines "xrow $pds $edges trim trim trim trim range vpwr 0 row50_model" \
        ".control" "pre_osdi $osdi" "set num_threads=1" "op"
    for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
        lappend lines "echo \"vertical $pixel \$&v(xrow.h$pixel)\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Values of one kind printed for every pixel, as "KIND PIXEL VALUE", in pixel order
proc profile::per_pixel {log kind what} {
    variable pixels
    set result [dict create]
    foreach {- pixel value} [regexp -all -inline -line "^$kind (\\d+) (\\S+)\$" $log] {
        if {![string is double -strict $value]} {
            error "the $what of pixel $pixel is not a number: $value"
        }
        if {[dict exists $result $pixel]} {
            error "pixel $pixel is printed twice"
        }
        dict set result $pixel $value
    }
    set values {}
    for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
        if {![dict exists $result $pixel]} {
            error "the log has no $what for pixel $pixel"
        }
        lappend values [dict get $result $pixel]
    }
    return $values
}

# Vertical current of each pixel from a log, in pixel order
#
# scale turns the printed value into amperes: 1 for the transistor row,
# the model's g_unit for its pseudo-voltages.
proc profile::verticals {log scale} {
    lmap value [per_pixel $log vertical "vertical current"] {expr {$value * $scale}}
}

# H voltage of each pixel from a log, in pixel order
proc profile::nodes {log} {
    per_pixel $log node "H voltage"
}

# Model currents as H voltages, through the transistor row's own pairs
#
# Each model current is placed on the transistors' curve of H against the
# logarithm of the vertical current, straight between neighbouring pairs
# and extended from the end pairs.
proc profile::as_voltages {currents voltages model} {
    set pairs {}
    foreach current $currents voltage $voltages {
        if {$current <= 0} {
            error "a vertical current of $current has no logarithm"
        }
        lappend pairs [list [expr {log($current)}] $voltage]
    }
    set pairs [lsort -real -index 0 $pairs]
    set last [expr {[llength $pairs] - 2}]
    set result {}
    foreach value $model {
        if {$value <= 0} {
            error "a model current of $value has no logarithm"
        }
        set x [expr {log($value)}]
        set index 0
        while {$index < $last && $x > [lindex $pairs $index+1 0]} {
            incr index
        }
        lassign [lindex $pairs $index] x0 y0
        lassign [lindex $pairs $index+1] x1 y1
        lappend result [expr {$x1 == $x0 ? $y0 : $y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
    }
    return $result
}

# Largest difference of two profiles as a share of the reference's swing, in %
proc profile::error_pct {reference model} {
    if {[llength $reference] != [llength $model] || ![llength $reference]} {
        error "profiles of [llength $reference] and [llength $model] pixels"
    }
    set low [tcl::mathfunc::min {*}$reference]
    set high [tcl::mathfunc::max {*}$reference]
    set swing [expr {$high - $low}]
    if {$swing <= 0} {
        error "the reference profile has no swing"
    }
    set worst 0.0
    foreach expected $reference value $model {
        set worst [expr {max($worst, abs($value - $expected))}]
    }
    return [expr {100.0 * $worst / $swing}]
}

# Compile the model into the run folder
proc profile::compile {dir} {
    variable root
    if {[auto_execok openvaf] eq ""} {
        error "openvaf is not on the PATH"
    }
    set osdi [file join $dir akeril_pixel.osdi]
    file delete $osdi
    if {[catch {exec openvaf [file join $root model akeril_pixel.va] -o $osdi 2>@1} message]} {
        error "openvaf failed: $message"
    }
    if {![file exists $osdi]} {
        error "openvaf wrote no $osdi"
    }
    return $osdi
}

proc profile::main {} {
    variable pixels
    variable g_unit
    set dir [rowbench::env SIGNOFF_DIR]
    set header [rowbench::slurp [rowbench::env SIGNOFF_HEADER]]
    set osdi [compile $dir]
    puts "model compiled: $osdi"

    # Run the blocks and read the model's parameters
    set cells [dict get [rowbench::cells] text]
    set blocks [block_currents [rowbench::simulate blocks [block_deck $header $cells]]]
    set parameters [parameters $blocks]
    dict for {name value} $parameters {
        puts "$name = [format %.5g $value]"
    }

    # Run both rows on the bright bar
    set row [rowbench::solve row [row_deck $header]]
    if {[rowbench::fallbacks $row]} {
        error "the transistor row's operating point came from the transient fallback"
    }
    set transistor [verticals $row 1.0]
    set model_log [rowbench::simulate model [model_deck $osdi $parameters]]
    set model [verticals $model_log $g_unit]

    # Compare them
    for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
        puts [format "profile %d %.6e %.6e" $pixel [lindex $transistor $pixel-1] \
            [lindex $model $pixel-1]]
    }
    puts "error_pct = [format %.3f [error_pct $transistor $model]]"

    # Show the same comparison on H's voltage, which gates nothing
    set voltages [nodes $row]
    puts "h_error_pct = [format %.3f [error_pct $voltages [as_voltages $transistor $voltages $model]]]"
    rowbench::report_cpu
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {profile::main} message]} {
        puts stderr "model_profile: $message"
        exit 1
    }
}
