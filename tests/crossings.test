# Range crossing tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts crossings.tcl]
cd $crossings::root
set cases [file join $here cases]
set fixtures [file join $here fixtures]
set akeril [crossings::configuration signoff/akeril.toml]
set extra [crossings::configuration sweeps/crossings.toml]

proc case {name} {
    crossings::slurp [file join $::cases $name]
}

proc fixture {name} {
    crossings::slurp [file join $::fixtures $name]
}

# Numbers of a phrase, in order
proc numbers {phrase} {
    regexp -all -inline {[0-9]+(?:\.[0-9]+)?} $phrase
}

# Conditions of every combination, as name process vdd temp res
proc combinations {} {
    set result {}
    dict for {name combination} $crossings::combinations {
        set conditions [crossings::conditions $::extra $name]
        lappend result [list $name {*}[lmap key {process vdd temp res} {dict get $conditions $key}]]
    }
    return $result
}

# A row bench's log with some figures replaced
proc log_with {args} {
    set text [case crossings_row_dim.txt]
    foreach {name value} $args {
        if {$value eq ""} {
            regsub -all -line "^$name = .*\$\n?" $text "" text
        } else {
            regsub -all -line "^$name = .*\$" $text "$name = $value" text
        }
    }
    return $text
}

# signoff's output for a clean row_dim run, and its table at --samples 0
set clean "row_dim tt temp=10.0 vdd=1.62: trim_code=1, boundary_error_px=0, false_px=0\n"
set empty_table [fixture crossings_empty_table.md]
set dim_rows [crossings::rows $akeril row_dim]

proc judge {args} {
    set options [dict merge [list -output $::clean -status 0 -log [log_with] \
        -table $::empty_table -rows $::dim_rows] $args]
    dict with options {
        return [dict get [crossings::judge row_dim ${-output} ${-status} ${-log} ${-table} ${-rows}] reasons]
    }
}

# Check the combinations against the specification's words
#
# "It then holds over a 1.62 to 1.98 V pixel supply, a 3.135 to 3.465 V
# stimulator supply, and 10 to 45 C." "It runs the project's benches at
# typical, slow and fast corners of process, supply and temperature."
set supply_words "a 1.62 to 1.98 V pixel supply"
set temperature_words "10 to 45 C"

test combinations-1 {every supply is an end of the pixel supply range} {
    set ends [numbers $supply_words]
    lsort -unique [lmap combination [combinations] {
        expr {[lindex $combination 2] in $ends ? "end" : [lindex $combination 2]}
    }]
} end

test combinations-2 {every temperature is an end of the temperature range} {
    set ends [numbers $temperature_words]
    lsort -unique [lmap combination [combinations] {
        expr {[lindex $combination 3] in $ends ? "end" : [lindex $combination 3]}
    }]
} end

test combinations-3 {the processes are the typical, slow and fast corners} {
    lsort -unique [lmap combination [combinations] {lindex $combination 1}]
} {ff ss tt}

test combinations-4 {typical runs at all four ends of both ranges} {
    set found {}
    foreach combination [combinations] {
        if {[lindex $combination 1] eq "tt"} {
            lappend found [lrange $combination 2 3]
        }
    }
    set wanted {}
    foreach vdd [numbers $supply_words] {
        foreach temp [numbers $temperature_words] {
            lappend wanted [list $vdd $temp]
        }
    }
    expr {[lsort $found] eq [lsort $wanted]}
} 1

test combinations-5 {each extreme runs at the supply and temperature opposite its sign-off corner} {
    set result {}
    foreach corner {ss_cold ff_hot} {
        set conditions [dict get $akeril corners $corner]
        set vdd [lsearch -inline -not -exact [numbers $supply_words] [dict get $conditions vdd]]
        set temp [lsearch -inline -not -exact [numbers $temperature_words] [dict get $conditions temp]]
        lappend result $corner [expr {[list [dict get $conditions process] $vdd $temp [dict get $conditions res]]
            in [lmap combination [combinations] {lrange $combination 1 4}]}]
    }
    set result
} {ss_cold 1 ff_hot 1}

test combinations-6 {fast transistors run hot at the low supply} {
    expr {[list ff 1.62 45] in [lmap combination [combinations] {lrange $combination 1 3}]}
} 1

test combinations-7 {slow transistors meet low passives and fast ones high passives} {
    lsort [lmap name {ss_low_rc ff_high_rc} {
        set conditions [crossings::conditions $extra $name]
        list [dict get $conditions process] [dict get $conditions res] [dict get $conditions cap]
    }]
} {{ff high high} {ss low low}}

test combinations-8 {no combination repeats a sign-off corner} {
    set repeats {}
    dict for {corner conditions} [dict get $akeril corners] {
        foreach combination [combinations] {
            if {[lrange $combination 1 4] eq [lmap key {process vdd temp res} {dict get $conditions $key}]} {
                lappend repeats [lindex $combination 0]
            }
        }
    }
    set repeats
} {}

test combinations-9 {bright and dim at every combination, the typical-only noise bench never} {
    set runs [crossings::select {}]
    list [llength $runs] [llength [lsearch -all $runs */row_bright]] \
        [llength [lsearch -all $runs */row_dim]] [llength [lsearch -all $runs */row_noise]]
} {18 9 9 0}

test combinations-10 {the noise rows bind at typical alone} {
    lsort -unique [lmap row [dict get $akeril rows] {
        expr {[string match row_noise.* [dict get $row figure]] ? [dict get $row name] : [continue]}
    }]
} {noise_false noise_missed}

test combinations-11 {an unknown combination is an error} -body {
    crossings::conditions $akeril tt_1v8_37c
} -returnCodes error -result {unknown combination tt_1v8_37c}

test combinations-12 {a corner that the configuration lacks is an error} -body {
    crossings::conditions $akeril ss_low_rc
} -returnCodes error -result {ss_low_rc: sweeps/crossings.toml has no corner ss_low_rc}

# Map runs to signoff commands
test command-1 {a typical end moves supply and temperature} {
    crossings::command tt_1v62_10c/row_dim
} {signoff sim signoff/akeril.toml row_dim -j 1 --corner tt --samples 0 --at vdd=1.62 --at temp=10 --out build/crossings/tt_1v62_10c/row_dim}

test command-2 {the extremes start from their own sign-off corners} {
    lmap name {ss_1v98_45c ff_1v62_10c ff_1v62_45c} {
        lrange [crossings::command $name/row_bright] 6 end-2
    }
} {{--corner ss_cold --samples 0 --at vdd=1.98 --at temp=45} {--corner ff_hot --samples 0 --at vdd=1.62 --at temp=10} {--corner ff_hot --samples 0 --at vdd=1.62}}

test command-3 {the passive corners come from sweeps/crossings.toml as they stand} {
    lmap name {ss_low_rc ff_high_rc} {
        crossings::command $name/row_dim
    }
} {{signoff sim sweeps/crossings.toml row_dim -j 1 --corner ss_low_rc --samples 0 --out build/crossings/ss_low_rc/row_dim} {signoff sim sweeps/crossings.toml row_dim -j 1 --corner ff_high_rc --samples 0 --out build/crossings/ff_high_rc/row_dim}}

test command-4 {every run has a folder of its own} {
    set folders [lmap key [crossings::select {}] {lindex [crossings::command $key] end}]
    expr {[llength [lsort -unique $folders]] == [llength $folders]}
} 1

test command-5 {every run is one sample without mismatch, on one core} {
    lsort -unique [lmap key [crossings::select {}] {
        set command [crossings::command $key]
        list [lindex $command [expr {[lsearch $command --samples] + 1}]] \
            [lindex $command [expr {[lsearch $command -j] + 1}]] [lsearch $command --schematic]
    }]
} {{0 1 -1}}

# Select runs
test select-1 {a combination selects both benches} {
    crossings::select tt_1v62_10c
} {tt_1v62_10c/row_bright tt_1v62_10c/row_dim}

test select-2 {a run selects itself} {
    crossings::select {ff_1v62_10c/row_dim ff_1v62_10c/row_dim}
} ff_1v62_10c/row_dim

test select-3 {an unknown name is an error} -body {
    crossings::select tt_1v8_37c
} -returnCodes error -match glob -result {no combination or run tt_1v8_37c*}

# Read the configurations
test configuration-1 {the corners of included files add up} {
    list [lsort [dict keys [dict get $akeril corners]]] [lsort [dict keys [dict get $extra corners]]]
} {{ff_hot ss_cold tt} {ff_high_rc ff_hot ss_cold ss_low_rc tt}}

test configuration-2 {a corner without passives has typical ones} {
    dict get $akeril corners tt
} {process tt vdd 1.8 temp 37 res typ cap typ}

test configuration-3 {a missing file is an error} -body {
    crossings::configuration no/such.toml
} -returnCodes error -match glob -result {*No such file*}

test rows-1 {the rows of each bench, stretch rows left out} {
    list [crossings::rows $akeril row_bright] [crossings::rows $akeril row_dim]
} {{{name bright_boundary figure boundary_error_px max 1} {name bright_false figure false_px max 0}} {{name dim_boundary figure boundary_error_px max 1} {name dim_false figure false_px max 0}}}

test rows-2 {a bench that no row judges is an error} -body {
    crossings::rows $akeril row_sideways
} -returnCodes error -result {no row of the limits judges row_sideways}

test rows-3 {both configurations hold the same rows} {
    expr {[dict get $akeril rows] eq [dict get $extra rows]}
} 1

# Read signoff's output
#
# The time-out and crash cases are written after the messages that signoff
# gave a stand-in bench that slept past its minutes or exited with 1.
# crossings_stim_pulse_table.md is the spec/table.md of signoff sim
# sweeps/crossings.toml stim_pulse --corner ss_low_rc --samples 0
# --at vdd=1.98 --at temp=45.
test outcome-1 {a line of figures is clean} {
    crossings::outcome row_dim $clean
} {}

test outcome-2 {a time-out gives signoff's reason} {
    crossings::outcome row_dim [case crossings_timeout.txt]
} {the command of bench row_dim had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/tt_1v62_10c/row_dim/spec/row_dim/tt_temp_10.0_vdd_1.62/command.log}

test outcome-3 {a crash gives the bench's last words} {
    crossings::outcome row_dim [case crossings_crash.txt]
} {the command of bench row_dim exited with 1: rowbench: the trim search found no quiet code up to 15; see build/crossings/ff_1v62_45c/row_dim/spec/row_dim/ff_hot_vdd_1.62/command.log}

test outcome-4 {no line for the bench is a failure} {
    crossings::outcome row_dim "Traceback (most recent call last):\n"
} {signoff printed 0 lines for row_dim, not one}

test outcome-5 {another bench's line does not count} {
    crossings::outcome row_dim [string map {row_dim row_bright} $clean]
} {signoff printed 0 lines for row_dim, not one}

test outcome-6 {the run's line of a real run is clean} {
    crossings::outcome row_dim [fixture crossings_tt_1v62_10c_row_dim.txt]
} {}

test statuses-1 {signoff's table at --samples 0 has no rows} {
    crossings::statuses $empty_table
} {}

test statuses-2 {every row of a table has its status} {
    lsort -unique [lmap {row status} [crossings::statuses [fixture crossings_stim_pulse_table.md]] {
        set status
    }]
} {{met on the schematic}}

test statuses-3 {a garbled line is an error} -body {
    crossings::statuses [case crossings_table_garbled.md]
} -returnCodes error -match glob -result {spec/table.md: unreadable line: *}

test statuses-4 {a table without its header is an error} -body {
    crossings::statuses "| a | b |\n"
} -returnCodes error -result {spec/table.md has no header line}

# Judge a run
test judge-1 {a clean row bench log passes} {
    judge
} {}

test judge-2 {a boundary at the limit passes, twice the limit fails} {
    list [judge -log [log_with boundary_error_px 1]] [judge -log [log_with boundary_error_px 2]]
} {{} {{boundary_error_px = 2 is above 1 (dim_boundary)}}}

test judge-3 {both rows missed give two reasons, in row order} {
    judge -log [log_with false_px 3 boundary_error_px 10]
} {{boundary_error_px = 10 is above 1 (dim_boundary)} {false_px = 3 is above 0 (dim_false)}}

test judge-4 {every value printed under a figure is judged} {
    judge -log "[log_with]false_px = 1\n"
} {{false_px = 1 is above 0 (dim_false)}}

test judge-5 {a missing figure fails and leaves its row not measured} {
    set result [crossings::judge row_dim $clean 0 [log_with false_px ""] $empty_table $dim_rows]
    list [dict get $result reasons] [lmap verdict [dict get $result verdicts] {dict get $verdict verdict}]
} {{{the bench printed no false_px}} {met {not measured}}}

test judge-6 {a garbled figure fails} {
    judge -log [log_with lambda_dim nan]
} {{lambda_dim = nan is not a number}}

test judge-7 {a time-out fails even with figures} {
    judge -output [case crossings_timeout.txt] -status "exited with status 1"
} {{the command of bench row_dim had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/tt_1v62_10c/row_dim/spec/row_dim/tt_temp_10.0_vdd_1.62/command.log} {signoff sim exited with status 1}}

test judge-8 {a crash with no figures fails on every count} {
    llength [judge -output [case crossings_crash.txt] -status "exited with status 1" -log "running search\n"]
} 9

test judge-9 {a missing table fails} {
    judge -table ""
} {{signoff left no spec/table.md}}

test judge-10 {a garbled table fails} {
    judge -table [case crossings_table_garbled.md]
} {{spec/table.md: unreadable line: | dim range: no pixel fires away from the two boundaries | at most 0 | 0 | | tt}}

test judge-11 {a row that signoff did not pass fails} {
    judge -table [case crossings_table_not_met.md]
} {{signoff: dim range: no pixel fires away from the two boundaries: not met on the extracted netlist}}

test judge-12 {a lower limit is held too} {
    judge -rows {{name floor figure trim_code min 3}}
} {{trim_code = 1 is below 3 (floor)}}

test judge-13 {the bright bench needs the bright lambda} {
    dict get [crossings::judge row_bright [string map {row_dim row_bright} $clean] 0 [log_with] \
        $empty_table [crossings::rows $akeril row_bright]] reasons
} {{the bench printed no lambda_bright} {the bench printed no lambda_bright_right}}

test judge-14 {a clean exit with a failure line still fails} {
    judge -output [case crossings_crash.txt]
} {{the command of bench row_dim exited with 1: rowbench: the trim search found no quiet code up to 15; see build/crossings/ff_1v62_45c/row_dim/spec/row_dim/ff_hot_vdd_1.62/command.log}}

# Collect what a real run left
#
# The fixtures come from make crossings CROSSINGS=tt_1v62_10c/row_dim on the
# extracted row. crossings_tt_1v62_10c_row_dim.txt is the script's log of
# signoff's output, crossings_tt_1v62_10c_row_dim_command.txt the bench's
# command.log and crossings_empty_table.md the run's spec/table.md.
set scratch [makeDirectory crossings_runs]

proc leave {key log table} {
    lassign [split $key /] name bench
    set dir [file join $::scratch $name $bench]
    file mkdir [file join $dir spec $bench tt_temp_10.0_vdd_1.62]
    if {$log ne ""} {
        crossings::spit [file join $dir spec $bench tt_temp_10.0_vdd_1.62 command.log] $log
    }
    if {$table ne ""} {
        crossings::spit [file join $dir spec table.md] $table
    }
}

proc collected {key output} {
    set saved $crossings::folder
    set crossings::folder $::scratch
    set result [crossings::collect $::akeril $key $output 0]
    set crossings::folder $saved
    return $result
}

# Empty the scratch folder, and only that
proc tidy {} {
    file delete -force {*}[glob -nocomplain -directory $::scratch *]
}

test collect-1 {the real run passes with its figures and verdicts} -setup {
    leave tt_1v62_10c/row_dim [fixture crossings_tt_1v62_10c_row_dim_command.txt] $empty_table
} -body {
    set result [collected tt_1v62_10c/row_dim [fixture crossings_tt_1v62_10c_row_dim.txt]]
    list [dict get $result reasons] [lmap verdict [dict get $result verdicts] {
        list [dict get $verdict name] [dict get $verdict verdict]
    }]
} -cleanup tidy -result {{} {{dim_boundary met} {dim_false met}}}

test collect-2 {a run without its table or log fails} -setup {
    leave tt_1v62_10c/row_dim "" ""
} -body {
    lrange [dict get [collected tt_1v62_10c/row_dim $clean] reasons] 0 1
} -cleanup tidy -result {{signoff left no spec/table.md} {the bench printed no trim_code}}

test collect-3 {a run that left no folder at all fails} {
    lindex [dict get [collected ss_low_rc/row_bright ""] reasons] end
} {signoff left 0 command logs for row_bright, not one}

removeDirectory crossings_runs

# Write the page
set configurations [dict map {name -} $crossings::combinations {set extra}]
set results [dict create \
    tt_1v62_10c/row_dim [crossings::judge row_dim $clean 0 [log_with] $empty_table $dim_rows] \
    ff_1v62_10c/row_bright [crossings::judge row_bright [string map {row_dim row_bright} [case crossings_crash.txt]] \
        "exited with status 1" "trim_code = 15\n" $empty_table [crossings::rows $akeril row_bright]]]
set page [crossings::page $configurations $results {ff_1v62_10c/row_bright tt_1v62_10c/row_dim} "commit 0000000"]
set flat [regsub -all {\s+} $page " "]

test page-1 {the first line says which script and target write it} {
    lindex [split $page \n] 0
} {.. Generated by scripts/crossings.tcl through make crossings. Edit the script, not this page.}

test page-2 {every run has a line, made or not} {
    set lines [split $page \n]
    list [llength [lsearch -all -regexp $lines {^(tt|ss|ff)_\S+\s+row_(bright|dim)\s}]] \
        [llength [lsearch -all -regexp $lines {not run$}]]
} {18 16}

test page-3 {the page says which runs were made and that the others were not} {
    string match "*made 2 of the 18 runs (ff_1v62_10c/row_bright, tt_1v62_10c/row_dim),*The other 16 were not run.*" $flat
} 1

test page-4 {a failed run is listed with its reason} {
    list [regexp -line {^ff_1v62_10c\s+row_bright\s+15\s+none\s+none\s+none\s+none, none\s+none\s+fail$} $page] \
        [string match "*ff_1v62_10c, row_bright: the command of bench row_bright exited with 1: rowbench: the trim search found no quiet code up to 15;*" $flat]
} {1 1}

test page-5 {each made run's rows have a verdict} {
    set lines [split $page \n]
    list [lsearch -all -inline -regexp $lines {^tt_1v62_10c\s+dim_}] \
        [lsearch -all -inline -regexp $lines {^ff_1v62_10c\s+bright_}]
} {{{tt_1v62_10c  dim_boundary     0.0    at most 1  met} {tt_1v62_10c  dim_false        0      at most 0  met}} {{ff_1v62_10c  bright_boundary  none   at most 1  not measured} {ff_1v62_10c  bright_false     none   at most 0  not measured}}}

test page-6 {the measured figures are those printed} {
    set line [lsearch -inline -regexp [split $page \n] {^tt_1v62_10c\s+row_dim\s}]
    set figures [crossings::figures [log_with]]
    expr {[lrange $line 2 end] eq [list [dict get $figures trim_code] \
        [dict get $figures boundary_error_px] [dict get $figures false_px] \
        [dict get $figures missed_boundaries] "[dict get $figures lambda_dim]," \
        [dict get $figures lambda_dim_right] [dict get $figures cpu_s] pass]}
} 1

test page-7 {the page shows the command of a run} {
    string match "*[join [crossings::command tt_1v62_10c/row_dim]]*" $page
} 1

test page-8 {the noise bench is said to bind at typical only} {
    string match "*(row_noise) at typical only, so it is not run*" $flat
} 1

test table-1 {columns are as wide as their widest cell} {
    crossings::table {A Long} {{wide x} {y z}}
} "====  ====\nA     Long\n====  ====\nwide  x\ny     z\n====  ===="

cleanupTests
