# Copy mismatch of the pixel

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts model_mismatch.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc case_text {name} {
    rowbench::slurp [file join $::cases $name]
}

proc rounded {values} {
    lmap value $values {format %.4g $value}
}

# Deck

test deck-1 {each pixel stands alone with its B held at the trip} {
    set text [mismatch::deck "* header" "* cells"]
    list [regexp -line {^xbright_1 pd_bright_1 h_bright_1 h_bright_1 } $text] \
        [regexp -line {^vhold_dim_3 xdim_3\.b 0 0\.75$} $text] \
        [regexp -all -line {^x(bright|dim)_\d+ } $text]
} {1 1 6}

test deck-2 {each range has its own bias generator at its RANGE level} {
    set text [mismatch::deck "* header" "* cells"]
    list [regexp -line {^vrange_bright range_bright 0 \{vdd\}$} $text] \
        [regexp -line {^vrange_dim range_dim 0 0$} $text]
} {1 1}

# Copies of a log

test copies-1 {a sample's log gives three pixels a range with their currents} {
    set copies [mismatch::copies [case_text model_mismatch_log.txt]]
    list [lsort [dict keys $copies]] [llength [dict get $copies dim]] \
        [dict get [lindex [dict get $copies bright] 1] iso]
} {{bright dim} 3 1.23764E-08}

test copies-2 {pixels come in pixel order whatever the order of the lines} {
    set copies [mismatch::copies [case_text model_mismatch_known.txt]]
    lmap values [dict get $copies dim] {dict get $values smoothed}
} {0.51e-11 0.5e-11 0.49e-11}

test copies-3 {a missing pixel is an error} -body {
    mismatch::copies [regsub -line {^copy dim 2 .*$} [case_text model_mismatch_known.txt] {}]
} -returnCodes error -match glob -result {*the dim range has no pixel 2*}

test copies-4 {a pixel printed twice is an error} -body {
    set text [case_text model_mismatch_known.txt]
    mismatch::copies "$text\ncopy bright 2 photo 1 iso 1 injected 1 vertical 1 smoothed 1"
} -returnCodes error -match glob -result {*pixel 2 of the bright range is printed twice*}

test copies-5 {a garbled current is an error} -body {
    mismatch::copies [string map {"iso 1.00e-8" "iso 1.0Oe-8"} [case_text model_mismatch_known.txt]]
} -returnCodes error -match glob -result {*iso current of bright pixel 2 is not a number*}

test copies-6 {a missing current is an error} -body {
    mismatch::copies [string map {"vertical 0.5e-11 smoothed 0.49e-11" "smoothed 0.49e-11"} \
        [case_text model_mismatch_known.txt]]
} -returnCodes error -match glob -result {*pixel 3 of the dim range has no vertical current*}

test copies-7 {a zero current is an error} -body {
    mismatch::copies [string map {"smoothed 1.03e-8" "smoothed 0"} [case_text model_mismatch_known.txt]]
} -returnCodes error -match glob -result {*no positive smoothed current*}

test copies-8 {ranges of different lengths are an error} -body {
    mismatch::copies [regsub -line {^copy bright 3 .*$} [case_text model_mismatch_known.txt] {}]
} -returnCodes error -match glob -result {*print * and * pixels*}

test copies-9 {a log without copies is an error} -body {
    mismatch::copies "running copies\ncpu_s = 1\n"
} -returnCodes error -match glob -result {*no copy lines*}

# Statistics

test sigma-1 {sample standard deviation} {
    format %.6f [mismatch::sigma {1 2 3 4}]
} 1.290994

test sigma-2 {one value has no spread} -body {
    mismatch::sigma {1}
} -returnCodes error -match glob -result {*too few*}

test errors-1 {errors are relative to the mean} {
    rounded [mismatch::errors {0.495 0.5 0.505}]
} {-0.01 0 0.01}

test correlation-1 {equal, opposite and unrelated lists} {
    rounded [list [mismatch::correlation {1 2 3} {2 4 6}] [mismatch::correlation {1 2 3} {3 2 1}] \
        [mismatch::correlation {1 -1 1 -1} {1 1 -1 -1}]]
} {1 -1 0}

test correlation-2 {a flat list is an error} -body {
    mismatch::correlation {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {*without spread*}

test correlation-3 {lists of different lengths are an error} -body {
    mismatch::correlation {1 2 3} {1 2}
} -returnCodes error -match glob -result {*3 and 2 values*}

# Spread of a range

test spread-1 {sigmas of 1, 2 and 3% in the known case, each copy its own ratio} {
    set spread [mismatch::spread [dict get [mismatch::copies [case_text model_mismatch_known.txt]] bright]]
    rounded [lmap name {sigma_iso_pct sigma_h_pct sigma_smt_pct mean_iso mean_h mean_smt} {
        dict get $spread $name}]
} {1 2 3 0.5 0.5 1}

test spread-2 {the known case's correlations carry their signs} {
    set spread [mismatch::spread [dict get [mismatch::copies [case_text model_mismatch_known.txt]] bright]]
    rounded [lmap name {correlation_iso_h correlation_iso_smt correlation_h_smt} {dict get $spread $name}]
} {1 -1 -1}

test spread-3 {the smoothed copy is divided by the vertical current, not the photocurrent} {
    set spread [mismatch::spread [dict get [mismatch::copies [case_text model_mismatch_known.txt]] dim]]
    rounded [list [dict get $spread mean_smt] [dict get $spread sigma_smt_pct]]
} {1 2}

cleanupTests
