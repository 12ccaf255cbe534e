# Copy mismatch of the pixel

source [file join [file dirname [file normalize [info script]]] model_profile.tcl]

namespace eval mismatch {
    # Pixels of each range in one run, each drawing its own sample
    #
    # Beyond about three pixels a range the operating point needs gmin
    # stepping, and 40 a range took 270 s and 2.7 GB at tt, so a run holds
    # three and the samples make up the count.
    variable pixels 3

    # Light of each range in A, the search's lit level
    variable ranges {
        bright {range 1 light 25e-9}
        dim    {range 0 light 10e-12}
    }

    # Pixel whose Mp2 shift shows that the run drew a sample
    variable probe 1
}

# Lines of the deck: a bias generator and a bank of lone pixels per range
#
# Each pixel's lateral is shorted, as at the row's end, so Mv carries the
# whole injected copy. B is held at the inverter's trip through the pixel's
# inner node, where the row compares the copies.
proc mismatch::deck {header cells} {
    variable pixels
    variable ranges
    set lines [list "* Copy mismatch of the pixel" $header $cells "vsupply vpwr 0 {vdd}" "vtrim trim 0 0"]
    set control [list ".control" "set num_threads=1" "op"]
    dict for {range setting} $ranges {
        lassign [profile::bias_lines $range $setting] bias bias_lines
        lappend lines {*}$bias_lines
        set current [expr {[dict get $setting light] + $::rowbench::dark_current}]
        for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
            set name ${range}_$pixel
            lappend lines "ipd_$name pd_$name 0 dc $current" \
                "x$name pd_$name h_$name h_$name edge_$name trim trim trim trim $bias vpwr 0 pixel" \
                "vhold_$name x$name.b 0 $::profile::trip"

            # Print the copies of the pixel
            lassign [profile::current_lines $name {iso injected vertical smoothed}] lets fields
            lappend control {*}$lets "echo \"copy $range $pixel photo $current $fields\""
        }
    }

    # Print the probe's threshold shift
    set pfet msky130_fd_pr__pfet_01v8
    variable probe
    lappend lines {*}$control "let shift = @m.xbright_$probe.xmp2.$pfet\[delvto\]" \
        "echo \"probe_delvto = \$&shift\"" ".endc" ".end"
    return [join $lines \n]
}

# Copies of a log, by range, each a list of pixel dicts in pixel order
#
# Every range must print the same number of pixels, numbered from 1 with none
# missing or twice, and every current must be a positive number.
proc mismatch::copies {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp {^copy (\S+) (\S+) (.*)$} $line -> range pixel fields]} {
            continue
        }
        if {![string is integer -strict $pixel] || $pixel < 1} {
            error "copy line with pixel $pixel: $line"
        }
        if {[dict exists $found $range $pixel]} {
            error "pixel $pixel of the $range range is printed twice"
        }
        set words [regexp -all -inline {\S+} $fields]
        if {[llength $words] % 2} {
            error "copy line with an odd number of words: $line"
        }
        set values [dict create]
        foreach {label value} $words {
            dict set values $label [rowbench::number $value "the $label current of $range pixel $pixel"]
        }
        foreach label {photo iso injected vertical smoothed} {
            if {![dict exists $values $label]} {
                error "pixel $pixel of the $range range has no $label current"
            }
            if {[dict get $values $label] <= 0} {
                error "pixel $pixel of the $range range has no positive $label current"
            }
        }
        dict set found $range $pixel $values
    }
    if {![dict size $found]} {
        error "the log has no copy lines"
    }
    set result [dict create]
    set count {}
    dict for {range pixels} $found {
        set list {}
        for {set pixel 1} {$pixel <= [dict size $pixels]} {incr pixel} {
            if {![dict exists $pixels $pixel]} {
                error "the $range range has no pixel $pixel"
            }
            lappend list [dict get $pixels $pixel]
        }
        if {$count ne "" && [llength $list] != $count} {
            error "the ranges print [llength $list] and $count pixels"
        }
        set count [llength $list]
        dict set result $range $list
    }
    return $result
}

# Copy ratios of each pixel, in the model's terms
proc mismatch::ratios {pixels} {
    set result [dict create iso {} h {} smt {}]
    foreach values $pixels {
        dict with values {
            dict lappend result iso [expr {$iso / $photo}]
            dict lappend result h [expr {$injected / $photo}]
            dict lappend result smt [expr {$smoothed / $vertical}]
        }
    }
    return $result
}

proc mismatch::mean {values} {
    if {[llength $values] < 2} {
        error "[llength $values] values, too few for a spread"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Relative errors against the mean, the model's error_* of each pixel
proc mismatch::errors {values} {
    set mean [mean $values]
    if {$mean <= 0} {
        error "the mean ratio $mean is not positive"
    }
    lmap value $values {expr {$value / $mean - 1.0}}
}

# Sample standard deviation
proc mismatch::sigma {values} {
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# Correlation coefficient of two lists of equal length
proc mismatch::correlation {first second} {
    if {[llength $first] != [llength $second]} {
        error "lists of [llength $first] and [llength $second] values"
    }
    set mean_first [mean $first]
    set mean_second [mean $second]
    set product 0.0
    set square_first 0.0
    set square_second 0.0
    foreach x $first y $second {
        set dx [expr {$x - $mean_first}]
        set dy [expr {$y - $mean_second}]
        set product [expr {$product + $dx * $dy}]
        set square_first [expr {$square_first + $dx * $dx}]
        set square_second [expr {$square_second + $dy * $dy}]
    }
    if {$square_first == 0 || $square_second == 0} {
        error "a list without spread has no correlation"
    }
    expr {$product / sqrt($square_first * $square_second)}
}

# Spread of the copies of one range: sigma in %, mean ratio and correlations
proc mismatch::spread {pixels} {
    set ratios [ratios $pixels]
    set result [dict create]
    foreach name {iso h smt} {
        set values [dict get $ratios $name]
        dict set result mean_$name [mean $values]
        dict set result sigma_${name}_pct [expr {100.0 * [sigma [errors $values]]}]
    }
    foreach {first second} {iso h iso smt h smt} {
        dict set result correlation_${first}_$second [correlation \
            [errors [dict get $ratios $first]] [errors [dict get $ratios $second]]]
    }
    return $result
}

proc mismatch::main {} {
    set header [rowbench::slurp [rowbench::env SIGNOFF_HEADER]]
    set cells [rownames::unique [rowbench::slurp [rowbench::env SIGNOFF_NETLIST]]]
    set log [rowbench::simulate copies [deck $header $cells]]
    if {[rowbench::fallbacks $log]} {
        error "the operating point came from the transient fallback"
    }

    # Check that the run drew a sample
    set shift [rowbench::printed $log probe_delvto]
    if {[rowbench::seeded] && $shift == 0} {
        error "Mp2 of the probe pixel has no threshold shift in a mismatch run"
    }
    puts "probe_mp2_mv = [format %.6g [expr {1000.0 * $shift}]]"

    # Print the copies of every pixel for the records
    dict for {range pixels} [copies $log] {
        set pixel 0
        foreach values $pixels {
            incr pixel
            puts "copy $range $pixel [join [lmap {label value} $values {string cat $label " " $value}]]"
        }
        puts "pixels_$range = [llength $pixels]"
    }
    rowbench::report_cpu
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mismatch::main} message]} {
        puts stderr "model_mismatch: $message"
        exit 1
    }
}
