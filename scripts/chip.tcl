# Whole-IP deck and the logic's own trim search

namespace eval chip {
    # Longest search, in s: the initial wait, then a settle and a watch
    # for each of the sixteen codes
    variable search_stops {bright 0.040 dim 0.540}
}

# Logic wrapper with the project root filled in, on its own clock
#
# The logic runs its own 20 kHz clock (+own_clock), and CLK only reaches
# its input bridge.
proc chip::ctrl_text {text root} {
    set count [regsub {sim_args=\["\$ROOT/build/logic/ctrl_cosim.vvp"\]} $text \
        {sim_args=["$ROOT/build/logic/ctrl_cosim.vvp" "+own_clock"]} text]
    if {$count != 1} {
        error "ctrl netlist names the logic image $count times"
    }
    return [string map [list {$ROOT} $root] $text]
}

# Deck of the whole IP
proc chip::deck {title header currents setting options} {
    set root $rowbench::root
    set lines [list "* $title" $header]

    # A looser reltol halves the time points of a co-simulated search
    if {[dict exists $options reltol]} {
        lappend lines ".option reltol=[dict get $options reltol]"
    }
    lappend lines [dict get [rowbench::cells] text] \
        [rowbench::slurp [file join $root spice row50.spice]]
    lappend lines [ctrl_text [rowbench::slurp [file join $root spice ctrl.spice]] $root]
    foreach name {stimulator akeril} {
        lappend lines [rowbench::slurp [file join $root spice $name.spice]]
    }

    # Supplies and references, steady or ramped from 0 V over the given time
    set supplies [list "{vdd}" "{vddh}" [expr {[dict get $setting range] ? "{vdd}" : 0}]]
    if {[dict exists $options ramp]} {
        set ramped {}
        foreach level $supplies {
            lappend ramped "pwl(0 0 [dict get $options ramp] $level)"
        }
        set supplies $ramped
    }
    lassign $supplies supply supplyh range_level
    lappend lines "vsupply vpwr 0 $supply" "vsupplyh vpwrh 0 $supplyh" \
        "iref vpwr iref_pix 10n" "istim 0 iref_stim 1u" \
        "rrange range_src range 1k" "vrange range_src 0 $range_level"

    # Photodiodes and EDGE loads
    lassign [rowbench::photodiodes $currents] diodes pds edges
    lappend lines {*}$diodes

    # Hold CLK low, which the co-simulated logic does not use, and drive
    # reset and the other inputs through 1 kOhm
    lappend lines "vclock clk 0 0" \
        "vrst rst_src 0 [dict get $options reset]" \
        "rrst rst_src rst_n 1k"
    if {[dict exists $options extra_lines]} {
        lappend lines {*}[dict get $options extra_lines]
    }
    foreach {name wave} [dict get $options inputs] {
        lappend lines "v$name ${name}_src 0 $wave" "r$name ${name}_src $name 1k"
    }

    # Electrode and the top cell
    lappend lines "velectrode e1 e1m 0" "relectrode e1m em 1k" "celectrode em e2 1u" \
        "xtop vpwr 0 vpwrh iref_pix iref_stim range clk rst_n cal stim\
            code0 code1 code2 code3 code4 trim_in0 trim_in1 trim_in2 trim_in3 trim_load\
            tout0 tout1 tout2 tout3 busy cal_done cal_fail e1 e2 $pds $edges akeril"
    if {[dict exists $options save] && [llength [dict get $options save]]} {
        lappend lines ".save [join [dict get $options save]]"
    }

    # Solve with KLU where asked. A bar whose operating point fell back runs
    # again with Sparse 1.3 through rowbench::solve, while the logic's
    # search, which starts from reset, runs once.
    set solver [expr {[dict exists $options klu] ? [list "option klu"] : {}}]
    lappend lines ".control" "set num_threads=1" {*}$solver {*}[dict get $options control] \
        ".endc" ".end"
    return [join $lines \n]
}

# Idle levels of the inputs that a run does not use
proc chip::idle_inputs {} {
    set inputs {cal 0 stim 0 trim_load 0}
    foreach name {code0 code1 code2 code3 code4 trim_in0 trim_in1 trim_in2 trim_in3} {
        lappend inputs $name 0
    }
    return $inputs
}

# Control lines of a search, which stops at the longest search after its
# start or once the delayed CAL_DONE or CAL_FAIL crosses half the supply
proc chip::search_control {range supply {start 0} {initial ""}} {
    variable search_stops
    set tmax [dict get $rowbench::ranges $range tmax]
    set stop [expr {$start + [dict get $search_stops $range]}]
    set half [expr {0.5 * $supply}]
    if {$initial ni {"" uic}} {
        error "unknown initial condition $initial"
    }
    return [list \
        "stop when v(done_late) > $half" \
        "stop when v(fail_late) > $half" \
        [string trim "tran $tmax $stop 0 $tmax $initial"] \
        "let last = length(time) - 1" \
        "let search_end = time\[last\]" \
        "echo \"search_s = \$&search_end\"" \
        "let level0 = v(tout0)\[last\]" "let level1 = v(tout1)\[last\]" \
        "let level2 = v(tout2)\[last\]" "let level3 = v(tout3)\[last\]" \
        "echo \"trim_levels = \$&level0 \$&level1 \$&level2 \$&level3\"" \
        "let done_level = v(cal_done)\[last\]" "let fail_level = v(cal_fail)\[last\]" \
        "echo \"cal_done_v = \$&done_level\"" \
        "echo \"cal_fail_v = \$&fail_level\""]
}

# Delay of CAL_DONE and CAL_FAIL by about three clock cycles, so that the
# register is read after it has taken the stored code
proc chip::search_delays {} {
    list "rdone cal_done done_late 1meg" "cdone done_late 0 200p" \
        "rfail cal_fail fail_late 1meg" "cfail fail_late 0 200p"
}

# Stored code and outcome of a search from its log
#
# A search that ends with CAL_FAIL, or with neither CAL_DONE nor CAL_FAIL,
# has failed.
proc chip::search_result {log supply} {
    set levels [rowbench::printed_list $log trim_levels 4]
    set done [expr {[rowbench::printed $log cal_done_v] > 0.5 * $supply}]
    set fail [expr {[rowbench::printed $log cal_fail_v] > 0.5 * $supply}]
    return [dict create code [rowbench::code $levels $supply] done $done cal_fail $fail \
        failed [expr {$fail || !$done}] end [rowbench::printed $log search_s]]
}

# The logic's own search under uniform light, one run
#
# The search starts from the row's operating point in reset, with every
# input idle, and CAL is pulsed once the logic has left reset.
proc chip::logic_search {range header supply name} {
    set setting [dict get $rowbench::ranges $range]
    set view [dict get [rowbench::cells] view]
    set control [list {*}[search_control $range $supply] \
        {*}[rowbench::draw_lines $view xtop.xrow]]
    set inputs [dict merge [idle_inputs] [list cal [rowbench::pulse 0.3e-3 0.5e-3]]]
    set options [dict create inputs $inputs control $control reltol 3e-3 klu 1 \
        reset "pwl(0 0 0.1m 0 0.10001m {vdd})" extra_lines [search_delays] \
        save {v(done_late) v(fail_late) v(cal_done) v(cal_fail)
            v(tout0) v(tout1) v(tout2) v(tout3)}]
    set lit [dict get $setting lit]
    set text [deck "logic trim search" $header [rowbench::currents uniform $lit $lit 50] \
        $setting $options]
    set log [rowbench::simulate $name $text]
    if {[rowbench::fallbacks $log]} {
        puts "$name: the operating point before reset came from the transient fallback"
    }
    set result [search_result $log $supply]
    dict set result log $log
    return $result
}
