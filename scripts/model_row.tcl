# Row model runs

source [file join [file dirname [file normalize [info script]]] model_profile.tcl]

namespace eval modelrow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss_cold ff_hot}
    variable pixels 50
    variable last_code 15
    variable supply 1.8

    # Parameters that model_profile prints, in its order
    variable names {gain_iso gain_h gain_smt trim_step lambda_bright floor_bright lambda_dim floor_dim}

    # Light of each range in A, lit and unlit, as in the row benches
    variable ranges {
        bright {range 1 lit 25e-9 unlit 10e-12}
        dim    {range 0 lit 10e-12 unlit 0}
    }

    # Copy errors of each pixel, in the model's instance parameters
    variable errors {error_iso error_h error_smt}
}

proc modelrow::slurp {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    return [rowbench::slurp $path]
}

proc modelrow::spit {path text} {
    file mkdir [file dirname $path]
    rowbench::spit $path $text
}

# Model parameters printed in a model_profile log
#
# Every parameter must be printed exactly once, as "name = number", with a
# positive value.
proc modelrow::parameters {log} {
    variable names
    set result [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^$name\\s*=.*$" $log]
        if {![llength $lines]} {
            error "the log prints no $name"
        }
        if {[llength $lines] > 1} {
            error "the log prints $name [llength $lines] times"
        }
        if {![regexp "^$name\\s*=\\s*(\\S+)\\s*$" [lindex $lines 0] -> value]} {
            error "unreadable line: [lindex $lines 0]"
        }
        rowbench::number $value $name
        if {$value <= 0} {
            error "$name = $value is not positive"
        }
        dict set result $name $value
    }
    return $result
}

# Log of the bench in a signoff sim folder, for one corner and sample
proc modelrow::bench_log {dir bench corner {sample ""}} {
    set run [expr {$sample eq "" ? $corner : "${corner}_sample_$sample"}]
    set path [file join $dir spec $bench $run command.log]
    if {![file isfile $path]} {
        error "no log of $bench at $corner in $dir (expected $path)"
    }
    return $path
}

# Whether a signoff sim folder holds a log of the bench
proc modelrow::bench_log_exists {dir bench corner {sample ""}} {
    expr {![catch {bench_log $dir $bench $corner $sample}]}
}

# Photocurrent of every pixel, dark current included
#
# lit holds the lit pixels as first-last pairs; every other pixel is unlit.
proc modelrow::currents {lit light dark} {
    variable pixels
    set result [lrepeat $pixels [expr {$dark + $::rowbench::dark_current}]]
    foreach {first last} $lit {
        if {$first < 1 || $last > $pixels || $first > $last} {
            error "lit pixels $first to $last outside 1 to $pixels"
        }
        for {set pixel $first} {$pixel <= $last} {incr pixel} {
            lset result $pixel-1 [expr {$light + $::rowbench::dark_current}]
        }
    }
    return $result
}

# Boundaries of a scene, between each lit and unlit neighbour
proc modelrow::boundaries {currents} {
    set result {}
    for {set pixel 1} {$pixel < [llength $currents]} {incr pixel} {
        if {[lindex $currents $pixel-1] != [lindex $currents $pixel]} {
            lappend result [expr {$pixel + 0.5}]
        }
    }
    return $result
}

# Figures of one sample of firing pixels against the boundaries
#
# Correct means each boundary within one pixel and no false pixel.
proc modelrow::score {firing boundaries} {
    variable pixels
    set figures [edges::figures [list $firing] $boundaries $pixels]
    dict set figures correct [expr {[dict get $figures boundary_error_px] <= 1 \
        && [dict get $figures false_px] == 0}]
    return $figures
}

# Stored code of a search from the fire counts of codes 0 to 15
#
# The first quiet code plus one is stored, at most 15. A search that is
# first quiet at 15, or never quiet, stores 15 and has failed, as in the
# logic.
proc modelrow::trim_code {counts} {
    variable last_code
    if {[llength $counts] != $last_code + 1} {
        error "[llength $counts] fire counts for codes 0 to $last_code"
    }
    set code 0
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 0} {
            error "fire count $count at code $code is not a count"
        }
        if {$count == 0} {
            return [dict create code [expr {min($code + 1, $last_code)}] quiet $code \
                failed [expr {$code == $last_code}]]
        }
        incr code
    }
    return [dict create code $last_code quiet none failed 1]
}

# Pixels whose EDGE is above half the supply
proc modelrow::firing {levels} {
    variable supply
    set result {}
    set pixel 0
    foreach level $levels {
        incr pixel
        if {$level > 0.5 * $supply} {
            lappend result $pixel
        }
    }
    return $result
}

# Control lines that move the row from one state to the next
#
# A state is a dict of currents (one a pixel), code and errors (a dict of
# instance parameters by pixel). Only what differs from the previous state
# is altered, so a sliding bar costs two lines.
proc modelrow::alter_lines {previous state} {
    set lines {}
    set pixel 0
    foreach current [dict get $state currents] {
        incr pixel
        if {![dict exists $previous currents] || [lindex [dict get $previous currents] $pixel-1] != $current} {
            lappend lines "alter ipd$pixel dc = $current"
        }
    }
    if {[dict exists $state errors]} {
        dict for {pixel values} [dict get $state errors] {
            dict for {name value} $values {
                if {![dict exists $previous errors $pixel $name] \
                        || [dict get $previous errors $pixel $name] != $value} {
                    lappend lines "alter n.xrow.npix$pixel $name = $value"
                }
            }
        }
    }
    set code [dict get $state code]
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? 1.8 : 0}]
        if {![dict exists $previous code] || (([dict get $previous code] >> $bit) & 1) != (($code >> $bit) & 1)} {
            lappend lines "alter vtrim$bit dc = $level"
        }
    }
    return $lines
}

# Deck of the model row that solves a list of states, each under its tag
#
# The first state sets the sources; the range is fixed for the deck.
proc modelrow::deck {title osdi parameters range states} {
    variable root
    variable pixels
    variable supply
    variable ranges
    set card ".model pixel_model akeril_pixel g_unit=$::profile::g_unit"
    dict for {name value} $parameters {
        append card " $name=$value"
    }
    set level [expr {[dict get $ranges $range range] ? $supply : 0}]
    set lines [list "* $title" [slurp [file join $root model row50_model.spice]] $card \
        "vsupply vpwr 0 $supply" "vrange range 0 $level"]
    set first [lindex $states 1]
    set pds {}
    set edges {}
    set pixel 0
    foreach current [dict get $first currents] {
        incr pixel
        lappend lines "ipd$pixel pd$pixel 0 dc $current"
        lappend pds pd$pixel
        lappend edges edge$pixel
    }
    if {$pixel != $pixels} {
        error "$pixel photocurrents for a row of $pixels"
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vtrim$bit trim$bit 0 0"
    }
    lappend lines "xrow $pds $edges trim0 trim1 trim2 trim3 range vpwr 0 row50_model" \
        ".control" "pre_osdi $osdi" "set num_threads=1"

    # Solve each state and print its EDGE levels
    #
    # Each op is dropped once printed, because ngspice keeps every one as a
    # plot and slows down as they pile up (70 times over 1620 states).
    set values {}
    for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
        lappend values "\$&v(edge$pixel)"
    }
    set previous [dict create code 0]
    foreach {tag state} $states {
        if {[regexp {\s} $tag]} {
            error "state tag \"$tag\" holds a space"
        }
        lappend lines {*}[alter_lines $previous $state] "op" "echo \"levels $tag [join $values]\"" \
            "destroy all"
        set previous [dict merge $previous $state]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# EDGE levels of a log by tag, every tag of the states exactly once
proc modelrow::levels {log tags} {
    variable pixels
    set found [dict create]
    foreach {- tag fields} [regexp -all -inline -line {^levels (\S+) (.*)$} $log] {
        if {[dict exists $found $tag]} {
            error "state $tag is printed twice"
        }
        set values [regexp -all -inline {\S+} $fields]
        if {[llength $values] != $pixels} {
            error "state $tag has [llength $values] levels, expected $pixels"
        }
        foreach value $values {
            rowbench::number $value "an EDGE level of state $tag"
        }
        dict set found $tag $values
    }
    foreach tag $tags {
        if {![dict exists $found $tag]} {
            error "the log has no levels of state $tag"
        }
    }
    if {[dict size $found] != [llength $tags]} {
        error "the log has [dict size $found] states, expected [llength $tags]"
    }
    return $found
}

# Run one model deck in a folder and return its log and CPU seconds
proc modelrow::simulate {dir name text} {
    file mkdir $dir
    set deck [file join $dir $name.sp]
    spit $deck $text
    set script "cd \"$dir\" && { ngspice -b $name.sp > $name.log 2>&1; status=\$?;\
        times > $name.times; exit \$status; }"
    if {[catch {exec sh -c $script} message]} {
        error "ngspice failed on $name: $message (see [file join $dir $name.log])"
    }
    set log [slurp [file join $dir $name.log]]
    if {[regexp -line {^.*(Error|error:|failed!|Timestep too small|singular).*$} $log line]} {
        error "ngspice reported a problem in $name: $line"
    }
    if {[rowbench::fallbacks $log]} {
        error "an operating point of $name came from the transient fallback"
    }
    return [list $log [rowbench::cpu_seconds [slurp [file join $dir $name.times]]]]
}

# Solve states on the model row and return their firing pixels by tag
proc modelrow::solve {dir name osdi parameters range states} {
    set tags [dict keys $states]
    lassign [simulate $dir $name [deck "Row model, $name" $osdi $parameters $range $states]] log cpu
    set result [dict create]
    dict for {tag values} [levels $log $tags] {
        dict set result $tag [firing $values]
    }
    return [list $result $cpu]
}

# Search states under uniform light at the lit level, codes 0 to 15
proc modelrow::search_states {prefix range errors} {
    variable ranges
    variable pixels
    variable last_code
    set lit [dict get $ranges $range lit]
    set states {}
    for {set code 0} {$code <= $last_code} {incr code} {
        set state [dict create currents [currents [list 1 $pixels] $lit 0] code $code]
        if {[llength $errors]} {
            dict set state errors $errors
        }
        lappend states ${prefix}search$code $state
    }
    return $states
}

# Stored code of a search from the solved states
proc modelrow::search_result {prefix solved} {
    variable last_code
    set counts {}
    for {set code 0} {$code <= $last_code} {incr code} {
        lappend counts [llength [dict get $solved ${prefix}search$code]]
    }
    set result [trim_code $counts]
    dict set result counts $counts
    return $result
}

# Text of a file with one section between its markers replaced
#
# A section is held between the lines ".. begin NAME" and ".. end NAME",
# each exactly once and in that order. A blank line closes the section,
# because a comment straight after a table or paragraph is read as part of it.
proc modelrow::replace_section {text name section} {
    set begin ".. begin $name"
    set end ".. end $name"
    set lines [split $text \n]
    set first [lsearch -all -exact $lines $begin]
    set last [lsearch -all -exact $lines $end]
    if {[llength $first] != 1 || [llength $last] != 1} {
        error "the page must hold \"$begin\" and \"$end\" once each"
    }
    if {$last < $first} {
        error "\"$end\" comes before \"$begin\""
    }
    return [join [concat [lrange $lines 0 $first] [split [string trimright $section \n] \n] {{}} \
        [lrange $lines $last end]] \n]
}

# Read -name value options over their defaults
proc modelrow::options {defaults usage argv} {
    if {[llength $argv] % 2} {
        error $usage
    }
    set options $defaults
    foreach {name value} $argv {
        if {![dict exists $options $name]} {
            error "unknown option $name\n$usage"
        }
        dict set options $name $value
    }
    return $options
}
