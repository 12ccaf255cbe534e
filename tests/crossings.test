# Range crossing tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts crossings.tcl]
set cases [file join $here cases]
set tables [crossings::load signoff/akeril.toml]

proc case {name} {
    crossings::slurp [file join $::cases $name]
}

# Numbers of a phrase, in order
proc numbers {phrase} {
    regexp -all -inline {[0-9]+(?:\.[0-9]+)?} $phrase
}

# Conditions of every combination, as name process vdd temp
proc combinations {} {
    set result {}
    dict for {name conditions} $crossings::combinations {
        lappend result [list $name [dict get $conditions process] [dict get $conditions vdd] \
            [dict get $conditions temp]]
    }
    return $result
}

# Lines of a header that match a pattern
proc matching {header pattern} {
    lsearch -all -inline -regexp [split $header \n] $pattern
}

proc header_of {name} {
    crossings::header $::tables $name [crossings::conditions $::tables $name]
}

# A row bench's output with some figures replaced
proc output_with {args} {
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

# Check the combinations against the specification's words
#
# "It then holds over a 1.62 to 1.98 V pixel supply, a 3.135 to 3.465 V
# stimulator supply, and 10 to 45 C." "It runs the project's benches at
# typical, slow and fast corners of process, supply and temperature."
set supply_words "a 1.62 to 1.98 V pixel supply"
set temperature_words "10 to 45 C"
set process_words {typical tt slow ss fast ff}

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
    lsort [lsort -unique [lmap combination [combinations] {
        set process [lindex $combination 1]
        expr {$process in [dict values $process_words] ? $process : "other $process"}
    }]]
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
    foreach corner [crossings::entries $tables corner] {
        set process [dict get $corner process]
        if {$process eq "tt"} {
            continue
        }
        set vdd [lsearch -inline -not -exact [numbers $supply_words] [dict get $corner vdd]]
        set temp [lsearch -inline -not -exact [numbers $temperature_words] [dict get $corner temp]]
        set found [lsearch -all -inline -index 1 -exact [combinations] $process]
        lappend result $process [expr {[list $vdd $temp] in [lmap combination $found {lrange $combination 2 3}]}]
    }
    set result
} {ss 1 ff 1}

# "slow and cold; fast and hot at low supply; passives against transistors"
test combinations-5a {fast transistors run hot at the low supply} {
    expr {[list ff 1.62 45] in [lmap combination [combinations] {lrange $combination 1 3}]}
} 1

test combinations-5b {slow transistors meet low passives and fast ones high passives} {
    set found {}
    dict for {name conditions} $crossings::combinations {
        if {[dict exists $conditions res]} {
            lappend found [list [dict get $conditions process] [dict get $conditions res] \
                [dict get $conditions cap]]
        }
    }
    lsort $found
} {{ff high high} {ss low low}}

test combinations-6 {no combination repeats a sign-off corner with its passives} {
    set repeats {}
    foreach corner [crossings::entries $tables corner] {
        dict for {name conditions} $crossings::combinations {
            if {[dict exists $conditions res]} {
                continue
            }
            if {[list [dict get $conditions process] [dict get $conditions vdd] \
                    [dict get $conditions temp]] eq [list [dict get $corner process] \
                    [dict get $corner vdd] [dict get $corner temp]]} {
                lappend repeats $name
            }
        }
    }
    set repeats
} {}

test combinations-7 {bright and dim at every combination, the typical-only noise bench never} {
    set runs [crossings::select {}]
    list [llength $runs] [llength [lsearch -all $runs */row_bright]] \
        [llength [lsearch -all $runs */row_dim]] [llength [lsearch -all $runs */row_noise]]
} {18 9 9 0}

test combinations-8 {the noise rows bind at typical alone} {
    set corners {}
    foreach row [crossings::entries $tables spec] {
        if {[string match row_noise.* [dict get $row figure]] && ![dict exists $row stretch]} {
            lappend corners [dict get $row corners]
        }
    }
    lsort -unique $corners
} tt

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

# Write the headers
test header-1 {exactly one .temp, the combination's own} {
    lmap combination [combinations] {
        expr {[matching [header_of [lindex $combination 0]] {^\.temp}]
            eq [list ".temp [lindex $combination 3]"]}
    }
} {1 1 1 1 1 1 1 1 1}

test header-2 {exactly one vdd, the combination's own} {
    lmap combination [combinations] {
        expr {[matching [header_of [lindex $combination 0]] {^\.param vdd\M}]
            eq [list ".param vdd=[lindex $combination 2]"]}
    }
} {1 1 1 1 1 1 1 1 1}

test header-3 {vddh follows the sign-off corner of the same supply} {
    lmap name {tt_1v62_45c tt_1v98_10c} {
        matching [header_of $name] {^\.param vddh}
    }
} {{{.param vddh=3.135}} {{.param vddh=3.465}}}

test header-4 {mismatch off, fixed seed, the kit's options and cells} {
    set header [header_of ss_1v98_45c]
    list [matching $header MC_MM_SWITCH] [matching $header {^\.option}] \
        [llength [matching $header {sky130_fd_sc_hd\.spice"$}]] [llength [matching $header _mm]]
} {{{.param MC_MM_SWITCH=0}} {{.option seed=1 gmin=1e-15 abstol=1e-15 chgtol=1e-17 rshunt=1e15}} 1 0}

test header-5 {slow takes high passives, fast low, typical typical} {
    lmap name {ss_1v98_45c ff_1v62_10c tt_1v98_45c} {
        set header [header_of $name]
        list [llength [matching $header parameters_fet_[string range $name 0 1]]] \
            [regexp -inline {res_\w+__cap_[a-z]+} $header]
    }
} {{1 res_high__cap_high} {1 res_low__cap_low} {1 res_typical__cap_typical}}

# Headers that signoff wrote for the three sign-off corners of
# signoff/akeril.toml, with the kit's root written as $PDK_ROOT
set fixtures [file join $here fixtures]
foreach {corner conditions} {
    tt      {process tt vdd 1.8  temp 37 res typ  cap typ  params {vddh 3.3}}
    ss_cold {process ss vdd 1.62 temp 10 res high cap high params {vddh 3.135}}
    ff_hot  {process ff vdd 1.98 temp 45 res low  cap low  params {vddh 3.465}}
} {
    test header-signoff-$corner "the header of $corner is the one that signoff writes" {
        string map [list $::env(PDK_ROOT) {$PDK_ROOT}] [crossings::header $tables $corner $conditions]
    } [crossings::slurp [file join $fixtures signoff_header_$corner.spice]]
}

test header-6 {an unknown process is an error} -body {
    crossings::models xx typ typ
} -returnCodes error -result {unknown process xx}

test header-7 {unknown passives are an error} -body {
    crossings::models ss high typical
} -returnCodes error -match glob -result {passives must be*}

test header-8 {a kit library without the section is an error} -body {
    set path [makeFile ".lib tt\n.include a.spice\n.endl tt\n" kit.lib.spice]
    crossings::section $path ss
} -returnCodes error -result {kit.lib.spice has no section ss} -cleanup {
    removeFile kit.lib.spice
}

test header-9 {a section's calls and includes are written out with whole paths} -body {
    set path [makeFile ".lib tt\n.param a=1\n.lib kit.lib.spice common\n.endl tt\n.lib common\n.include models.spice\n.endl common\n" kit.lib.spice]
    crossings::section $path tt
} -result [list .param\ a=1 ".include [file join [temporaryDirectory] models.spice]"] -cleanup {
    removeFile kit.lib.spice
}

test header-10 {a missing kit root is an error} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    crossings::models tt typ typ
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

# Start-up file and cells
test spiceinit-1 {the kit's settings, one thread} {
    lrange [split [crossings::spiceinit $tables] \n] 0 4
} {{set num_threads=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10} {set ngbehavior=hsa}}

test netlist-1 {a missing schematic netlist is an error} -body {
    crossings::netlist [crossings::toml {[library]
schematic = "no/such/{cell}.spice"}] pixel
} -returnCodes error -match glob -result {no/such/pixel.spice: no such file*}

# Conditions from the configuration
test conditions-1 {an unknown combination is an error} -body {
    crossings::conditions $tables tt_1v8_37c
} -returnCodes error -result {unknown combination tt_1v8_37c}

test conditions-2 {two passive corners for one process are an error} -body {
    crossings::conditions [crossings::toml {[[corner]]
name = "a"
process = "ss"
vdd = 1.62
temp = 10
res = "high"
cap = "high"
[[corner]]
name = "b"
process = "ss"
vdd = 1.98
temp = 10
res = "low"
cap = "low"
}] ss_1v98_45c
} -returnCodes error -match glob -result {*2 sign-off corners set the passives*}

test conditions-3 {a supply without a sign-off corner is an error} -body {
    crossings::conditions [crossings::toml {[[corner]]
name = "a"
process = "ss"
vdd = 1.62
temp = 10
}] ss_1v98_45c
} -returnCodes error -match glob -result {*0 sign-off corners set the parameters at 1.98 V}

test conditions-4 {a combination may give its own passives} -setup {
    set saved $crossings::combinations
    dict set crossings::combinations ss_low {process ss vdd 1.62 temp 10 res low cap low}
} -body {
    set conditions [crossings::conditions $tables ss_low]
    list [dict get $conditions res] [dict get $conditions cap] \
        [regexp -inline {res_\w+__cap_[a-z]+} [crossings::header $tables ss_low $conditions]]
} -cleanup {
    set crossings::combinations $saved
} -result {low low res_low__cap_low}

# Read the configuration
test toml-1 {strings, numbers, arrays and inline tables} {
    crossings::toml {# title
top = "a # b"
[[corner]]
name = "tt"   # comment
vdd = 1.8
params = {vddh = 3.3, other = "x"}
corners = ["tt", "ss_cold"]
stretch = true
}
} {{} {top {a # b}} corner {name tt vdd 1.8 params {vddh 3.3 other x} corners {tt ss_cold} stretch true}}

test toml-2 {a garbled line is an error with its line} -body {
    crossings::toml "\[spice\]\noptions gmin=1e-15\n" limits
} -returnCodes error -result {limits:2: not a key and a value: options gmin=1e-15}

test toml-3 {an unterminated string is an error} -body {
    crossings::toml "name = \"tt\n"
} -returnCodes error -match glob -result {text:1: unterminated string*}

test toml-4 {a key given twice is an error} -body {
    crossings::toml "\[\[corner\]\]\nname = \"a\"\nname = \"b\"\n"
} -returnCodes error -result {text:3: name is given twice}

test toml-5 {text after a value is an error} -body {
    crossings::toml "max = 1 px\n"
} -returnCodes error -result {text:1: text after the value: px}

test toml-6 {a missing file is an error} -body {
    crossings::load no/such.toml
} -returnCodes error -match glob -result {*/no/such.toml: no such file}

test rows-1 {the rows of each bench, stretch rows left out} {
    list [crossings::rows $tables row_bright] [crossings::rows $tables row_dim]
} {{{name bright_boundary figure boundary_error_px max 1} {name bright_false figure false_px max 0}} {{name dim_boundary figure boundary_error_px max 1} {name dim_false figure false_px max 0}}}

test rows-2 {a bench that no row judges is an error} -body {
    crossings::rows $tables row_sideways
} -returnCodes error -result {no row of the limits judges row_sideways}

test bench-1 {the bench's own command and time-out} {
    crossings::bench $tables row_dim
} {command {tclsh scripts/rowbench.tcl dim} cells {pixel vfgen} minutes 30}

# Judge a run
set dim_rows [crossings::rows $tables row_dim]

test judge-1 {a clean row bench output passes} {
    crossings::judge row_dim [output_with] 0 $dim_rows
} {}

test judge-2 {a boundary at the limit passes, twice the limit fails} {
    list [crossings::judge row_dim [output_with boundary_error_px 1] 0 $dim_rows] \
        [crossings::judge row_dim [output_with boundary_error_px 2] 0 $dim_rows]
} {{} {{boundary_error_px = 2 is above 1 (dim_boundary)}}}

test judge-3 {one false pixel fails} {
    crossings::judge row_dim [output_with false_px 1] 0 $dim_rows
} {{false_px = 1 is above 0 (dim_false)}}

test judge-4 {both rows missed give two reasons, in row order} {
    crossings::judge row_dim [output_with false_px 3 boundary_error_px 10] 0 $dim_rows
} {{boundary_error_px = 10 is above 1 (dim_boundary)} {false_px = 3 is above 0 (dim_false)}}

test judge-5 {a missing figure fails} {
    crossings::judge row_dim [output_with false_px ""] 0 $dim_rows
} {{the bench printed no false_px}}

test judge-6 {a garbled figure fails} {
    crossings::judge row_dim [output_with lambda_dim nan] 0 $dim_rows
} {{lambda_dim = nan is not a number}}

test judge-7 {a failed bench fails with its last line, figures or not} {
    crossings::judge row_dim "[output_with]rowbench: the trim search found no quiet code up to 15\n" \
        "exited with status 1" $dim_rows
} {{the bench exited with status 1: rowbench: the trim search found no quiet code up to 15}}

test judge-8 {a bench that printed nothing fails} {
    crossings::judge row_dim "running search\n\n" "exited with status 1" $dim_rows
} {{the bench exited with status 1: running search} {the bench printed no figure}}

test judge-9 {a time-out fails even with figures} {
    crossings::judge row_dim [output_with] "timed out after 30 minutes" $dim_rows
} {{the bench timed out after 30 minutes}}

test judge-10 {the bright bench needs the bright lambda} {
    crossings::judge row_bright [output_with] 0 [crossings::rows $tables row_bright]
} {{the bench printed no lambda_bright} {the bench printed no lambda_bright_right}}

test judge-11 {a lower limit is held too} {
    crossings::judge row_dim [output_with] 0 {{name floor figure trim_code min 3}}
} {{trim_code = 1 is below 3 (floor)}}

# Write the page
set results [dict create \
    tt_1v62_10c/row_dim [dict create figures [crossings::figures [output_with]] reasons {} \
        wall 300 folder build/crossings/tt_1v62_10c/row_dim] \
    ff_1v62_10c/row_bright [dict create figures {trim_code 15} \
        reasons {{the bench exited with status 1: rowbench: the trim search found no quiet code up to 15}} \
        wall 60 folder build/crossings/ff_1v62_10c/row_bright]]
set page [crossings::page $tables $results "commit 0000000"]

test page-1 {the first line says which script and target write it} {
    lindex [split $page \n] 0
} {.. Generated by scripts/crossings.tcl through make crossings. Edit the script, not this page.}

test page-2 {every run has a line, made or not} {
    set lines [split $page \n]
    list [llength [lsearch -all -regexp $lines {^(tt|ss|ff)_\S+\s+row_(bright|dim)\s}]] \
        [llength [lsearch -all -regexp $lines {not run$}]]
} {18 16}

test page-4 {a failed run is listed with its reason} {
    list [regexp -line {^ff_1v62_10c\s+row_bright\s+15\s+none\s+none\s+none\s+none, none\s+none\s+fail$} $page] \
        [string match "*ff_1v62_10c, row_bright: the bench exited with status 1: rowbench: the trim search found no quiet code up to 15.*" [regsub -all {\s+} $page " "]]
} {1 1}

test page-5 {the noise bench is said to bind at typical only} {
    string match "*(row_noise) at typical only, so it is not run*" [regsub -all {\s+} $page " "]
} 1

test page-6 {the measured figures are those printed} {
    set line [lsearch -inline -regexp [split $page \n] {^tt_1v62_10c\s+row_dim\s}]
    set figures [crossings::figures [output_with]]
    expr {[lrange $line 2 end] eq [list [dict get $figures trim_code] \
        [dict get $figures boundary_error_px] [dict get $figures false_px] \
        [dict get $figures missed_boundaries] "[dict get $figures lambda_dim]," \
        [dict get $figures lambda_dim_right] [dict get $figures cpu_s] pass]}
} 1

test table-1 {columns are as wide as their widest cell} {
    crossings::table {A Long} {{wide x} {y z}}
} "====  ====\nA     Long\n====  ====\nwide  x\ny     z\n====  ===="

cleanupTests
