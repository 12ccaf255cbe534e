# Threshold window of the row

source [file join [file dirname [file normalize [info script]]] case.tcl]
source [file join [file dirname [file normalize [info script]]] rowbench.tcl]

namespace eval window {
    variable levels {
        bright {range 1 lit 25e-9 dark 10e-12}
        dim    {range 0 lit 10e-12 dark 0}
    }
    variable dark_current 0.5e-12
    variable trip 0.75
    variable pixels 50
}

# Instance path of a pixel inside row50
proc window::path {pixel} {
    if {$pixel > 48} {
        return "xrow.xp$pixel"
    }
    return "xrow.xs[expr {($pixel - 1) / 8 + 1}].xp[expr {($pixel - 1) % 8 + 1}]"
}

# Code at which a pixel stops firing
#
# net is the current that the pixel pushes into B held at the trip with
# code 0, smoothed the mirrored I_smt; each code step takes 10% of I_smt.
proc window::threshold {net smoothed} {
    if {$smoothed <= 0} {
        error "smoothed current $smoothed is not positive"
    }
    return [expr {10.0 * $net / $smoothed}]
}

# Bar deck with every B held at the trip
#
# The slice here is always the schematic one from spice/, because the case
# runs outside signoff on the leaf netlists, so every figure is schematic.
proc window::deck {corner range} {
    variable levels
    variable dark_current
    variable trip
    variable pixels
    set setting [dict get $levels $range]
    set lines [list [case::header "Threshold window, $range range" $corner]]
    foreach name {slice8 row50} {
        set channel [open [file join $::case::root spice $name.spice] r]
        lappend lines [read $channel]
        close $channel
    }
    lappend lines "vsupply vpwr 0 {vdd}" "iref vpwr iref_pix 10n" \
        "vrange range 0 [expr {[dict get $setting range] ? "{vdd}" : 0}]" "vtrim trim 0 0"

    # Bar on 20-30, B held at the trip, code 0
    set pds {}
    set edges {}
    for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
        set light [expr {$pixel >= 20 && $pixel <= 30 ? [dict get $setting lit] : [dict get $setting dark]}]
        lappend lines "ipd$pixel pd$pixel 0 [expr {$light + $dark_current}]" \
            "cpd$pixel pd$pixel 0 0.1p" "cedge$pixel edge$pixel 0 10f" \
            "vhold$pixel [path $pixel].b 0 $trip"
        lappend pds pd$pixel
        lappend edges edge$pixel
    }
    lappend lines "xbias iref_pix range vf vg va vb vfl vbl vbh vpwr 0 vfgen" \
        "xrow $pds $edges trim trim trim trim vf vg va vb vfl vbl vbh vpwr 0 row50"

    # Print the currents of each pixel
    set pfet msky130_fd_pr__pfet_01v8
    set mirror msky130_fd_pr__nfet_g5v0d10v5
    lappend lines ".control" "set num_threads=1" "op"
    for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
        set device "@m.[path $pixel]"
        lappend lines \
            "let injected = abs($device.xmp3.$pfet\[id\])" \
            "let vertical = abs($device.xmv.$pfet\[id\])" \
            "let smoothed = abs($device.xmn2.$mirror\[id\])" \
            "let net = i(vhold$pixel)" \
            "echo \"pixel $pixel \$&injected \$&vertical \$&smoothed \$&net\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Per-pixel currents from a log: injected, vertical, smoothed, net
proc window::currents {log} {
    variable pixels
    set result [dict create]
    foreach {- pixel injected vertical smoothed net} [regexp -all -inline -line \
            {^pixel (\d+) (\S+) (\S+) (\S+) (\S+)$} $log] {
        foreach value [list $injected $vertical $smoothed $net] {
            if {![string is double -strict $value]} {
                error "pixel $pixel has a current that is not a number: $value"
            }
        }
        dict set result $pixel [list $injected $vertical $smoothed $net]
    }
    if {[dict size $result] != $pixels} {
        error "log holds [dict size $result] of $pixels pixels"
    }
    return $result
}

# Figures of one bar: lambda at each boundary and the threshold codes
proc window::figures {currents} {
    set deficits {}
    foreach pixel {20 21 30 29} {
        lassign [dict get $currents $pixel] injected vertical
        lappend deficits [expr {$injected - $vertical}]
    }
    set result [dict create \
        lambda [rowbench::lambda [lindex $deficits 0] [lindex $deficits 1]] \
        lambda_right [rowbench::lambda [lindex $deficits 2] [lindex $deficits 3]]]
    foreach {name pixel} {dark 19 edge 20 second 21 third 22 fourth 23 centre 25} {
        lassign [dict get $currents $pixel] injected - smoothed net
        dict set result ${name}_ratio [expr {$injected / $smoothed}]
        dict set result ${name}_code [threshold $net $smoothed]
    }
    return $result
}

proc window::main {argv} {
    set corners [expr {[llength $argv] ? $argv : [dict keys $::case::corners]}]
    foreach corner $corners {
        foreach range {bright dim} {
            puts "running the $range window at $corner on the schematic"
            set dir [file join $::case::root build cases pixel_window $corner]
            set log [case::simulate $dir $range [deck $corner $range]]
            dict for {name value} [figures [currents $log]] {
                puts [format "pixel_window %s %s %s = %.3f" $corner $range $name $value]
            }
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {window::main $::argv} message]} {
        puts stderr "window: $message"
        exit 1
    }
}
