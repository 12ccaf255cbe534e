#!/usr/bin/env tclsh
# Logic testbench runner

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Check that a tool is on the PATH
proc logic::require {tool} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on the PATH"
    }
}

# Read one non-negative integer figure from a log
proc logic::figure {log name} {
    if {![string is wordchar -strict $name]} {
        error "bad figure name '$name'"
    }
    set matches [regexp -all -inline -line "^$name = (\\S*)\\s*$" $log]
    if {[llength $matches] == 0} {
        error "the log has no '$name = N' line"
    }
    if {[llength $matches] > 2} {
        error "the log has more than one '$name = N' line"
    }
    set value [lindex $matches 1]
    if {![string is digit -strict $value]} {
        error "garbled figure '$name = $value'"
    }
    return [scan $value %d]
}

# Pick the run folder: signoff's, or one under build/ from make
proc logic::work_folder {{name logic}} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build $name]
    }
    file mkdir $folder
    return [file normalize $folder]
}

# Compile a testbench with the RTL and run it, returning its figure
proc logic::run {top sources name {options {}} {tag {}}} {
    variable root
    require iverilog
    require vvp

    set image [file join [work_folder] $top$tag.vvp]
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    foreach path $paths {
        if {![file readable $path]} {
            error "$top needs $path, which is missing"
        }
    }

    puts "$top: compiling [llength $paths] sources"
    flush stdout
    if {[catch {exec iverilog -g2012 {*}$options -s $top -o $image {*}$paths 2>@1} message]} {
        error "iverilog failed for $top: $message"
    }

    puts "$top: running"
    flush stdout
    set failed [catch {exec -ignorestderr vvp -n $image 2>@1} log]
    puts $log
    if {$failed} {
        error "vvp stopped with an error in $top"
    }
    return [figure $log $name]
}

# Run the self-checking bench
proc logic::bench {} {
    set value [run logic_bench {
        rtl/akeril_ctrl.sv
        benches/logic/row_model.sv
        benches/logic/logic_bench.sv
    } failures]
    puts "logic_bench: $value failed checks"
    return $value
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::bench} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
    exit 0
}
