# Whole-IP bench helpers

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts system.tcl]

proc parts {args} {
    set parts [dict create bright_cal_done 1 bright_cal_fail 0 dim_cal_done 1 dim_cal_fail 0 \
        bright_code 2 dim_code 1 \
        bright_boundary_error_px 0 bright_false_px 0 dim_boundary_error_px 1 dim_false_px 0 \
        bright_p_offset_mv 0.2 dim_p_offset_mv 0.9 bright_edge_settle_ms 0.41 dim_edge_settle_ms 9.8 \
        anodic_nc 270 cathodic_nc 268 imbalance_pct 0.7]
    return [dict merge $parts $args]
}

test failures-1 {a clean run has no failed part} {
    system::failures [parts]
} {}

test failures-2 {each broken part is named} {
    system::failures [parts dim_cal_fail 1 bright_false_px 1 dim_boundary_error_px 2]
} {bright_false dim_trim dim_boundary}

test failures-3 {a boundary error of one pixel passes, two fail} {
    list [system::failures [parts bright_boundary_error_px 1]] \
        [system::failures [parts bright_boundary_error_px 2]]
} {{} bright_boundary}

test failures-4 {charge 5% off passes, 6% off fails, either side} {
    list [system::failures [parts anodic_nc 256.6]] [system::failures [parts anodic_nc 253]] \
        [system::failures [parts cathodic_nc 287]]
} {{} anodic_charge cathodic_charge}

test failures-5 {imbalance over 1% fails} {
    system::failures [parts imbalance_pct 1.2]
} imbalance

test charges-1 {charge follows the capacitor voltage} {
    set result [system::charges 0.270 0.0027]
    list [format %.1f [dict get $result anodic_nc]] [format %.1f [dict get $result cathodic_nc]] \
        [format %.2f [dict get $result imbalance_pct]]
} {270.0 267.3 1.00}

test charges-2 {excess second-phase charge counts as imbalance too} {
    set result [system::charges 0.270 -0.0054]
    list [format %.1f [dict get $result cathodic_nc]] [format %.2f [dict get $result imbalance_pct]]
} {275.4 2.00}

test failures-6 {a missing part is an error} -body {
    system::failures [dict remove [parts] anodic_nc]
} -returnCodes error -match glob -result {*anodic_nc*}

test failures-10 {a bar whose EDGE still changes after its window opens fails} {
    list [system::failures [parts dim_edge_settle_ms 16.0]] [system::failures [parts dim_edge_settle_ms 16.28]] \
        [system::failures [parts bright_edge_settle_ms 1.2]]
} {{} dim_late bright_late}

test failures-9 {a bar whose P is more than 1 mV off its DC level fails} {
    list [system::failures [parts dim_p_offset_mv 1.0]] [system::failures [parts bright_p_offset_mv 1.1]]
} {{} bright_not_still}

# Logic wrapper of the co-simulation
set ctrl [rowbench::slurp [file join $rowbench::root spice ctrl.spice]]

test ctrl-3 {the logic runs its own clock and takes the root} {
    set logic [chip::ctrl_text $ctrl /root]
    list [regexp {alogic \[ d_clk d_rst_n_b} $logic] \
        [regexp {sim_args=\["/root/build/logic/ctrl_cosim.vvp" "\+own_clock"\]} $logic]
} {1 1}

test ctrl-5 {a wrapper that names no logic image is an error} -body {
    regsub {sim_args=\[[^]]*\]} $ctrl {sim_args=[]} broken
    chip::ctrl_text $broken /root
} -returnCodes error -match glob -result {*names the logic image 0 times*}

# The logic runs its own clock in co-simulation, so no analog bench
# drives CLK into it. The top cell's wiring of CLK is checked here.
proc logic_node {text pin} {
    set ctrl [rowbench::slurp [file join $rowbench::root spice ctrl.spice]]
    regsub -all {\n\+} $ctrl " " ctrl
    regsub -all {\n\+} $text " " text
    if {![regexp -line {^\.subckt ctrl (.*)$} $ctrl -> pins]} {
        error "no ctrl subcircuit"
    }
    if {![regexp -line {^xctrl (.*)$} $text -> nodes]} {
        error "no xctrl instance"
    }
    set place [lsearch -exact $pins $pin]
    if {$place < 0 || [llength $nodes] != [llength $pins] + 1} {
        error "xctrl has [llength $nodes] nodes for [llength $pins] pins and a name"
    }
    lindex $nodes $place
}

test clock-1 {the top cell's CLK pin reaches the logic's CLK pin} {
    set text [rowbench::slurp [file join $rowbench::root spice akeril.spice]]
    list [logic_node $text CLK] [logic_node $text RST_N]
} {CLK RST_N}

test clock-2 {a top cell with CLK and RST_N swapped is found} {
    set text [rowbench::slurp [file join [file dirname [file normalize [info script]]] \
        cases akeril_clk_miswired.spice]]
    list [logic_node $text CLK] [logic_node $text RST_N]
} {RST_N CLK}

# Settling of B after the stored code is loaded
set cases [file join [file dirname [file normalize [info script]]] cases]

test settle-1 {the latest column to settle sets the time} {
    system::settle_time [file join $cases settle_b.txt] 0.01 6e-3
} 4e-3

test settle-2 {the columns in the other order give the same time} {
    system::settle_time [file join $cases settle_b_swapped.txt] 0.01 6e-3
} 4e-3

test settle-3 {a wider band settles earlier} {
    system::settle_time [file join $cases settle_b.txt] 0.05 6e-3
} 2e-3

test settle-4 {rows after the window end are left out} {
    system::settle_time [file join $cases settle_b.txt] 0.01 3e-3
} 3e-3

test offset-1 {the farthest column at the time is taken, in either order} {
    list [format %.3f [system::offset_mv [file join $cases settle_b.txt] 2e-3 {0.72 0.70}]] \
        [format %.3f [system::offset_mv [file join $cases settle_b_swapped.txt] 2e-3 {0.70 0.72}]]
} {40.000 40.000}

test offset-2 {levels that are met give no offset} {
    format %.3f [system::offset_mv [file join $cases settle_b.txt] 6e-3 {0.72 0.70}]
} 0.000

test offset-3 {a level count that differs from the columns is an error} -body {
    system::offset_mv [file join $cases settle_b.txt] 6e-3 {0.72}
} -returnCodes error -match glob -result {*2 columns for 1 levels*}

test settle-5 {a missing table is an error} -body {
    system::settle_time [file join $cases no_such_table.txt] 0.01 6e-3
} -returnCodes error -match glob -result {*no such file*}

test settle-6 {a garbled table is an error} -body {
    system::settle_time [file join $cases settle_b_garbled.txt] 0.01 6e-3
} -returnCodes error -match glob -result {*not a number*}

test last_crossing-1 {the last crossing up to the limit, over every column} {
    set path [file join $cases system_crossings.txt]
    list [system::last_crossing $path 0.9 3e-3] [system::last_crossing $path 0.9 4e-3] \
        [system::last_crossing $path 0.9 0.5e-3]
} {0.002 0.004 0}

cleanupTests
