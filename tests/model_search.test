# Trim search on the row model

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts model_search.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc case_text {name} {
    rowbench::slurp [file join $::cases $name]
}

proc rounded {values} {
    lmap value $values {format %.4g $value}
}

# Write sample logs into a signoff sim folder, one text a sample
proc mismatch_run {name corner texts} {
    set dir [makeDirectory $name]
    file delete -force [file join $dir spec]
    set sample 0
    foreach text $texts {
        incr sample
        set folder [file join $dir spec model_mismatch ${corner}_sample_$sample]
        file mkdir $folder
        rowbench::spit [file join $folder command.log] $text
    }
    return $dir
}

# Normal draws

test normals-1 {the same seed gives the same numbers} {
    expr {[search::normals 6 1] eq [search::normals 6 1] && [search::normals 6 1] ne [search::normals 6 2]}
} 1

test normals-2 {mean 0 and sigma 1 over many draws} {
    set values [search::normals 20000 1]
    set mean [mismatch::mean $values]
    set sigma [mismatch::sigma $values]
    list [expr {abs($mean) < 0.03}] [expr {abs($sigma - 1) < 0.02}] [llength $values]
} {1 1 20000}

test normals-3 {an odd count is cut to length} {
    llength [search::normals 5 3]
} 5

# Covariance and its factor

test cholesky-1 {known factor} {
    rounded [concat {*}[search::cholesky {{4 2} {2 3}}]]
} {2 0 1 1.414}

test cholesky-2 {a matrix that is not positive definite is an error} -body {
    search::cholesky {{1 2} {2 1}}
} -returnCodes error -match glob -result {*not positive definite*}

test cholesky-3 {an asymmetric matrix is an error} -body {
    search::cholesky {{4 1} {2 3}}
} -returnCodes error -match glob -result {*not symmetric*}

test covariance-1 {sigmas in % and correlations give the covariance} {
    set spread [dict create sigma_iso_pct 1 sigma_h_pct 2 sigma_smt_pct 3 \
        correlation_iso_h 0.5 correlation_iso_smt 0 correlation_h_smt -0.5]
    rounded [concat {*}[search::covariance $spread]]
} {0.0001 0.0001 0 0.0001 0.0004 -0.0003 0 -0.0003 0.0009}

test draw-1 {uncorrelated errors are the normals times their sigmas} {
    set lower {{0.01 0 0} {0 0.02 0} {0 0 0.03}}
    set errors [search::draw_errors $lower {1 2 3 -1 -2 -3}]
    list [rounded [dict values [dict get $errors 1]]] [rounded [dict values [dict get $errors 2]]] \
        [dict keys [dict get $errors 1]]
} {{0.01 0.04 0.09} {-0.01 -0.04 -0.09} {error_iso error_h error_smt}}

test draw-2 {a correlated error takes its share of the first normal} {
    set lower [search::cholesky [search::covariance [dict create sigma_iso_pct 1 sigma_h_pct 1 \
        sigma_smt_pct 1 correlation_iso_h 0.6 correlation_iso_smt 0 correlation_h_smt 0]]]
    rounded [dict values [dict get [search::draw_errors $lower {1 0 0}] 1]]
} {0.01 0.006 0}

test draw-3 {normals that do not fill whole pixels are an error} -body {
    search::draw_errors {{1 0 0} {0 1 0} {0 0 1}} {1 2 3 4}
} -returnCodes error -match glob -result {*4 normals*}

# Pooled samples

test pooled-1 {two samples pool six pixels a range} {
    set dir [mismatch_run pooled_two tt [list [case_text model_mismatch_log.txt] \
        [case_text model_mismatch_known.txt]]]
    set pooled [search::pooled $dir tt 2]
    list [llength [dict get $pooled copies bright]] [llength [dict get $pooled copies dim]] \
        [dict get $pooled cpu]
} {6 6 3.4}

test pooled-7 {a sample without its CPU time is an error} -body {
    set text [regsub -line {^cpu_s = .*$} [case_text model_mismatch_known.txt] {}]
    search::pooled [mismatch_run pooled_cpu tt [list $text]] tt 1
} -returnCodes error -match glob -result {*printed no cpu_s*}

test pooled-2 {a missing sample is an error} -body {
    set dir [mismatch_run pooled_missing tt [list [case_text model_mismatch_log.txt]]]
    search::pooled $dir tt 2
} -returnCodes error -match glob -result {*no log of model_mismatch at tt*}

test pooled-3 {more samples than asked for are an error} -body {
    set dir [mismatch_run pooled_extra tt [list [case_text model_mismatch_log.txt] \
        [case_text model_mismatch_known.txt]]]
    search::pooled $dir tt 1
} -returnCodes error -match glob -result {*more than 1 samples*}

test pooled-4 {a repeated draw is an error} -body {
    set text [case_text model_mismatch_log.txt]
    search::pooled [mismatch_run pooled_repeat tt [list $text $text]] tt 2
} -returnCodes error -match glob -result {*sample 2 at tt repeats*}

test pooled-5 {a sample without its probe is an error} -body {
    set text [regsub -line {^probe_mp2_mv = .*$} [case_text model_mismatch_log.txt] {}]
    search::pooled [mismatch_run pooled_probe tt [list $text]] tt 1
} -returnCodes error -match glob -result {*printed no probe_mp2_mv*}

test pooled-6 {a sample that drew no mismatch is an error} -body {
    set text [string map {"probe_mp2_mv = 0.313322" "probe_mp2_mv = 0"} [case_text model_mismatch_log.txt]]
    search::pooled [mismatch_run pooled_zero tt [list $text]] tt 1
} -returnCodes error -match glob -result {*drew no mismatch*}

# Results

test failure-1 {a correct draw has no failure} {
    search::failure [dict create failed 0 boundary_error_px 0.0 false_px 0 false_pixels {}]
} {}

test failure-2 {every failure of a draw is named} {
    search::failure [dict create failed 1 boundary_error_px 2.0 false_px 2 false_pixels {5 40}]
} {failed search, boundary 2 px off, false 5 and 40}

test codes-1 {stored codes are counted in code order} {
    search::code_counts [list {code 3} {code 2} {code 3} {code 10}]
} {2: 1, 3: 2, 10: 1}

cleanupTests
