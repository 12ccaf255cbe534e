# Whole-IP deck and search helpers

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts rowbench.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc slurp_case {name} {
    rowbench::slurp [file join $::cases $name]
}

test search-result-1 {a finished search stores the code on TRIM_OUT} {
    dict remove [chip::search_result [slurp_case chip_search_done.txt] 1.8] end
} {code 2 done 1 cal_fail 0 failed 0}

test search-result-2 {the end of the search in s} {
    dict get [chip::search_result [slurp_case chip_search_done.txt] 1.8] end
} 0.00563358

test search-result-3 {CAL_FAIL fails the search} {
    dict remove [chip::search_result [slurp_case chip_search_fail.txt] 1.8] end
} {code 15 done 0 cal_fail 1 failed 1}

test search-result-4 {neither CAL_DONE nor CAL_FAIL fails the search} {
    dict remove [chip::search_result [slurp_case chip_search_hung.txt] 1.8] end
} {code 15 done 0 cal_fail 0 failed 1}

test search-result-5 {CAL_FAIL beside CAL_DONE fails, bits read least significant first} {
    dict remove [chip::search_result [slurp_case chip_search_both.txt] 1.8] end
} {code 13 done 1 cal_fail 1 failed 1}

test search-result-6 {CAL_DONE is judged against half the supply} {
    set log "search_s = 0.01\ntrim_levels = 0 0 0 0\ncal_done_v = 0.95\ncal_fail_v = 0\n"
    list [dict get [chip::search_result $log 1.8] failed] \
        [dict get [chip::search_result $log 2.0] failed]
} {0 1}

test search-result-7 {a garbled level fails} -body {
    chip::search_result [slurp_case chip_search_garbled.txt] 1.8
} -returnCodes error -match glob -result {*not a number: 1.8x*}

test search-result-8 {a level between low and high fails} -body {
    chip::search_result [slurp_case chip_search_mid.txt] 1.8
} -returnCodes error -match glob -result {*0.93 is neither low nor high*}

test search-result-9 {three TRIM_OUT levels fail} -body {
    chip::search_result [slurp_case chip_search_three.txt] 1.8
} -returnCodes error -match glob -result {*3 values, expected 4*}

test search-result-10 {a missing CAL_FAIL level fails} -body {
    chip::search_result [slurp_case chip_search_no_fail.txt] 1.8
} -returnCodes error -match glob -result {*printed no cal_fail_v*}

test search-result-11 {an empty log fails} -body {
    chip::search_result "" 1.8
} -returnCodes error -match glob -result {*printed no trim_levels*}

test search-control-1 {the dim search stops at half the supply or at the whole IP's longest search} {
    lrange [chip::search_control dim 1.8] 0 2
} [list {stop when v(done_late) > 0.9} {stop when v(fail_late) > 0.9} \
    "tran 100e-6 [expr {[dict get $chip::search_stops dim]}] 0 100e-6"]

test search-control-2 {the bright search at another supply} {
    lrange [chip::search_control bright 1.62] 0 2
} [list {stop when v(done_late) > 0.81} {stop when v(fail_late) > 0.81} \
    "tran 20e-6 [expr {[dict get $chip::search_stops bright]}] 0 20e-6"]

test search-control-3 {an unknown range fails} -body {
    chip::search_control medium 1.8
} -returnCodes error -match glob -result {*medium*}

cleanupTests
