# Row model and its comparison

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts model_profile.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc case_text {name} {
    rowbench::slurp [file join $::cases $name]
}

# Run the model row on given photocurrents and return its vertical currents
proc model_row {name currents code range} {
    set dir [makeDirectory model_$name]
    set osdi [profile::compile $dir]
    set card ".model pixel_model akeril_pixel g_unit=1e-9 gain_h=0.5 gain_iso=0.5\
        gain_smt=1 trim_step=0.1 lambda_bright=1 lambda_dim=2 floor_bright=50e-12\
        floor_dim=0.15e-12"
    set lines [list "* model case" [rowbench::slurp [file join $::profile::root model row50_model.spice]] \
        $card "vsupply vpwr 0 1.8" "vrange range 0 [expr {$range eq "bright" ? 1.8 : 0}]"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vtrim$bit trim$bit 0 [expr {($code >> $bit) & 1 ? 1.8 : 0}]"
    }
    set pds {}
    set edges {}
    set pixel 0
    foreach current $currents {
        incr pixel
        lappend lines "ipd$pixel pd$pixel 0 dc $current"
        lappend pds pd$pixel
        lappend edges edge$pixel
    }
    lappend lines "xrow $pds $edges trim0 trim1 trim2 trim3 range vpwr 0 row50_model" \
        ".control" "pre_osdi $osdi" "set num_threads=1" "op"
    for {set pixel 1} {$pixel <= 50} {incr pixel} {
        lappend lines "echo \"vertical $pixel \$&v(xrow.h$pixel)\"" \
            "echo \"edge $pixel \$&v(edge$pixel)\""
    }
    lappend lines ".endc" ".end"
    set deck [file join $dir case.sp]
    rowbench::spit $deck [join $lines \n]
    set log [exec sh -c "cd '$dir' && ngspice -b case.sp 2>&1"]
    set edges {}
    foreach {- pixel value} [regexp -all -inline -line {^edge (\d+) (\S+)$} $log] {
        lappend edges [expr {$value > 0.9 ? 1 : 0}]
    }
    if {[llength $edges] != 50} {
        error "the model row printed [llength $edges] EDGE values"
    }
    return [list [profile::verticals $log 1e-9] $edges]
}

# Block currents

test blocks-1 {the block currents are read by name and label} {
    set blocks [profile::block_currents [case_text model_blocks.txt]]
    list [dict get $blocks lit_bright injected] [dict get $blocks unlit_dim photo]
} {1.25025e-08 5e-13}

test blocks-2 {a missing block is an error} -body {
    profile::block_currents [regsub -line {^block unlit_dim .*$} [case_text model_blocks.txt] {}]
} -returnCodes error -match glob -result {*no block unlit_dim*}

test blocks-3 {a garbled current is an error} -body {
    profile::block_currents [string map {1.25025e-08 1.2x-08} [case_text model_blocks.txt]]
} -returnCodes error -match glob -result {*not a number*}

test blocks-4 {a missing label is an error} -body {
    profile::block_currents [regsub { floor \S+} [case_text model_blocks.txt] {}]
} -returnCodes error -match glob -result {*no floor current*}

test blocks-5 {a block printed twice is an error} -body {
    set text [case_text model_blocks.txt]
    profile::block_currents "$text\n[lindex [split $text \n] 0]"
} -returnCodes error -match glob -result {*printed twice*}

test blocks-6 {a negative current is an error} -body {
    profile::block_currents [string map {1.25025e-08 -1.25025e-08} [case_text model_blocks.txt]]
} -returnCodes error -match glob -result {*negative injected current*}

test blocks-7 {a zero divisor is an error} -body {
    profile::block_currents [regsub {vertical \S+} [case_text model_blocks.txt] {vertical 0}]
} -returnCodes error -match glob -result {*no vertical current to divide by*}

# Parameters

test parameters-1 {gains, step and floor from the lit pixels, lambda from each pair} {
    set parameters [profile::parameters [profile::block_currents [case_text model_blocks.txt]]]
    set result {}
    foreach name {gain_iso gain_h gain_smt trim_step lambda_bright lambda_dim floor_bright floor_dim} {
        lappend result [format %.4g [dict get $parameters $name]]
    }
    set result
} {0.4 0.5 0.9 0.1 1.2 0.5 5e-11 1.5e-13}

test parameters-2 {a pair whose unlit pixel carries more is an error} -body {
    set blocks [profile::block_currents [case_text model_blocks.txt]]
    dict set blocks unlit_dim vertical 5e-12
    profile::parameters $blocks
} -returnCodes error -match glob -result {*dim pair has no more vertical current*}

# Vertical currents

test verticals-1 {the profile comes in pixel order, scaled} {
    set text ""
    for {set pixel 50} {$pixel >= 1} {incr pixel -1} {
        append text "vertical $pixel $pixel.0\n"
    }
    set profile [profile::verticals $text 1e-9]
    list [llength $profile] [format %.3g [lindex $profile 0]] [format %.3g [lindex $profile end]]
} {50 1e-09 5e-08}

test verticals-2 {a missing pixel is an error} -body {
    set text ""
    for {set pixel 1} {$pixel < 50} {incr pixel} {
        append text "vertical $pixel 1\n"
    }
    profile::verticals $text 1
} -returnCodes error -match glob -result {*no vertical current for pixel 50*}

test verticals-3 {a garbled value is an error} -body {
    profile::verticals "vertical 3 1.0e-9x\n" 1
} -returnCodes error -match glob -result {*not a number*}

test verticals-4 {a pixel printed twice is an error} -body {
    profile::verticals "vertical 3 1\nvertical 3 2\n" 1
} -returnCodes error -match glob -result {*printed twice*}

# H voltages

test nodes-1 {the H voltages come in pixel order} {
    set text ""
    for {set pixel 50} {$pixel >= 1} {incr pixel -1} {
        append text "node $pixel [expr {1.0 + $pixel / 100.0}]\n"
    }
    set voltages [profile::nodes $text]
    list [llength $voltages] [lindex $voltages 0] [lindex $voltages end]
} {50 1.01 1.5}

test nodes-2 {a missing or garbled voltage is an error} -body {
    profile::nodes "node 1 1.2x\n"
} -returnCodes error -match glob -result {*not a number*}

test nodes-3 {a missing pixel is an error} -body {
    profile::nodes "node 1 1.2\n"
} -returnCodes error -match glob -result {*no H voltage for pixel 2*}

test voltages-1 {a current between two pairs lands on the line in its logarithm} {
    set result {}
    foreach value [profile::as_voltages {1e-9 1e-11 1e-10} {1.5 1.3 1.4} {1e-10 3.1623e-11 1e-9}] {
        lappend result [format %.3f $value]
    }
    set result
} {1.400 1.350 1.500}

test voltages-2 {currents beyond the ends follow the end pairs} {
    set result {}
    foreach value [profile::as_voltages {1e-11 1e-10 1e-9} {1.3 1.4 1.5} {1e-12 1e-8}] {
        lappend result [format %.3f $value]
    }
    set result
} {1.200 1.600}

test voltages-3 {a current that is not positive is an error} -body {
    profile::as_voltages {1e-11 1e-10} {1.3 1.4} {0}
} -returnCodes error -match glob -result {*no logarithm*}

# Error against the swing

test error-1 {largest difference over the reference's swing} {
    profile::error_pct {1 3 11 3 1} {1 4 10 3 1}
} 10.0

test error-2 {the worst difference is found in either place} {
    list [profile::error_pct {0 10 0} {0 10 2}] [profile::error_pct {0 10 0} {2 10 0}]
} {20.0 20.0}

test error-3 {a model below or above counts the same} {
    list [profile::error_pct {0 10} {0 7}] [profile::error_pct {0 10} {0 13}]
} {30.0 30.0}

test error-4 {the swing is the reference's, not the model's} {
    profile::error_pct {0 10} {0 20}
} 100.0

test error-5 {a flat reference is an error} -body {
    profile::error_pct {2 2 2} {2 2 3}
} -returnCodes error -match glob -result {*no swing*}

test error-6 {profiles of different lengths are an error} -body {
    profile::error_pct {0 1 2} {0 1}
} -returnCodes error -match glob -result {*profiles of 3 and 2*}

# Model equations

test model-1 {uniform light: every vertical current is the injected copy} {
    lassign [model_row uniform [lrepeat 50 10e-9] 15 bright] profile
    set result 1
    foreach value $profile {
        if {![near $value 5e-9 1e-4]} {
            set result $value
        }
    }
    set result
} 1

test model-2 {one lit pixel: neighbours fall by the ratio of lambda} {
    set currents [lrepeat 50 0]
    lset currents 24 10e-9
    lassign [model_row single $currents 15 bright] profile
    set ratio [expr {[lindex $profile 25] / [lindex $profile 24]}]
    set next [expr {[lindex $profile 26] / [lindex $profile 25]}]

    # With lambda 1, r + 1/r - 2 = 1 gives r = (3 - sqrt(5)) / 2
    list [near $ratio 0.381966 1e-3] [near $next 0.381966 1e-3]
} {1 1}

test model-3 {the dim range takes its own lambda} {
    set currents [lrepeat 50 0]
    lset currents 24 10e-9
    lassign [model_row single_dim $currents 15 dim] profile
    set ratio [expr {[lindex $profile 25] / [lindex $profile 24]}]

    # With lambda 2, r + 1/r - 2 = 1/4 gives r = 0.6096
    near $ratio 0.609612 1e-3
} 1

test model-4 {the bar flags its two boundaries at a low code and nothing at 15} {
    set currents {}
    for {set pixel 1} {$pixel <= 50} {incr pixel} {
        lappend currents [expr {$pixel >= 20 && $pixel <= 30 ? 25e-9 : 10e-12}]
    }
    lassign [model_row bar_low $currents 2 bright] - low
    lassign [model_row bar_high $currents 15 bright] - high
    set fired {}
    set pixel 0
    foreach bit $low {
        incr pixel
        if {$bit} {
            lappend fired $pixel
        }
    }
    list $fired [tcl::mathop::+ {*}$high]
} {{20 30} 0}

# Bench decks and the row's chain

test deck-1 {every B source of the block deck drives its pixel's B node} {
    set deck [profile::block_deck "* header" "* cells"]
    set loose {}
    foreach line [split $deck \n] {
        if {![regexp {^vb_(\S+) (\S+) } $line -> name node]} {
            continue
        }
        set users 0
        foreach other [split $deck \n] {
            if {$other ne $line && [lsearch -exact [lrange $other 1 end] $node] >= 0} {
                incr users
            }
        }
        if {!$users && [string first . $node] < 0} {
            lappend loose $node
        }
    }
    set loose
} {}

test blocks-8 {block currents from the transient fallback are an error} -body {
    profile::block_currents "Note: Transient op started\n[case_text model_blocks.txt]"
} -returnCodes error -match glob -result {*transient*}

test row-1 {the transistor row chains every H node to the next one} {
    set parts [rownames::subcircuits [rowbench::slurp [file join $::profile::root spice row50.spice]]]
    set chain {}
    foreach element [dict get $parts row50 elements] {
        set nodes [dict get $element nodes]
        switch [dict get $element model] {
            slice8 {lappend chain [dict get $element name] [lindex $nodes 8] [lindex $nodes 9]}
            pixel {lappend chain [dict get $element name] [lindex $nodes 1] [lindex $nodes 2]}
        }
    }
    set wrong {}
    set expected 1
    foreach {name left right} $chain {
        set width [expr {[string match xs* $name] ? 8 : 1}]
        set next [expr {min($expected + $width, 50)}]
        if {$left ne "h$expected" || $right ne "h$next"} {
            lappend wrong "$name $left $right"
        }
        incr expected $width
    }
    list [expr {$expected - 1}] $wrong
} {50 {}}

# Comparison equations

# Run the model row under uniform light with a given card and return its EDGE bits
proc model_uniform {name current range code settings} {
    set dir [makeDirectory uniform_$name]
    set osdi [profile::compile $dir]
    set card [dict create g_unit 1e-9 gain_iso 0.5 gain_h 0.5 gain_smt 1 trim_step 0.1 \
        lambda_bright 1 lambda_dim 2 floor_bright 50e-12 floor_dim 0.15e-12]
    set card [dict merge $card $settings]
    set line ".model pixel_model akeril_pixel"
    dict for {key value} $card {
        append line " $key=$value"
    }
    set lines [list "* uniform case" [rowbench::slurp [file join $::profile::root model row50_model.spice]] \
        $line "vsupply vpwr 0 1.8" "vrange range 0 [expr {$range eq "bright" ? 1.8 : 0}]"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vtrim$bit trim$bit 0 [expr {($code >> $bit) & 1 ? 1.8 : 0}]"
    }
    set pds {}
    set edges {}
    for {set pixel 1} {$pixel <= 50} {incr pixel} {
        lappend lines "ipd$pixel pd$pixel 0 dc $current"
        lappend pds pd$pixel
        lappend edges edge$pixel
    }
    lappend lines "xrow $pds $edges trim0 trim1 trim2 trim3 range vpwr 0 row50_model" \
        ".control" "pre_osdi $osdi" "set num_threads=1" "op"
    for {set pixel 1} {$pixel <= 50} {incr pixel} {
        lappend lines "echo \"edge $pixel \$&v(edge$pixel)\""
    }
    lappend lines ".endc" ".end"
    rowbench::spit [file join $dir case.sp] [join $lines \n]
    set log [exec sh -c "cd '$dir' && ngspice -b case.sp 2>&1"]
    set bits {}
    foreach {- pixel value} [regexp -all -inline -line {^edge (\d+) (\S+)$} $log] {
        lappend bits [expr {$value > 0.9 ? 1 : 0}]
    }
    if {[llength $bits] != 50} {
        error "the model row printed [llength $bits] EDGE values"
    }
    return [lsort -unique $bits]
}

test compare-1 {I_iso is compared with gain_h times gain_smt, not gain_h alone} {
    list [model_uniform fires 10e-9 bright 0 {gain_iso 0.5 gain_h 0.4}] \
        [model_uniform quiet 10e-9 bright 0 {gain_iso 0.5 gain_h 0.4 gain_smt 1.3}]
} {1 0}

test compare-2 {each range adds its own floor} {
    list [model_uniform bright_fires 1e-9 bright 0 {gain_iso 0.57}] \
        [model_uniform bright_quiet 1e-9 bright 0 {gain_iso 0.53}] \
        [model_uniform dim_fires 1e-12 dim 0 {gain_iso 0.7}] \
        [model_uniform dim_quiet 1e-12 dim 0 {gain_iso 0.6}]
} {1 0 1 0}

test compare-3 {every TRIM bit adds its own weight of steps} {
    set result {}
    foreach code {1 2 4 8} {
        set gain [expr {0.5 * (1 + 0.1 * $code - 0.05)}]
        lappend result [model_uniform below_$code 10e-9 bright [expr {$code - 1}] \
                [list gain_iso $gain floor_bright 0]] \
            [model_uniform at_$code 10e-9 bright $code [list gain_iso $gain floor_bright 0]]
    }
    set result
} {1 0 1 0 1 0 1 0}

test compare-4 {the gain errors raise or lower their own copy} {
    list [model_uniform iso 10e-9 bright 0 {error_iso 0.2}] \
        [model_uniform iso_smt 10e-9 bright 0 {error_iso 0.2 error_smt 0.3}] \
        [model_uniform iso_h 10e-9 bright 0 {error_iso 0.2 error_h 0.3}]
} {1 0 0}

cleanupTests
