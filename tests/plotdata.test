# Datasheet plot data tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts plotdata.tcl]
source $script
set cases [file join $here cases]

proc case {name} {
    return [file join $::cases $name]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a throwaway file
proc scratch {text} {
    set channel [file tempfile path akeril_plot.txt]
    puts -nonewline $channel $text
    close $channel
    lappend ::scratch $path
    return $path
}
set scratch {}

# Run the command line, returning exit status and output
proc run {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
    }
    return [list $status $output]
}

# Round every number of a list of rows
proc rounded {rows} {
    lmap row $rows {lmap value $row {
        if {[string equal $value NaN]} { set value } else { format %.4g [expr {abs($value) < 1e-9 ? 0 : $value}] }
    }}
}

# Drop one whitespace-separated column from every line of a table
proc without_column {text index} {
    join [lmap line [split [string trimright $text \n] \n] {
        join [lreplace [regexp -all -inline {\S+} $line] $index $index] " "
    }] \n
}

set output [file join [temporaryDirectory] akeril_plot.dat]

# EDGE intervals
test plot-1.1 {known intervals, with one open at the start and two at the end} -body {
    lassign [plotdata::edge_intervals [case plot_edges_bright.txt] 1.8] intervals last
    list [lmap interval $intervals {lmap value $interval {format %g $value}}] $last
} -result {{{5 0.0001 0.0002} {20 0.0002 0.0005} {21 0.0001 0.0003} {30 0 0.0002} {30 0.0004 0.0005}} 0.0005}

test plot-1.2 {the level follows the supply: 0.95 V is high at 1.8 V and low at 2.0 V} -body {
    lmap interval [lindex [plotdata::edge_intervals [case plot_edges_bright.txt] 2.0] 0] {lindex $interval 0}
} -result {20 21 30 30}

test plot-1.3 {a garbled level fails} -body {
    set text [slurp [case plot_edges_bright.txt]]
    regsub {1\.8 } $text {1.8x } text
    plotdata::edge_intervals [scratch $text] 1.8
} -returnCodes error -match glob -result {*not a number: 1.8x*}

test plot-1.4 {a missing pixel column fails} -body {
    plotdata::edge_intervals [scratch [without_column [slurp [case plot_edges_bright.txt]] 37]] 1.8
} -returnCodes error -match glob -result {*no column for pixel 37*}

test plot-1.5 {time that runs backwards fails} -body {
    set lines [split [string trimright [slurp [case plot_edges_bright.txt]] \n] \n]
    set text [join [list {*}[lrange $lines 0 1] [lindex $lines 3] [lindex $lines 2] {*}[lrange $lines 4 end]] \n]
    plotdata::edge_intervals [scratch $text] 1.8
} -returnCodes error -match glob -result {*decreases*}

test plot-1.6 {a missing record fails} -body {
    plotdata::edge_intervals [case plot_no_such_file.txt] 1.8
} -returnCodes error -match glob -result {*no such file*}

test plot-1.7 {both ranges written in ms with their windows} -body {
    file delete $output $output.gp
    set status [lindex [run edges [case plot_edges_bright.txt] [case plot_edges_dim.txt] 1.8 $output] 0]
    list $status [slurp $output] [slurp $output.gp]
} -result {0 {# bright: pixel start_ms end_ms
5 0.1 0.2
20 0.2 0.5
21 0.1 0.3
30 0 0.2
30 0.4 0.5


# dim: pixel start_ms end_ms
20 4 8
30 6 8


} {bright_from = 1
bright_to = 3
bright_end = 0.5
dim_from = 16
dim_to = 18
dim_end = 8
}}

test plot-1.8 {a missing dim record exits non-zero and writes nothing} -body {
    file delete $output $output.gp
    set status [lindex [run edges [case plot_edges_bright.txt] [case plot_no_such_file.txt] 1.8 $output] 0]
    list $status [file exists $output] [file exists $output.gp]
} -result {1 0 0}

test plot-1.9 {a range in which no pixel fires fails} -body {
    plotdata::write_edges [case plot_edges_bright.txt] [case plot_edges_dim.txt] 10 $output
} -returnCodes error -match glob -result {*no pixel fires*}

# Pulse pair
test plot-2.1 {current in mA against time in us, sign kept} -body {
    set rows [rounded [plotdata::pulse_rows [case stim_pulse.txt]]]
    list [llength $rows] [lindex $rows 5] [lindex $rows 14] [lindex $rows end]
} -result {21 {160 1.8} {360 -1.78} {600 0}}

test plot-2.2 {a garbled pulse record fails} -body {
    plotdata::pulse_rows [case stim_pulse_garbled.txt]
} -returnCodes error -match glob -result {*stim_pulse_garbled.txt:*}

test plot-2.3 {a record without the current fails} -body {
    plotdata::pulse_rows [scratch [without_column [slurp [case stim_pulse.txt]] 1]]
} -returnCodes error -match glob -result {*no column current*}

# DAC transfer
test plot-3.1 {known steps: code 8 low by 0.3 LSB, codes 20 to 23 bowed up to 0.6 LSB} -body {
    set rows [rounded [plotdata::dac_rows [case stim_linearity.txt]]]
    list [lindex $rows 0] [lindex $rows 8] [lindex $rows 9] [lindex $rows 22] [lindex $rows 24] [lindex $rows 31]
} -result {{0 0.001 NaN 0} {8 0.4476 -0.3 -0.3} {9 0.523 0.3 0} {22 1.312 0.2 0.6} {24 1.393 -0.4 0} {31 1.799 0 0}}

test plot-3.2 {the largest step and bow agree with the linearity figures} -body {
    set rows [plotdata::dac_rows [case stim_linearity.txt]]
    set figures [stim::linearity [stim::read_codes [case stim_linearity.txt]]]
    set dnl [tcl::mathfunc::max {*}[lmap row [lrange $rows 1 end] {expr {abs([lindex $row 2])}}]]
    set inl [tcl::mathfunc::max {*}[lmap row $rows {expr {abs([lindex $row 3])}}]]
    list [expr {abs($dnl - [dict get $figures dnl_lsb]) < 1e-12}] [expr {abs($inl - [dict get $figures inl_lsb]) < 1e-12}]
} -result {1 1}

test plot-3.3 {a record short of code 31 fails} -body {
    plotdata::dac_rows [case stim_linearity_short.txt]
} -returnCodes error -match glob -result {*code 31 is missing*}

test plot-3.4 {the command line writes 32 codes and NaN for the step below code 0} -body {
    file delete $output
    set status [lindex [run dac [case stim_linearity.txt] $output] 0]
    set lines [split [string trimright [slurp $output] \n] \n]
    list $status [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 9]
} -result {0 33 {# code current_ma dnl_lsb inl_lsb} {0 0.001 NaN 0} {8 0.4476 -0.3 -0.3}}

# Smoothing-node profile
test plot-4.1 {known profile in nA, in pixel order whatever the log's order} -body {
    set rows [rounded [plotdata::profile_rows [case plot_profile.txt]]]
    list [llength $rows] [lindex $rows 0] [lindex $rows 1] [lindex $rows 6] [lindex $rows end]
} -result {50 {1 0.1 0.102} {2 0.2 0.202} {7 0.7 0.702} {50 5 5.002}}

test plot-4.2 {a missing pixel fails} -body {
    regsub -line {^profile 37 .*\n} [slurp [case plot_profile.txt]] {} text
    plotdata::profile_rows [scratch $text]
} -returnCodes error -match glob -result {*no profile line for pixel 37*}

test plot-4.3 {a pixel printed twice fails} -body {
    plotdata::profile_rows [scratch "[slurp [case plot_profile.txt]]profile 12 1e-9 1e-9\n"]
} -returnCodes error -match glob -result {*pixel 12 appears twice*}

test plot-4.4 {a garbled current fails} -body {
    regsub -line {^profile 9 (\S+) \S+$} [slurp [case plot_profile.txt]] {profile 9 \1 nan} text
    plotdata::profile_rows [scratch $text]
} -returnCodes error -match glob -result {*model current is not a number: nan*}

test plot-4.5 {a profile line short of a field fails} -body {
    regsub -line {^profile 9 (\S+) \S+$} [slurp [case plot_profile.txt]] {profile 9 \1} text
    plotdata::profile_rows [scratch $text]
} -returnCodes error -match glob -result {*expected profile K TRANSISTOR MODEL*}

test plot-4.6 {a pixel outside the row fails} -body {
    plotdata::profile_rows [scratch "[slurp [case plot_profile.txt]]profile 51 1e-9 1e-9\n"]
} -returnCodes error -match glob -result {*no such pixel: 51*}

test plot-4.7 {a log without the profile fails, as does a missing log} -body {
    list [catch {plotdata::profile_rows [case stim_pulse.txt]} message] $message \
        [catch {plotdata::profile_rows [case plot_no_such_file.txt]} message] [string match *no*such*file* $message]
} -match glob -result {1 {*no profile line for pixel 1} 1 1}

test plot-4.8 {the command line exits non-zero on a garbled log} -body {
    lindex [run profile [scratch "profile 1 x y\n"] $output] 0
} -result 1

# Usage
test plot-5.1 {an unknown plot exits non-zero} -body {
    lindex [run spectrum a b] 0
} -result 1

foreach path $scratch {
    file delete $path
}
file delete $output $output.gp
cleanupTests
