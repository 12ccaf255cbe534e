# Row benches at the range crossings

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable page doc/crossings.rst
    variable folder build/crossings
    variable usage "usage: tclsh crossings.tcl ?-jobs N? ?COMBINATION|COMBINATION/BENCH ...?"

    # Typical at every end of both ranges, each extreme of process at the
    # supply and temperature opposite its own sign-off corner, and the
    # passives against the transistors
    variable combinations {
        ss_1v98_45c {config signoff/akeril.toml corner ss_cold at {vdd 1.98 temp 45}}
        ff_1v62_10c {config signoff/akeril.toml corner ff_hot at {vdd 1.62 temp 10}}
        tt_1v62_10c {config signoff/akeril.toml corner tt at {vdd 1.62 temp 10}}
        tt_1v62_45c {config signoff/akeril.toml corner tt at {vdd 1.62 temp 45}}
        tt_1v98_10c {config signoff/akeril.toml corner tt at {vdd 1.98 temp 10}}
        tt_1v98_45c {config signoff/akeril.toml corner tt at {vdd 1.98 temp 45}}
        ff_1v62_45c {config signoff/akeril.toml corner ff_hot at {vdd 1.62}}
        ss_low_rc   {config sweeps/crossings.toml corner ss_low_rc at {}}
        ff_high_rc  {config sweeps/crossings.toml corner ff_high_rc at {}}
    }
    variable benches {row_bright row_dim}

    # Runs running and done, by combination/bench
    variable running {}
    variable results {}
    variable finished 0
}

proc crossings::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc crossings::spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Corners and rows of a configuration, its includes followed
#
# signoff leaves sampled rows out of spec/table.md at --samples 0, and all
# four rows of the row benches are sampled, so their limits are read here
# with Python's own TOML reader and the figures held to them below.
proc crossings::configuration {path} {
    variable root
    set reader {
import sys, tomllib

def load(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    found = [data]
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        found += load(name)
    return found

for data in load(sys.argv[1]):
    for corner in data.get("corner", []):
        print("corner", corner["name"], corner["process"], corner["vdd"], corner["temp"],
              corner.get("res", "typ"), corner.get("cap", "typ"))
    for row in data.get("spec", []):
        if not row.get("stretch", False):
            print("spec", row["name"], row["figure"], row.get("min", "-"), row.get("max", "-"))
}
    set corners {}
    set rows {}
    foreach line [split [exec python3 -c $reader $path] \n] {
        switch -- [lindex $line 0] {
            corner {
                lassign $line - name process vdd temp res cap
                dict set corners $name [dict create process $process vdd $vdd temp $temp res $res cap $cap]
            }
            spec {
                lassign $line - name figure min max
                set row [dict create name $name figure $figure]
                foreach bound {min max} {
                    if {[set $bound] ne "-"} {
                        dict set row $bound [set $bound]
                    }
                }
                lappend rows $row
            }
        }
    }
    return [dict create corners $corners rows $rows]
}

# Rows that judge a bench
proc crossings::rows {configuration bench} {
    set found {}
    foreach row [dict get $configuration rows] {
        if {[regexp {^(\w+)\.(\w+)$} [dict get $row figure] -> source figure] && $source eq $bench} {
            lappend found [dict replace $row figure $figure]
        }
    }
    if {![llength $found]} {
        error "no row of the limits judges $bench"
    }
    return $found
}

# Process, supply, temperature and passives of a combination
proc crossings::conditions {configuration name} {
    variable combinations
    if {![dict exists $combinations $name]} {
        error "unknown combination $name"
    }
    set corner [dict get $combinations $name corner]
    if {![dict exists $configuration corners $corner]} {
        error "$name: [dict get $combinations $name config] has no corner $corner"
    }
    return [dict merge [dict get $configuration corners $corner] [dict get $combinations $name at]]
}

# Output folder of a run
proc crossings::out {key} {
    variable folder
    return [file join $folder {*}[split $key /]]
}

# signoff command line of a run
proc crossings::command {key} {
    variable combinations
    lassign [split $key /] name bench
    if {![dict exists $combinations $name]} {
        error "unknown combination $name"
    }
    set combination [dict get $combinations $name]
    set command [list signoff sim [dict get $combination config] $bench -j 1 \
        --corner [dict get $combination corner] --samples 0]
    dict for {setting value} [dict get $combination at] {
        lappend command --at $setting=$value
    }
    lappend command --out [out $key]
    return $command
}

# Printed values of every "name = value" line, by name
proc crossings::figures {text} {
    set result {}
    foreach {- name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        dict lappend result $name $value
    }
    return $result
}

# Figures that every result shows, with the range's lambda
proc crossings::shown {bench} {
    set range [string range $bench 4 end]
    return [list trim_code boundary_error_px false_px missed_boundaries \
        lambda_$range lambda_${range}_right cpu_s]
}

# Why signoff failed a run, from its line for the bench, empty if it did not
#
# A run's line is "BENCH CORNER SETTINGS: MESSAGE". The message is the
# figures as name=value pairs, or else the reason why the run failed.
proc crossings::outcome {bench output} {
    set lines [lsearch -all -inline -regexp [split $output \n] "^$bench \\S+.*: "]
    if {[llength $lines] != 1} {
        return "signoff printed [llength $lines] lines for $bench, not one"
    }
    regexp {^\S+ [^:]*: (.*)$} [lindex $lines 0] -> message
    if {[regexp {^\w+=\S+(, \w+=\S+)*$} $message]} {
        return ""
    }
    return $message
}

# Statuses of the rows in signoff's spec/table.md
proc crossings::statuses {text} {
    set lines [lsearch -all -inline -regexp [split $text \n] {\S}]
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"} {
        error "spec/table.md has no header line"
    }
    set result {}
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[string index $line 0] ne "|" || [llength $cells] != 8} {
            error "spec/table.md: unreadable line: $line"
        }
        lappend result [lindex $cells 0] [lindex $cells end]
    }
    return $result
}

# Verdicts of the rows and the reasons why a run fails
#
# Every value that the bench printed under a row's figure is held to the
# row, as signoff does.
proc crossings::judge {bench output status log table rows} {
    set reasons {}
    set message [outcome $bench $output]
    if {$message ne ""} {
        lappend reasons $message
    }
    if {$status ne "0"} {
        lappend reasons "signoff sim $status"
    }
    if {$table eq ""} {
        lappend reasons "signoff left no spec/table.md"
    } elseif {[catch {statuses $table} statuses]} {
        lappend reasons $statuses
    } else {
        foreach {row verdict} $statuses {
            if {![string match "met*" $verdict]} {
                lappend reasons "signoff: $row: $verdict"
            }
        }
    }

    # Check that every figure is a number
    set figures [figures $log]
    set wanted [shown $bench]
    foreach row $rows {
        if {[dict get $row figure] ni $wanted} {
            lappend wanted [dict get $row figure]
        }
    }
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            lappend reasons "the bench printed no $name"
            continue
        }
        foreach value [dict get $figures $name] {
            if {![table::is_number $value]} {
                lappend reasons "$name = $value is not a number"
            }
        }
    }

    # Hold the figures to the rows
    set verdicts {}
    foreach row $rows {
        set name [dict get $row figure]
        set values [expr {[dict exists $figures $name] ? [dict get $figures $name] : {}}]
        set numbers [lmap value $values {expr {[table::is_number $value] ? $value : [continue]}}]
        if {![llength $numbers] || [llength $numbers] != [llength $values]} {
            lappend verdicts [dict replace $row value [join $values ", "] verdict "not measured"]
            continue
        }
        set verdict met
        set worst [lindex $numbers 0]
        foreach value $numbers {
            if {[dict exists $row max] && $value > [dict get $row max]} {
                lappend reasons "$name = $value is above [dict get $row max] ([dict get $row name])"
                set verdict "not met"
                set worst $value
            }
            if {[dict exists $row min] && $value < [dict get $row min]} {
                lappend reasons "$name = $value is below [dict get $row min] ([dict get $row name])"
                set verdict "not met"
                set worst $value
            }
        }
        lappend verdicts [dict replace $row value $worst verdict $verdict]
    }
    return [dict create figures $figures verdicts $verdicts reasons $reasons]
}

# Text of a file, or nothing when it is missing
proc crossings::optional {path} {
    expr {[file isfile $path] ? [slurp $path] : ""}
}

# Judge a finished run from what signoff left in its folder
proc crossings::collect {configuration key output status} {
    lassign [split $key /] name bench
    set dir [out $key]
    set logs [glob -nocomplain -directory [file join $dir spec $bench] */command.log]
    set result [judge $bench $output $status [optional [lindex $logs 0]] \
        [optional [file join $dir spec table.md]] [rows $configuration $bench]]
    if {[llength $logs] != 1} {
        dict lappend result reasons "signoff left [llength $logs] command logs for $bench, not one"
    }
    return $result
}

# Process ids below a process, deepest first
proc crossings::descendants {pid} {
    set children {}
    foreach line [split [exec ps -e -o pid=,ppid=] \n] {
        lassign $line child parent
        if {$parent eq $pid} {
            lappend children {*}[descendants $child] $child
        }
    }
    return $children
}

# Start one run, its output copied to a log beside its folder
proc crossings::start {configuration key} {
    variable running
    set command [command $key]
    set log [open [out $key].log w]
    fconfigure $log -buffering line
    puts $log $command
    puts "$key: [join $command]"
    flush stdout
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    dict set running $key [dict create channel $channel log $log output "" started [clock seconds]]
    fileevent $channel readable [list crossings::receive $configuration $key]
}

# Copy a run's output and finish it at the end
proc crossings::receive {configuration key} {
    variable running
    variable results
    variable finished
    set channel [dict get $running $key channel]
    while {[gets $channel line] >= 0} {
        puts [dict get $running $key log] $line
        dict with running $key {
            append output "$line\n"
        }
        puts "$key: $line"
        flush stdout
    }
    if {![eof $channel]} {
        return
    }

    # Collect the exit status
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status "exited with status [lindex $code 2]"}
            CHILDKILLED {set status "was killed by [lindex $code 2]"}
            default {set status "failed: $message"}
        }
    }
    set run [dict get $running $key]
    close [dict get $run log]
    dict unset running $key

    # Judge it
    set result [collect $configuration $key [dict get $run output] $status]
    dict set result wall [expr {[clock seconds] - [dict get $run started]}]
    dict set results $key $result
    set reasons [dict get $result reasons]
    puts "$key: [expr {[llength $reasons] ? "fail: [join $reasons {; }]" : "pass"}]"
    flush stdout
    incr finished
}

# Stop every run when the script itself breaks, so none is left behind
proc crossings::broken {message options} {
    variable running
    puts stderr "crossings: $message"
    dict for {key run} $running {
        set pid [lindex [pid [dict get $run channel]] 0]
        catch {exec kill -TERM {*}[descendants $pid] $pid}
    }
    exit 1
}

# Run every selected run, jobs at a time
proc crossings::run_all {configurations selected jobs} {
    variable running
    variable results
    variable finished
    set waiting $selected
    set total [llength $selected]
    while {$finished < $total} {
        while {[llength $waiting] && [dict size $running] < $jobs} {
            set waiting [lassign $waiting key]
            set configuration [dict get $configurations [lindex [split $key /] 0]]
            file delete -force [out $key]
            file mkdir [file dirname [out $key]]
            if {[catch {start $configuration $key} message]} {
                dict set results $key [dict create figures {} verdicts {} wall 0 \
                    reasons [list "the run could not start: $message"]]
                puts "$key: fail: the run could not start: $message"
                incr finished
            }
        }
        if {$finished < $total} {
            vwait ::crossings::finished
        }
    }
}

# Runs named on the command line, or every one
proc crossings::select {names} {
    variable combinations
    variable benches
    set every {}
    dict for {name -} $combinations {
        foreach bench $benches {
            lappend every $name/$bench
        }
    }
    if {![llength $names]} {
        return $every
    }
    set selected {}
    foreach wanted $names {
        set matched [lsearch -all -inline -exact $every $wanted]
        if {![llength $matched]} {
            set matched [lsearch -all -inline -glob $every $wanted/*]
        }
        if {![llength $matched]} {
            error "no combination or run $wanted (runs: [join $every {, }])"
        }
        lappend selected {*}$matched
    }
    return [lsort -unique $selected]
}

# Simple reStructuredText table
proc crossings::table {heads rows} {
    set widths [lmap head $heads {string length $head}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $index]} {
                lset widths $index [string length $cell]
            }
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [list $heads {*}$rows] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
        if {$row eq $heads} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return [join $lines \n]
}

# Paragraph broken into lines of at most width characters
proc crossings::wrap {text {width 78}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return [join $lines \n]
}

# Where the netlists and layouts came from, as git sees the work tree
proc crossings::source_of {{folders {xschem layout signoff}}} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "an unknown commit"
    }
    if {[catch {exec git -C $root status --porcelain -- {*}$folders} changes]} {
        return "commit $commit"
    }
    set changed [lmap line [split $changes \n] {string range $line 3 end}]
    set changed [lsearch -all -inline -not -exact $changed ""]
    if {![llength $changed]} {
        return "commit $commit"
    }
    return "commit $commit with [join $changed {, }] changed in the work tree"
}

# Bound of a row in words
proc crossings::limit {row} {
    set bounds {}
    if {[dict exists $row min]} {
        lappend bounds "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend bounds "at most [dict get $row max]"
    }
    return [join $bounds " and "]
}

# Text of the page from the results of this run
proc crossings::page {configurations results selected provenance} {
    variable combinations
    variable benches
    variable folder
    set lines {
        ".. Generated by scripts/crossings.tcl through make crossings. Edit the script, not this page."
        ""
        "Supply and temperature crossings"
        "================================"
        ""
    }
    lappend lines [wrap "Sign-off runs the row benches at three corners, each of which ties\
        one process corner to one end of the pixel supply (1.62 to 1.98 V) and one\
        end of the temperature range (10 to 45 C). The ranges must also hold across\
        each other, so \`\`make crossings\`\` runs \`\`row_bright\`\` and \`\`row_dim\`\`\
        once at every end of both ranges at typical, and at the far supply and\
        temperature of each extreme of process. Every run uses the netlists that\
        signoff/akeril.toml names, without mismatch."] ""

    # Combinations
    set rows {}
    dict for {name combination} $combinations {
        set conditions [conditions [dict get $configurations $name] $name]
        set passives [expr {[dict get $conditions res] eq "typ" ? "typical" : [dict get $conditions res]}]
        set settings [lmap {setting value} [dict get $combination at] {string cat $setting = $value}]
        lappend rows [list $name [dict get $combination corner] \
            [expr {[llength $settings] ? [join $settings ", "] : "none"}] \
            [dict get $conditions process] [dict get $conditions vdd] \
            [dict get $conditions temp] $passives]
    }
    lappend lines "Combinations" "------------" "" \
        [wrap "Each combination is a corner of the configuration with its supply or\
        temperature moved by \`\`--at\`\`. The corners ss_low_rc and ff_high_rc, which\
        run the passives against the transistors, are defined in\
        sweeps/crossings.toml, because the locked limits hold only the three\
        sign-off corners."] "" \
        [table {Combination Corner "--at" Process "VDD (V)" "Temperature (C)" "Res and cap"} $rows] "" \
        [wrap "VDDH stays at the value of the corner, because the row benches do not\
        use it."] ""

    # Running
    lappend lines "Running" "-------" "" \
        [wrap "You run every combination with \`\`make crossings\`\`, after the\
        netlists and layouts are built. \`\`JOBS\`\` sets how many runs go at once\
        (2 unless you give it), and each run uses one ngspice thread. To run a\
        part, name combinations or runs, for example\
        \`\`make crossings CROSSINGS=tt_1v62_10c/row_dim\`\`. The runs left out are\
        then listed as not run."] "" \
        [wrap "Each run is one \`\`signoff sim\`\` with \`\`--samples 0\`\`, for example:"] "" \
        "  [join [command tt_1v62_10c/row_dim]]" "" \
        [wrap "The signoff command extracts the layouts, writes the header and stops a\
        bench that overruns its minutes in signoff/akeril.toml. The decks and logs of a\
        run stay in $folder/COMBINATION/BENCH, and the output of signoff sim in\
        $folder/COMBINATION/BENCH.log. The trim search runs at 37 C and 1.8 V on\
        the corner's process, as in sign-off, and the scene at the combination's\
        supply and temperature. At the corner tt the bench also repeats its search\
        at 10 C and 45 C, so the typical runs take a few CPU minutes longer."] ""

    # Limits
    set rows {}
    foreach bench $benches {
        foreach row [rows [lindex [dict values $configurations] 0] $bench] {
            lappend rows [list [dict get $row name] $bench.[dict get $row figure] [limit $row]]
        }
    }
    lappend lines "Limits" "------" "" \
        [wrap "At \`\`--samples 0\`\` the signoff command leaves these rows out, because\
        they are sampled, so the script holds every value that a bench prints to them. A run\
        passes when signoff sim ends without an error and leaves its table, the\
        bench prints every figure of the results as a number, and these rows are\
        met:"] "" \
        [table {Row Figure Limit} $rows] "" \
        [wrap "A run that fails, times out or prints no figure is listed as failed,\
        with its reason below the results."] ""

    # Results and judgements
    set rows {}
    set judged {}
    set failures {}
    dict for {name -} $combinations {
        foreach bench $benches {
            set key $name/$bench
            if {![dict exists $results $key]} {
                lappend rows [list $name $bench - - - - - - "not run"]
                continue
            }
            set result [dict get $results $key]
            set figures [dict get $result figures]
            set values {}
            foreach figure [shown $bench] {
                lappend values [expr {[dict exists $figures $figure] ? [join [dict get $figures $figure] /] : "none"}]
            }
            lassign $values code error false missed left right cpu
            set reasons [dict get $result reasons]
            lappend rows [list $name $bench $code $error $false $missed "$left, $right" $cpu \
                [expr {[llength $reasons] ? "fail" : "pass"}]]
            foreach verdict [dict get $result verdicts] {
                lappend judged [list $name [dict get $verdict name] \
                    [expr {[dict get $verdict value] eq "" ? "none" : [dict get $verdict value]}] \
                    [limit $verdict] [dict get $verdict verdict]]
            }
            if {[llength $reasons]} {
                set text [wrap "$name, $bench: [join $reasons {; }]." 76]
                lappend failures "- [string map [list \n "\n  "] $text]"
            }
        }
    }
    set made [dict size $results]
    set every [llength [select {}]]
    set scope [expr {$made == $every ? "all $every runs"
        : "$made of the $every runs ([join [lsort $selected] {, }])"}]
    set others [expr {$made == $every ? "" : " The other [expr {$every - $made}] were not run."}]
    lappend lines "Results" "-------" "" \
        [wrap "The last \`\`make crossings\`\` made $scope, in $folder on the netlists\
        and layouts of $provenance.$others Lambda is given at the left and the right\
        boundary, and the CPU time is that of the run's ngspice simulations."] "" \
        [table {Combination Bench "Trim code" "Boundary error (px)" "False (px)" \
            "Missed" "Lambda" "CPU (s)" "Result"} $rows] ""
    if {[llength $judged]} {
        lappend lines [wrap "Each row that a bench's figures bear on was judged as follows:"] "" \
            [table {Combination Row Value Limit Verdict} $judged] ""
    }
    if {[llength $failures]} {
        lappend lines "Failed runs:" "" {*}$failures ""
    } elseif {$made} {
        lappend lines "No run that was made failed." ""
    }

    # Noise
    lappend lines "Noise" "-----" "" \
        [wrap "The specification binds the dim range with 6 pA rms of noise\
        (row_noise) at typical only, so it is not run at the crossings. Its\
        stretch rows at the three sign-off corners are printed by sign-off."]
    return "[join $lines \n]\n"
}

proc crossings::main {argv} {
    variable root
    variable combinations
    variable page
    variable usage
    variable results
    set jobs 2
    set names {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {$word eq "-jobs"} {
            set argv [lassign $argv jobs]
            if {![string is integer -strict $jobs] || $jobs < 1} {
                error "-jobs takes a count of 1 or more\n$usage"
            }
        } elseif {[string match -* $word]} {
            error $usage
        } else {
            lappend names $word
        }
    }
    cd $root
    set selected [select $names]

    # Read both configurations and check every combination before any run starts
    set read {}
    set configurations {}
    dict for {name combination} $combinations {
        set config [dict get $combination config]
        if {![dict exists $read $config]} {
            dict set read $config [configuration $config]
        }
        dict set configurations $name [dict get $read $config]
        conditions [dict get $configurations $name] $name
    }
    foreach key $selected {
        lassign [split $key /] name bench
        rows [dict get $configurations $name] $bench
    }

    interp bgerror {} crossings::broken
    puts "crossings: [llength $selected] of [llength [select {}]] runs, $jobs at a time"
    flush stdout
    set provenance [source_of]
    run_all $configurations $selected $jobs

    # Write the page and sum up
    spit $page [page $configurations $results $selected $provenance]
    set failed 0
    dict for {key result} $results {
        if {[llength [dict get $result reasons]]} {
            incr failed
        }
    }
    puts "crossings: [expr {[llength $selected] - $failed}] passed, $failed failed; results in $page"
    return [expr {$failed == 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $::argv} passed]} {
        puts stderr "crossings: $passed"
        exit 1
    }
    exit [expr {$passed ? 0 : 1}]
}
