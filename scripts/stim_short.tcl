# SHORT discharge check

namespace eval short {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss_cold ff_hot}

    # Fail above 4 mV. The deck's 270 mV falls to 42 mV at 2 ms and 2.5 mV at
    # 5 ms at every corner, one exponential of 1.07 ms (the electrode's 1 ms
    # and about 70 Ohm of low sides), so 4 mV means a discharge that started
    # 0.5 ms late or a low-side path more than twice as resistive.
    variable bound_mv 4.0

    # Judge only a run that started from the deck's charged state
    variable start_charge_mv 270.0
    variable start_tolerance_mv 10.0
    variable start_low_v 2.5
}

proc short::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Read the figures of each corner from the output of signoff sim
proc short::parse {text} {
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match "stim_short *" $line]} {
            continue
        }
        if {![regexp {^stim_short (\w+): (.*)$} $line -> corner rest]} {
            error "line $number: unparsed: $line"
        }
        if {[dict exists $result $corner]} {
            error "line $number: corner $corner appears twice"
        }
        set figures [dict create]
        foreach field [split $rest ,] {
            set field [string trim $field]
            if {![regexp {^(\w+)=(\S+)$} $field -> name value] || ![is_number $value]} {
                error "line $number: unparsed at $corner: $rest"
            }
            dict set figures $name $value
        }
        dict set result $corner $figures
    }
    return $result
}

# Check every corner and return the worst residual with its corner
proc short::judge {results} {
    variable corners
    variable bound_mv
    variable start_charge_mv
    variable start_tolerance_mv
    variable start_low_v

    set problems {}
    set worst ""
    foreach corner $corners {
        if {![dict exists $results $corner]} {
            lappend problems "$corner: no figures"
            continue
        }
        set figures [dict get $results $corner]
        set missing {}
        foreach name {residual_mv start_charge_mv start_low_v} {
            if {![dict exists $figures $name]} {
                lappend missing $name
            }
        }
        if {[llength $missing]} {
            lappend problems "$corner: missing [join $missing {, }]"
            continue
        }

        # Check the charged start
        set charge [dict get $figures start_charge_mv]
        if {abs(abs($charge) - $start_charge_mv) > $start_tolerance_mv} {
            lappend problems "$corner: started at $charge mV, not $start_charge_mv mV"
        }
        set low [dict get $figures start_low_v]
        if {$low < $start_low_v} {
            lappend problems "$corner: E1 started at $low V, below $start_low_v V"
        }

        # Keep the worst residual
        set residual [dict get $figures residual_mv]
        if {$worst eq "" || $residual > [lindex $worst 1]} {
            set worst [list $corner $residual]
        }
        if {$residual > $bound_mv} {
            lappend problems "$corner: residual_mv = $residual above $bound_mv"
        }
    }
    return [dict create worst $worst problems $problems]
}

# Judge one log and print the result; true when it passes
proc short::report {text} {
    variable bound_mv
    set verdict [judge [parse $text]]
    set worst [dict get $verdict worst]
    if {[llength $worst]} {
        puts [format "stim_short: worst residual_mv = %s at %s (bound %s mV)" \
            [lindex $worst 1] [lindex $worst 0] $bound_mv]
    }
    set problems [dict get $verdict problems]
    foreach problem $problems {
        puts "stim_short: FAIL $problem"
    }
    if {![llength $problems]} {
        puts "stim_short: pass"
    }
    return [expr {![llength $problems]}]
}

# Run the deck at every corner through signoff sim
proc short::simulate {} {
    variable corners
    set command [list signoff sim signoff/akeril.toml stim_short \
        --corner [join $corners ,] -j 2 --out build/stim_short]
    puts "stim_short: [join $command]"
    flush stdout
    set status [catch {exec {*}$command 2>@1} output options]
    puts $output
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "signoff sim did not run: $output"
        }
    }
    return [list $status $output]
}

proc short::main {argv} {
    variable root
    switch -- [llength $argv] {
        0 {
            cd $root
            lassign [simulate] status output
        }
        1 {
            set path [lindex $argv 0]
            if {![file isfile $path]} {
                error "$path: no such file"
            }
            set channel [open $path r]
            set output [read $channel]
            close $channel
            set status 0
            puts "stim_short: reading $path"
        }
        default {
            error "usage: stim_short.tcl ?log?"
        }
    }
    if {$status} {
        puts "stim_short: FAIL signoff sim exited with an error"
        return 0
    }
    return [report $output]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {short::main $argv} passed]} {
        puts stderr "stim_short: $passed"
        exit 1
    }
    exit [expr {$passed ? 0 : 1}]
}
