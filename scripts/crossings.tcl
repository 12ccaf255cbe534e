# Row benches at the range crossings

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/akeril.toml
    variable page doc/crossings.rst
    variable folder build/crossings
    variable usage "usage: tclsh crossings.tcl ?-jobs N? ?COMBINATION|COMBINATION/BENCH ...?"

    # Typical at every end of both ranges, and each extreme of process at the
    # supply and temperature opposite to its own sign-off corner
    variable combinations {
        ss_1v98_45c {process ss vdd 1.98 temp 45}
        ff_1v62_10c {process ff vdd 1.62 temp 10}
        tt_1v62_10c {process tt vdd 1.62 temp 10}
        tt_1v62_45c {process tt vdd 1.62 temp 45}
        tt_1v98_10c {process tt vdd 1.98 temp 10}
        tt_1v98_45c {process tt vdd 1.98 temp 45}
        ff_1v62_45c {process ff vdd 1.62 temp 45}
        ss_low_rc   {process ss vdd 1.62 temp 10 res low cap low}
        ff_high_rc  {process ff vdd 1.98 temp 45 res high cap high}
    }
    variable benches {row_bright row_dim}
    variable seed 1

    # Runs waiting, running and done, by combination/bench
    variable waiting {}
    variable running {}
    variable outputs {}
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

# Expand $NAME from the environment, as signoff does in its paths
proc crossings::expand {path} {
    foreach {whole name} [regexp -all -inline {\$\{?(\w+)\}?} $path] {
        set path [string map [list $whole [environment $name]] $path]
    }
    return $path
}

proc crossings::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# One TOML value at the start of text, returned with the text after it
#
# Only the forms that signoff's configurations use are read: strings,
# numbers, true and false, arrays and inline tables on one line.
proc crossings::toml_value {text} {
    set text [string trimleft $text]
    switch -- [string index $text 0] {
        "\"" {
            if {![regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> value rest]} {
                error "unterminated string: $text"
            }
            return [list [string map {\\\" \" \\\\ \\} $value] $rest]
        }
        "\[" {
            set items {}
            set rest [string trimleft [string range $text 1 end]]
            while {[string index $rest 0] ne "\]"} {
                if {$rest eq ""} {
                    error "unterminated array: $text"
                }
                lassign [toml_value $rest] item rest
                lappend items $item
                set rest [string trimleft $rest]
                if {[string index $rest 0] eq ","} {
                    set rest [string trimleft [string range $rest 1 end]]
                } elseif {[string index $rest 0] ne "\]"} {
                    error "expected , or \] in array: $text"
                }
            }
            return [list $items [string range $rest 1 end]]
        }
        "\{" {
            set table {}
            set rest [string trimleft [string range $text 1 end]]
            while {[string index $rest 0] ne "\}"} {
                if {![regexp {^([\w-]+)\s*=(.*)$} $rest -> key rest]} {
                    error "expected a key in inline table: $text"
                }
                lassign [toml_value $rest] item rest
                dict set table $key $item
                set rest [string trimleft $rest]
                if {[string index $rest 0] eq ","} {
                    set rest [string trimleft [string range $rest 1 end]]
                } elseif {[string index $rest 0] ne "\}"} {
                    error "expected , or \} in inline table: $text"
                }
            }
            return [list $table [string range $rest 1 end]]
        }
    }
    if {[regexp {^(true|false)\M(.*)$} $text -> value rest]} {
        return [list $value $rest]
    }
    if {[regexp {^([-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(.*)$} $text -> value rest]} {
        return [list $value $rest]
    }
    error "unreadable value: $text"
}

# Tables of a TOML text as a list of name and dict pairs, in file order
#
# Keys before the first header go in a table named "". Each [[name]] entry
# is a table of its own.
proc crossings::toml {text {source text}} {
    set tables [list {} {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]\s*(#.*)?$} $line -> name]
                || [regexp {^\[\s*([\w.]+)\s*\]\s*(#.*)?$} $line -> name]} {
            lappend tables $name {}
            continue
        }
        if {![regexp {^([\w-]+)\s*=(.*)$} $line -> key rest]} {
            error "$source:$number: not a key and a value: $line"
        }
        if {[catch {toml_value $rest} parsed]} {
            error "$source:$number: $parsed"
        }
        lassign $parsed value rest
        set rest [string trim $rest]
        if {$rest ne "" && [string index $rest 0] ne "#"} {
            error "$source:$number: text after the value: $rest"
        }
        set entry [lindex $tables end]
        if {[dict exists $entry $key]} {
            error "$source:$number: $key is given twice"
        }
        dict set entry $key $value
        lset tables end $entry
    }
    return $tables
}

# Tables of a configuration and of every file that it includes
proc crossings::load {path} {
    variable root
    set path [file join $root $path]
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set tables [toml [slurp $path] $path]
    set includes {}
    foreach {name entry} $tables {
        if {$name eq "" && [dict exists $entry include]} {
            set includes [dict get $entry include]
        }
    }
    foreach include $includes {
        lappend tables {*}[load $include]
    }
    return $tables
}

# Entries of one table name, such as corner or spec
proc crossings::entries {tables kind} {
    set found {}
    foreach {name entry} $tables {
        if {$name eq $kind} {
            lappend found $entry
        }
    }
    return $found
}

# Rows that judge a bench, stretch rows left out
proc crossings::rows {tables bench} {
    set found {}
    foreach entry [entries $tables spec] {
        if {![dict exists $entry figure] || [dict exists $entry stretch] && [dict get $entry stretch] eq "true"} {
            continue
        }
        if {![regexp {^([\w]+)\.(\w+)$} [dict get $entry figure] -> source figure] || $source ne $bench} {
            continue
        }
        set row [dict create name [dict get $entry name] figure $figure]
        foreach bound {min max} {
            if {[dict exists $entry $bound]} {
                dict set row $bound [dict get $entry $bound]
            }
        }
        lappend found $row
    }
    if {![llength $found]} {
        error "no row of the limits judges $bench"
    }
    return $found
}

# Command, cells and time-out of a bench
proc crossings::bench {tables name} {
    foreach entry [entries $tables bench] {
        if {[dict exists $entry name] && [dict get $entry name] eq $name} {
            if {![dict exists $entry command]} {
                error "bench $name has no command"
            }
            set cells [expr {[dict exists $entry cell] ? [dict get $entry cell] : {}}]
            set minutes [expr {[dict exists $entry minutes] ? [dict get $entry minutes] : 10}]
            return [dict create command [dict get $entry command] cells $cells minutes $minutes]
        }
    }
    error "no bench $name in the configuration"
}

# Value of one key in a plain table such as spice or library
proc crossings::setting {tables kind key default} {
    foreach {name entry} $tables {
        if {$name eq $kind && [dict exists $entry $key]} {
            return [dict get $entry $key]
        }
    }
    return $default
}

# Process, passives, supply, temperature and parameters of a combination
#
# Unless the combination gives its own res and cap, the passives follow the
# sign-off corner of the same process. The other parameters (vddh) follow
# the sign-off corner of the same supply.
proc crossings::conditions {tables name} {
    variable combinations
    if {![dict exists $combinations $name]} {
        error "unknown combination $name"
    }
    set wanted [dict get $combinations $name]
    set process [dict get $wanted process]
    set vdd [dict get $wanted vdd]
    set passives {}
    set params {}
    foreach corner [entries $tables corner] {
        if {[dict get $corner process] eq $process} {
            set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
            set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
            lappend passives [list $res $cap]
        }
        if {[dict get $corner vdd] == $vdd} {
            lappend params [expr {[dict exists $corner params] ? [dict get $corner params] : {}}]
        }
    }
    if {[dict exists $wanted res] && [dict exists $wanted cap]} {
        set passives [list [list [dict get $wanted res] [dict get $wanted cap]]]
    }
    set passives [lsort -unique $passives]
    if {[llength $passives] != 1} {
        error "$name: [llength $passives] sign-off corners set the passives of process $process"
    }
    set params [lsort -unique $params]
    if {[llength $params] != 1} {
        error "$name: [llength $params] sign-off corners set the parameters at $vdd V"
    }
    lassign [lindex $passives 0] res cap
    return [dict merge $wanted [dict create res $res cap $cap params [lindex $params 0]]]
}

# Cards of a section of the kit's model library, its calls written out
proc crossings::section {path name} {
    set lines {}
    set inside 0
    set found 0
    foreach line [split [slurp $path] \n] {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word "\"'"}]
        if {!$inside} {
            if {[lindex $words 0] eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $name} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[lindex $words 0] eq ".endl"} {
            break
        }
        if {[lindex $words 0] eq ".lib"} {
            lappend lines {*}[section [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
        } elseif {[lindex $words 0] eq ".include"} {
            lappend lines ".include [file join [file dirname $path] [lindex $words 1]]"
        } elseif {[string index $line 0] eq "."} {
            lappend lines $line
        }
    }
    if {!$found} {
        error "[file tail $path] has no section $name"
    }
    return $lines
}

# Model cards of a process without mismatch, passives swapped in
#
# The kit pairs its passive corners with typical transistors only, so the
# res and cap files are replaced by name, as signoff does.
proc crossings::models {process res cap} {
    if {$process ni {tt ss ff sf fs}} {
        error "unknown process $process"
    }
    if {$res ni {typ low high} || $cap ni {typ low high}} {
        error "passives must be typ, low or high, not $res and $cap"
    }
    set library [file join [environment PDK_ROOT] sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "$library: no such file"
    }
    set text [join [section $library $process] \n]
    if {$res ne "typ"} {
        if {![string match *res_nom* $text]} {
            error "section $process names no passive corner to replace"
        }
        set text [string map [list res_typical__cap_typical res_${res}__cap_$cap \
            res_nom res_$res cap_nom cap_$cap] $text]
    }
    return [split $text \n]
}

# Header of a combination, in the form that signoff writes for a command bench
proc crossings::header {tables name conditions} {
    variable seed
    set lines [list "* $name"]
    lappend lines {*}[models [dict get $conditions process] [dict get $conditions res] \
        [dict get $conditions cap]]
    lappend lines ".option seed=$seed [setting $tables spice options {}]" \
        ".temp [dict get $conditions temp]" \
        ".param vdd=[dict get $conditions vdd]"
    dict for {parameter value} [dict get $conditions params] {
        lappend lines ".param $parameter=$value"
    }
    foreach path [setting $tables spice include {}] {
        lappend lines ".include \"[expand $path]\""
    }
    return "[join $lines \n]\n"
}

# Start-up file with the kit's ngspice settings
proc crossings::spiceinit {tables} {
    variable root
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" \
        "set ngbehavior=hsa"}
    foreach path [setting $tables spice osdi {}] {
        lappend lines "osdi '[file normalize [expand $path]]'"
    }
    lappend lines "setcs sourcepath = ( \$sourcepath '$root' )" {*}[setting $tables spice init {}]
    return "[join $lines \n]\n"
}

# Leaf cells of a bench as subcircuits, from their schematic netlists
proc crossings::netlist {tables cells} {
    set pattern [setting $tables library schematic {}]
    if {$pattern eq ""} {
        error "the configuration names no schematic netlists"
    }
    set lines [list "* The cells of the crossings"]
    foreach cell $cells {
        set path [string map [list "{cell}" $cell] $pattern]
        if {![file isfile $path]} {
            error "$path: no such file (run make netlists)"
        }
        lappend lines "* $cell" [string trimright [slurp $path]]
    }
    return "[join $lines \n]\n"
}

# Last value of every printed "name = value" line
proc crossings::figures {text} {
    set result {}
    foreach {- name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        dict set result $name $value
    }
    return $result
}

# Figures that every result shows, with the range's lambda
proc crossings::shown {bench} {
    set range [string range $bench 4 end]
    return [list trim_code boundary_error_px false_px missed_boundaries \
        lambda_$range lambda_${range}_right cpu_s]
}

# Reasons why a run fails, empty when it passes
proc crossings::judge {bench output status rows} {
    set reasons {}
    if {$status ne "0"} {
        set last [lindex [lsearch -all -inline -regexp [split $output \n] {\S}] end]
        if {$last ne "" && ![regexp {^\s*\w+\s*=} $last]} {
            lappend reasons "the bench $status: $last"
        } else {
            lappend reasons "the bench $status"
        }
    }
    set figures [figures $output]
    if {![dict size $figures]} {
        lappend reasons "the bench printed no figure"
        return $reasons
    }

    # Check that every figure is a number
    set wanted [shown $bench]
    foreach row $rows {
        if {[dict get $row figure] ni $wanted} {
            lappend wanted [dict get $row figure]
        }
    }
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            lappend reasons "the bench printed no $name"
        } elseif {![table::is_number [dict get $figures $name]]} {
            lappend reasons "$name = [dict get $figures $name] is not a number"
        }
    }

    # Hold the figures to the rows
    foreach row $rows {
        set name [dict get $row figure]
        if {![dict exists $figures $name] || ![table::is_number [dict get $figures $name]]} {
            continue
        }
        set value [dict get $figures $name]
        if {[dict exists $row max] && $value > [dict get $row max]} {
            lappend reasons "$name = $value is above [dict get $row max] ([dict get $row name])"
        }
        if {[dict exists $row min] && $value < [dict get $row min]} {
            lappend reasons "$name = $value is below [dict get $row min] ([dict get $row name])"
        }
    }
    return $reasons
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

# Start one run in its own folder
proc crossings::start {tables key} {
    variable root
    variable folder
    variable running
    variable outputs
    lassign [split $key /] name bench
    set conditions [conditions $tables $name]
    set entry [bench $tables $bench]
    set dir [file join $root $folder $name $bench]
    file delete -force $dir
    file mkdir $dir

    # Write the header, cells and start-up file
    spit [file join $dir header.spice] [header $tables $name $conditions]
    spit [file join $dir cells.spice] [netlist $tables [dict get $entry cells]]
    spit [file join $dir spice .spiceinit] [spiceinit $tables]

    # Set what signoff sets for a command bench
    #
    # The corner is named after the combination, so the bench leaves out the
    # extra searches at 10 C and 45 C that it runs only at the corner tt.
    array set ::env [list \
        SIGNOFF_HEADER [file join $dir header.spice] \
        SIGNOFF_NETLIST [file join $dir cells.spice] \
        SIGNOFF_DIR $dir \
        SIGNOFF_CORNER $name \
        SIGNOFF_PROCESS [dict get $conditions process] \
        SIGNOFF_VDD [dict get $conditions vdd] \
        SIGNOFF_TEMP [dict get $conditions temp] \
        SIGNOFF_RES [dict get $conditions res] \
        SIGNOFF_CAP [dict get $conditions cap] \
        SIGNOFF_HBT typ \
        SIGNOFF_SEED "" \
        SPICE_USERINIT_DIR [file join $dir spice] \
        PDK sky130A]
    dict for {parameter value} [dict get $conditions params] {
        set ::env(SIGNOFF_[string toupper $parameter]) $value
    }

    # Run the bench's own command
    puts "$key: starting in [file join $folder $name $bench]"
    flush stdout
    set command [dict get $entry command]
    set channel [open |[list bash -e -o pipefail -c $command 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    set log [open [file join $dir command.log] w]
    fconfigure $log -buffering line
    set minutes [dict get $entry minutes]
    set timer [after [expr {int($minutes * 60000)}] [list crossings::expire $key]]
    dict set outputs $key ""
    dict set running $key [dict create channel $channel log $log timer $timer \
        started [clock seconds] expired 0 minutes $minutes dir $dir]
    fileevent $channel readable [list crossings::collect $tables $key]
}

# Stop a run and every process below it
proc crossings::stop {key} {
    variable running
    set pid [lindex [pid [dict get $running $key channel]] 0]
    catch {exec kill -TERM {*}[descendants $pid] $pid}
}

# Stop a run that has used up its bench's minutes
proc crossings::expire {key} {
    variable running
    dict set running $key expired 1
    puts "$key: timed out after [dict get $running $key minutes] minutes, stopping it"
    flush stdout
    stop $key
}

# Stop every run when the script itself breaks, so none is left behind
proc crossings::broken {message options} {
    variable running
    puts stderr "crossings: $message"
    foreach key [dict keys $running] {
        stop $key
    }
    exit 1
}

# Copy a run's output to its log and finish it at the end
proc crossings::collect {tables key} {
    variable running
    variable outputs
    set channel [dict get $running $key channel]
    set log [dict get $running $key log]
    while {[gets $channel line] >= 0} {
        puts $log $line
        dict append outputs $key "$line\n"
        if {![regexp {^\s*\w+\s*=} $line]} {
            puts "$key: $line"
            flush stdout
        }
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
    close $log
    after cancel [dict get $running $key timer]
    finish $tables $key $status
}

# Judge a finished run
proc crossings::finish {tables key status} {
    variable running
    variable outputs
    variable results
    variable finished
    set run [dict get $running $key]
    dict unset running $key
    lassign [split $key /] name bench
    set output [dict get $outputs $key]
    if {[dict get $run expired]} {
        set status "timed out after [dict get $run minutes] minutes"
    }
    set reasons [judge $bench $output $status [rows $tables $bench]]
    set seconds [expr {[clock seconds] - [dict get $run started]}]
    dict set results $key [dict create figures [figures $output] reasons $reasons \
        wall $seconds folder [dict get $run dir]]
    set verdict [expr {[llength $reasons] ? "fail: [join $reasons {; }]" : "pass"}]
    puts "$key: $verdict ([format %.1f [expr {$seconds / 60.0}]] minutes)"
    flush stdout
    incr finished
}

# Run every selected combination and bench, jobs at a time
proc crossings::run_all {tables selected jobs} {
    variable waiting
    variable running
    variable results
    variable finished
    set waiting $selected
    set total [llength $selected]
    while {$finished < $total} {
        while {[llength $waiting] && [dict size $running] < $jobs} {
            set key [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            if {[catch {start $tables $key} message]} {
                dict set results $key [dict create figures {} \
                    reasons [list "the run could not start: $message"] wall 0 folder ""]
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

# Where the netlists came from, as git sees the work tree
proc crossings::source_of {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "an unknown commit"
    }
    if {[catch {exec git status --porcelain -- xschem} changes]} {
        return "commit $commit"
    }
    set changed [lmap line [split $changes \n] {string range $line 3 end}]
    set changed [lsearch -all -inline -not -exact $changed ""]
    if {![llength $changed]} {
        return "commit $commit"
    }
    return "commit $commit with [join $changed {, }] changed in the work tree"
}

# Text of the page from the results of this run
proc crossings::page {tables results provenance} {
    variable combinations
    variable benches
    variable folder
    variable seed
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
        temperature of each extreme of process. Every run uses the schematic\
        netlists, without mismatch, with seed $seed."] ""

    # Combinations
    set rows {}
    dict for {name -} $combinations {
        set conditions [conditions $tables $name]
        set passives [expr {[dict get $conditions res] eq "typ" ? "typical"
            : [dict get $conditions res]}]
        set params [lmap {parameter value} [dict get $conditions params] {
            string cat "$parameter " $value " V"
        }]
        lappend rows [list $name [dict get $conditions process] [dict get $conditions vdd] \
            [dict get $conditions temp] $passives [join $params {, }]]
    }
    lappend lines "Combinations" "------------" "" \
        [table {Combination Process "VDD (V)" "Temperature (C)" "Res and cap" Other} $rows] "" \
        [wrap "Unless a combination gives its own, the passives follow the sign-off\
        corner of the same process. VDDH follows the sign-off corner of the same\
        pixel supply, and the row benches do not use it. Fast transistors also run\
        hot at the low supply (ff_1v62_45c), and the passives run against the\
        transistors (ss_low_rc and ff_high_rc)."] ""

    # Running
    set minutes [lmap bench $benches {
        string cat "$bench [dict get [bench $tables $bench] minutes]"
    }]
    lappend lines "Running" "-------" "" \
        [wrap "You run every combination with \`\`make crossings\`\`. Each run uses one\
        ngspice thread and is stopped after the minutes that signoff/akeril.toml\
        gives its bench ([join $minutes { and }]). \`\`JOBS\`\` sets how many\
        runs go at once (2 unless you give it). To run a part, name combinations or\
        runs, for example \`\`make crossings CROSSINGS=tt_1v62_10c/row_dim\`\`. The\
        runs left out are then listed as not run."] "" \
        [wrap "The script writes a header for each combination in the form that\
        signoff writes for a command bench, copies the leaf cells from\
        build/schematic, and runs the bench's own command from signoff/akeril.toml\
        in $folder/COMBINATION/BENCH, where its decks and logs stay. The trim\
        search runs at 37 C and 1.8 V on the combination's process, as in sign-off,\
        and the scene runs at the combination's supply and temperature. The\
        searches at 10 C and 45 C that the bench adds at the corner tt are left\
        out, because the crossings do not change them."] ""

    # Limits
    set rows {}
    foreach bench $benches {
        foreach row [rows $tables $bench] {
            set bounds {}
            if {[dict exists $row min]} {
                lappend bounds "at least [dict get $row min]"
            }
            if {[dict exists $row max]} {
                lappend bounds "at most [dict get $row max]"
            }
            lappend rows [list [dict get $row name] $bench.[dict get $row figure] [join $bounds " and "]]
        }
    }
    lappend lines "Limits" "------" "" \
        [wrap "A run passes when it ends without an error, prints every figure of\
        the results table, and meets these rows of the specification's limits:"] "" \
        [table {Row Figure Limit} $rows] "" \
        [wrap "A run that fails, times out or prints no figure is listed as failed,\
        with its reason below the results."] ""

    # Results
    set rows {}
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
                lappend values [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : "none"}]
            }
            lassign $values code error false missed left right cpu
            set reasons [dict get $result reasons]
            set verdict [expr {[llength $reasons] ? "fail" : "pass"}]
            lappend rows [list $name $bench $code $error $false $missed "$left, $right" $cpu $verdict]
            if {[llength $reasons]} {
                set text [wrap "$name, $bench: [join $reasons {; }]." 76]
                lappend failures "- [string map [list \n "\n  "] $text]"
            }
        }
    }
    lappend lines "Results" "-------" "" \
        [wrap "These figures come from the runs in $folder, on the schematic\
        netlists of $provenance. Lambda is given at the left and the right boundary, and the CPU time is\
        that of the run's ngspice simulations."] "" \
        [table {Combination Bench "Trim code" "Boundary error (px)" "False (px)" \
            "Missed" "Lambda" "CPU (s)" "Result"} $rows] ""
    if {[llength $failures]} {
        lappend lines "Failed runs:" "" {*}$failures ""
    } else {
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
    variable config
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
    set tables [load $config]
    set selected [select $names]

    # Check every combination before any run starts
    foreach key $selected {
        lassign [split $key /] name bench
        set conditions [conditions $tables $name]
        models [dict get $conditions process] [dict get $conditions res] [dict get $conditions cap]
        bench $tables $bench
        rows $tables $bench
    }

    interp bgerror {} crossings::broken
    puts "crossings: [llength $selected] of [llength [select {}]] runs, $jobs at a time"
    flush stdout
    set provenance [source_of]
    run_all $tables $selected $jobs

    # Write the page and sum up
    spit $page [page $tables $results $provenance]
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
