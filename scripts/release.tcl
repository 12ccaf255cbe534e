# Release of a dim pixel below the code

source [file join [file dirname [file normalize [info script]]] window.tcl]

namespace eval release {
    variable script [file normalize [info script]]

    # Fifteen dim pixels, so that the probe sits more than five lambdas
    # from either open end
    variable pixels 15
    variable probe 8
    variable lit 10e-12

    # Probe light of the sweep in multiples of lit: first, last, step
    variable sweep {1.0 1.5 0.01}

    # Distances below the code under watch, which is code 1
    #
    # The last stays at 0.95, because a probe nearer d = 1 can be quiet at
    # code 0. Its B then rests below the inverter's trip, which lies near
    # 0.88 V at ss_cold rather than at the 0.75 V that defines d.
    variable targets {0.05 0.1 0.2 0.3 0.5 0.75 0.95}

    # Sweep of the held probe B that finds the inverter's trip, in V
    variable descent {1.1 0.5 -0.0025}

    # Code step and run length after it, in s
    variable step 1e-3
    variable length 100e-3
    variable tmax 100e-6

    # Controller clock period in us
    variable cycle 50

    # Value a figure keeps when its measure did not run
    variable unset -1e9
}

proc release::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Dim settle of the controller in ms
proc release::settle {text} {
    variable cycle
    set found [regexp -all -inline -line \
        {^\s*parameter\s+int\s+SETTLE_DIM\s*=\s*([^,\s]+)\s*,?\s*(?://.*)?$} $text]
    if {![llength $found]} {
        error "no parameter int SETTLE_DIM = N in the controller"
    }
    if {[llength $found] > 2} {
        error "SETTLE_DIM is set more than once in the controller"
    }
    set cycles [lindex $found 1]
    if {![string is digit -strict $cycles] || $cycles == 0} {
        error "SETTLE_DIM is not a positive whole number: $cycles"
    }
    return [expr {$cycles * $cycle / 1000.0}]
}

proc release::number {value what} {
    if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf}} {
        error "$what is not a number: $value"
    }
    return $value
}

# Row with the probe at light, every B held at the trip if held
proc release::row {corner light held} {
    variable pixels
    variable probe
    variable lit
    variable step
    set lines [list [case::header "Release against distance below the code" $corner]]
    lappend lines "vsupply vpwr 0 {vdd}" "iref vpwr iref_pix 10n" "vrange range 0 0" \
        "xbias iref_pix range vf vg va vb vfl vbl vbh vpwr 0 vfgen" "vlow low 0 0"

    # Code 0, then 1 from the step
    lappend lines "vtrim0 trim0_source 0 pwl(0 0 $step 0 [expr {$step + 10e-9}] {vdd})" \
        "rtrim0 trim0_source trim0 1k"

    # Uniform light, the probe raised, chain ends open
    for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
        set current [expr {$pixel == $probe ? $light : $lit + $::window::dark_current}]
        set right [expr {$pixel == $pixels ? "h$pixel" : "h[expr {$pixel + 1}]"}]
        lappend lines "ipd$pixel pd$pixel 0 $current" "cpd$pixel pd$pixel 0 0.1p" \
            "xp$pixel pd$pixel h$pixel $right edge$pixel trim0 low low low vf vg va vb vfl vbl vbh vpwr 0 pixel" \
            "cedge$pixel edge$pixel 0 10f"
        if {$held} {
            lappend lines "vhold$pixel xp$pixel.b 0 $::window::trip"
        }
    }
    return $lines
}

# Currents of the held probe
proc release::currents {} {
    variable probe
    return [list "let net = i(vhold$probe)" \
        "let smoothed = abs(@m.xp$probe.xmn2.msky130_fd_pr__nfet_g5v0d10v5\[id\])"]
}

# Photocurrent of the probe at a light factor
proc release::light {factor} {
    variable lit
    return [expr {$factor * $lit + $::window::dark_current}]
}

# Sweep of the probe light with every B held, code 0, then the trip
proc release::sweep_deck {corner} {
    variable sweep
    variable probe
    variable lit
    lassign $sweep first last increment
    set half [expr {[dict get $::case::corners $corner vdd] / 2.0}]
    set lines [row $corner [light $first] 1]
    lappend lines ".control" "set num_threads=1" \
        "save i(vhold$probe) @m.xp$probe.xmn2.msky130_fd_pr__nfet_g5v0d10v5\[id\] v(edge$probe)" \
        "dc ipd$probe [light $first] [light $last] [format %g [expr {$increment * $lit}]]"

    # Quote the scale, whose name holds a minus sign
    lappend lines "let light = \"i-sweep\"" {*}[currents] \
        "echo sweep_light = \$&light" "echo sweep_net = \$&net" "echo sweep_smoothed = \$&smoothed"

    # Lower the probe's B until EDGE falls
    lappend lines {*}[descend vhold$probe edge$probe $half] ".endc" ".end"
    return [join $lines \n]
}

# Lower a held B until EDGE falls through half the supply
proc release::descend {source edge half} {
    variable descent
    variable unset
    return [list "dc $source [join $descent]" "let trip = $unset" \
        "meas dc trip when v($edge)=$half fall=1" "echo figure trip \$&trip"]
}

# Operating points of the held row at each probe light, code 0
proc release::codes_deck {corner lights} {
    variable probe
    set lines [row $corner [lindex $lights 0] 1]
    lappend lines ".control" "set num_threads=1" \
        "save i(vhold$probe) @m.xp$probe.xmn2.msky130_fd_pr__nfet_g5v0d10v5\[id\]"
    foreach light $lights {
        lappend lines "alter ipd$probe dc = $light" "op" {*}[currents] \
            "let light = @ipd$probe\[dc\]" "echo probe \$&light \$&net \$&smoothed"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Measures of one code step on EDGE and B
#
# A failed meas prints an error and keeps the vector's old value, so every
# figure starts at a value no waveform takes. The fall is measured only when
# EDGE starts high and is seen below half the supply, so that a quiet or
# stuck probe is reported by outcome rather than by a failed meas.
proc release::measures {edge b half} {
    variable step
    variable length
    variable unset
    set stop [expr {$step + $length}]
    set lines {}
    foreach name {start_edge start_b lowest release} {
        lappend lines "let $name = $unset"
    }
    lappend lines "meas tran start_edge find v($edge) at=$step" \
        "meas tran start_b find v($b) at=$step" \
        "meas tran lowest min v($edge) from=$step to=$stop" \
        "if start_edge > $half & lowest < $half" \
        "meas tran release when v($edge)=$half fall=1 td=$step" \
        "end"
    foreach name {start_edge start_b lowest release} {
        lappend lines "echo figure $name \$&$name"
    }
    return $lines
}

# Code step of the free row at one probe light
proc release::step_deck {corner light} {
    variable probe
    variable step
    variable length
    variable tmax
    set half [expr {[dict get $::case::corners $corner vdd] / 2.0}]
    set lines [row $corner $light 0]
    lappend lines ".control" "set num_threads=1" "save v(edge$probe) v(xp$probe.b)" \
        "tran $tmax [expr {$step + $length}] 0 $tmax" \
        {*}[measures edge$probe xp$probe.b $half] ".endc" ".end"
    return [join $lines \n]
}

# Inverter trip of the probe's B in V
proc release::trip {log vdd} {
    variable unset
    set found [regexp -all -inline -line {^figure trip (\S+)$} $log]
    if {[llength $found] != 2} {
        error "ngspice printed the trip [expr {[llength $found] / 2}] times, not once"
    }
    set trip [number [lindex $found 1] "the trip"]
    if {$trip == $unset} {
        error "the measure of the trip did not run"
    }
    if {$trip <= 0 || $trip >= $vdd} {
        error "trip $trip V lies outside the supply"
    }
    return $trip
}

# Numbers of a vector printed as name = values
proc release::vector {log name} {
    set found [regexp -all -inline -line "^$name = (.*)\$" $log]
    if {![llength $found]} {
        error "ngspice printed no $name"
    }
    if {[llength $found] > 2} {
        error "ngspice printed $name more than once"
    }
    set values [regexp -all -inline {\S+} [lindex $found 1]]
    if {![llength $values]} {
        error "$name is empty"
    }
    foreach value $values {
        number $value $name
    }
    return $values
}

# Light and threshold code of each sweep point
proc release::sweep {log} {
    set lights [vector $log sweep_light]
    set nets [vector $log sweep_net]
    set smoothed [vector $log sweep_smoothed]
    if {[llength $nets] != [llength $lights] || [llength $smoothed] != [llength $lights]} {
        error "sweep vectors differ in length:\
            [llength $lights] lights, [llength $nets] nets, [llength $smoothed] smoothed"
    }
    if {[llength $lights] < 2} {
        error "sweep has fewer than two points"
    }
    set pairs {}
    foreach light $lights net $nets current $smoothed {
        lappend pairs [list $light [window::threshold $net $current]]
    }
    return $pairs
}

# Probe light that puts its threshold code d below code 1, for each d
#
# Interpolates linearly between the first two sweep points that bracket
# the code, taken in order of light.
proc release::lights {pairs targets} {
    set pairs [lsort -real -index 0 $pairs]
    set result {}
    foreach target $targets {
        set code [expr {1.0 - $target}]
        set found 0
        foreach low [lrange $pairs 0 end-1] high [lrange $pairs 1 end] {
            lassign $low low_light low_code
            lassign $high high_light high_code
            if {($low_code - $code) * ($high_code - $code) <= 0 && $low_code != $high_code} {
                lappend result [expr {$low_light + ($high_light - $low_light) \
                    * ($code - $low_code) / ($high_code - $low_code)}]
                set found 1
                break
            }
        }
        if {!$found} {
            set codes [lmap pair $pairs {lindex $pair 1}]
            error [format "code %.3f (d = %s) lies outside the sweep, codes %.3f to %.3f" \
                $code $target [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes]]
        }
    }
    return $result
}

# Measured d of the probe operating point at each light
#
# ngspice prints the light it used to five digits, which must agree with the
# one asked for.
proc release::codes {log lights} {
    set found [regexp -all -inline -line {^probe (\S+) (\S+) (\S+)$} $log]
    if {[llength $found] / 4 != [llength $lights]} {
        error "log holds [expr {[llength $found] / 4}] of [llength $lights] probe operating points"
    }
    set result {}
    foreach {- light net smoothed} $found asked $lights {
        foreach value [list $light $net $smoothed] {
            number $value "a probe current"
        }
        if {abs($light - $asked) > 1e-4 * abs($asked)} {
            error "operating point at $light A, not at $asked A"
        }
        lappend result [expr {1.0 - [window::threshold $net $smoothed]}]
    }
    return $result
}

# Release time in ms of one code step, or none, and B at the step
proc release::outcome {log vdd} {
    variable step
    variable unset
    set half [expr {$vdd / 2.0}]
    foreach name {start_edge start_b lowest release} {
        set found [regexp -all -inline -line "^figure $name (\\S+)\$" $log]
        if {[llength $found] != 2} {
            error "ngspice printed $name [expr {[llength $found] / 2}] times, not once"
        }
        set $name [number [lindex $found 1] $name]
    }
    foreach name {start_edge start_b lowest} {
        if {[set $name] == $unset} {
            error "the measure of $name did not run"
        }
    }
    if {$start_edge < 0.9 * $vdd} {
        error [format "the probe does not fire at code 0 (EDGE %.3f V, B %.3f V)" $start_edge $start_b]
    }
    if {$lowest >= $half} {
        if {$release != $unset} {
            error "release measured although EDGE stayed above half the supply"
        }
        return [list none $start_b]
    }
    if {$release == $unset} {
        error "the measure of the release did not run"
    }
    if {$release <= $step} {
        error "release at $release s is not after the step at $step s"
    }
    return [list [expr {($release - $step) * 1000.0}] $start_b]
}

# Smallest d that releases within the settle
#
# The bracket is taken above the largest d that misses the settle, so that
# every larger measured d releases in time. Between neighbouring points the
# release time falls roughly as 1/d, so the rate 1/t is interpolated
# linearly in d.
proc release::smallest {points settle} {
    if {![llength $points]} {
        error "no points"
    }
    foreach point $points {
        lassign $point d time
        number $d "d"
        if {$time ne "none"} {
            number $time "release time"
            if {$time <= 0} {
                error "release time $time is not positive"
            }
        }
    }
    set points [lsort -real -index 0 $points]
    set slow -1
    for {set index 0} {$index < [llength $points]} {incr index} {
        set time [lindex $points $index 1]
        if {$time eq "none" || $time > $settle} {
            set slow $index
        }
    }
    if {$slow < 0} {
        return [dict create kind below d [lindex $points 0 0]]
    }
    if {$slow == [llength $points] - 1} {
        return [dict create kind above d [lindex $points end 0]]
    }
    lassign [lindex $points $slow] low_d low_time
    lassign [lindex $points $slow+1] high_d high_time
    set result [dict create lower [list $low_d $low_time] upper [list $high_d $high_time]]
    if {$low_time eq "none"} {
        return [dict merge $result {kind bracket}]
    }
    set d [expr {$low_d + ($high_d - $low_d) * (1.0 / $settle - 1.0 / $low_time) \
        / (1.0 / $high_time - 1.0 / $low_time)}]
    return [dict merge $result [dict create kind interpolated d $d]]
}

# Closing line of a corner
proc release::closing {found} {
    switch [dict get $found kind] {
        below {
            return [format "smallest_d < %.3f, every point released within the settle" [dict get $found d]]
        }
        above {
            return [format "smallest_d > %.3f, no point released within the settle" [dict get $found d]]
        }
        bracket {
            lassign [dict get $found lower] low_d
            lassign [dict get $found upper] high_d high_time
            return [format "smallest_d between %.3f (not released) and %.3f (%.1f ms)" \
                $low_d $high_d $high_time]
        }
        interpolated {
            lassign [dict get $found lower] low_d low_time
            lassign [dict get $found upper] high_d high_time
            return [format "smallest_d = %.3f, interpolated between d = %.3f (%.1f ms) and d = %.3f (%.1f ms)" \
                [dict get $found d] $low_d $low_time $high_d $high_time]
        }
    }
    error "unknown kind [dict get $found kind]"
}

# Run one corner and print its lines, returning 1 if anything failed
proc release::corner {corner settle} {
    variable length
    variable targets
    set dir [file join $::case::root build cases pixel_release $corner]
    set vdd [dict get $::case::corners $corner vdd]
    set name "pixel_release $corner"
    puts [format "%s settle_ms = %.1f" $name $settle]

    # Probe lights from the sweep, their d from operating points
    if {[catch {
        puts "running the probe light sweep at $corner"
        set log [case::simulate $dir sweep [sweep_deck $corner]]
        set trip [trip $log $vdd]
        set lights [lights [sweep $log] $targets]
        puts "running the probe operating points at $corner"
        set log [case::simulate $dir codes [codes_deck $corner $lights]]
        set distances [codes $log $lights]
    } message]} {
        puts "$name failed: $message"
        return 1
    }
    puts [format "%s inverter_trip_v = %.3f" $name $trip]

    # Code step at each light
    set failed 0
    set points {}
    set rows {}
    set index 0
    foreach light $lights d $distances {
        incr index
        puts [format "running the code step at %s, d = %.3f" $corner $d]
        set label [format "probe_pA = %.3f" [expr {$light * 1e12}]]
        if {[catch {outcome [case::simulate $dir step$index [step_deck $corner $light]] $vdd} result]} {
            lappend rows [list $d [format "%s d = %.3f failed: %s, %s" $name $d $result $label]]
            set failed 1
            continue
        }
        lassign $result time start
        lappend points [list $d $time]
        set label [format "start_b = %.3f %s" $start $label]
        if {$time eq "none"} {
            lappend rows [list $d [format "%s d = %.3f not released %.0f ms after the step, %s" \
                $name $d [expr {$length * 1000}] $label]]
        } else {
            lappend rows [list $d [format "%s d = %.3f release_ms = %.2f %s" $name $d $time $label]]
        }
    }
    foreach row [lsort -real -index 0 $rows] {
        puts [lindex $row 1]
    }

    # Smallest d within the settle, only when every point ran
    if {$failed} {
        puts "$name smallest_d not found, because a point failed"
        return 1
    }
    puts "$name [closing [smallest $points $settle]]"
    return 0
}

# Forward a corner's output, holding its figure lines for the table
proc release::gather {corner channel} {
    variable figures
    variable running
    variable statuses
    if {[gets $channel line] >= 0} {
        if {[string match "pixel_release *" $line]} {
            dict lappend figures $corner $line
        } else {
            puts $line
            flush stdout
        }
        return
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    dict set statuses $corner $status
    incr running -1
}

proc release::main {argv} {
    variable script
    variable figures
    variable running
    variable statuses
    set settle [settle [slurp [file join $::case::root rtl akeril_ctrl.sv]]]
    set corners [expr {[llength $argv] ? $argv : [dict keys $::case::corners]}]
    foreach corner $corners {
        if {![dict exists $::case::corners $corner]} {
            error "unknown corner $corner"
        }
        if {[llength [lsearch -all -exact $corners $corner]] > 1} {
            error "corner $corner is given twice"
        }
    }
    if {[llength $corners] == 1} {
        return [corner [lindex $corners 0] $settle]
    }

    # One tclsh a corner, so that three ngspice runs go at once
    set figures [dict create]
    set statuses [dict create]
    set running 0
    foreach corner $corners {
        set channel [open |[list [info nameofexecutable] $script $corner 2>@1] r]
        fconfigure $channel -blocking 0 -buffering line
        fileevent $channel readable [list release::gather $corner $channel]
        incr running
    }
    while {$running} {
        vwait ::release::running
    }

    # Print the table by corner
    set failed 0
    foreach corner $corners {
        foreach line [expr {[dict exists $figures $corner] ? [dict get $figures $corner] : {}}] {
            puts $line
        }
        if {[dict get $statuses $corner]} {
            puts "pixel_release $corner did not finish cleanly"
            set failed 1
        }
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {release::main $::argv} failed]} {
        puts stderr "release: $failed"
        exit 1
    }
    exit [expr {$failed ? 1 : 0}]
}
