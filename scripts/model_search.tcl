# Trim search on the row model over mismatch draws

source [file join [file dirname [file normalize [info script]]] model_row.tcl]
source [file join [file dirname [file normalize [info script]]] model_mismatch.tcl]
source [file join [file dirname [file normalize [info script]]] crossings.tcl]

namespace eval search {
    variable usage "usage: tclsh model_search.tcl ?-draws N? ?-samples N? ?-batch N?\
        ?-profiles DIR? ?-mismatch DIR? ?-out DIR? ?-page FILE?"

    # Seed of the standard normal draws, the same for every corner and range
    variable seed 1
}

# Standard normal numbers from Tcl's seeded generator, by Box and Muller
proc search::normals {count seed} {
    expr {srand($seed)}
    set result {}
    while {[llength $result] < $count} {
        set radius [expr {sqrt(-2.0 * log(rand()))}]
        set angle [expr {2.0 * acos(-1) * rand()}]
        lappend result [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $result 0 $count-1]
}

# Lower triangular factor of a symmetric positive definite matrix
proc search::cholesky {matrix} {
    set size [llength $matrix]
    set lower [lrepeat $size [lrepeat $size 0.0]]
    for {set i 0} {$i < $size} {incr i} {
        if {[llength [lindex $matrix $i]] != $size} {
            error "the matrix is not square"
        }
        for {set j 0} {$j <= $i} {incr j} {
            if {[lindex $matrix $i $j] != [lindex $matrix $j $i]} {
                error "the matrix is not symmetric"
            }
            set sum [lindex $matrix $i $j]
            for {set k 0} {$k < $j} {incr k} {
                set sum [expr {$sum - [lindex $lower $i $k] * [lindex $lower $j $k]}]
            }
            if {$i == $j} {
                if {$sum <= 0} {
                    error "the matrix is not positive definite"
                }
                lset lower $i $i [expr {sqrt($sum)}]
            } else {
                lset lower $i $j [expr {$sum / [lindex $lower $j $j]}]
            }
        }
    }
    return $lower
}

# Covariance of the three copy errors from their spread
proc search::covariance {spread} {
    set names {iso h smt}
    set matrix {}
    foreach first $names {
        set row {}
        foreach second $names {
            set product [expr {[dict get $spread sigma_${first}_pct] * [dict get $spread sigma_${second}_pct] / 1e4}]
            if {$first eq $second} {
                lappend row $product
            } elseif {[dict exists $spread correlation_${first}_$second]} {
                lappend row [expr {$product * [dict get $spread correlation_${first}_$second]}]
            } else {
                lappend row [expr {$product * [dict get $spread correlation_${second}_$first]}]
            }
        }
        lappend matrix $row
    }
    return $matrix
}

# Errors of every pixel of a draw from its standard normals
proc search::draw_errors {lower normals} {
    set pixels [expr {[llength $normals] / 3}]
    if {$pixels * 3 != [llength $normals]} {
        error "[llength $normals] normals for three errors a pixel"
    }
    set result [dict create]
    for {set pixel 1} {$pixel <= $pixels} {incr pixel} {
        set z [lrange $normals [expr {3 * ($pixel - 1)}] [expr {3 * $pixel - 1}]]
        set index 0
        foreach name $::modelrow::errors {
            set sum 0.0
            for {set k 0} {$k <= $index} {incr k} {
                set sum [expr {$sum + [lindex $lower $index $k] * [lindex $z $k]}]
            }
            dict set result $pixel $name [format %.6g $sum]
            incr index
        }
    }
    return $result
}

# Copies of every sample of a mismatch run, pooled by range, and their CPU seconds
#
# Every sample from 1 to count must have left its log with a drawn probe,
# and no two samples may show the same draw.
proc search::pooled {dir corner count} {
    set result [dict create]
    set probes {}
    set cpu 0.0
    for {set sample 1} {$sample <= $count} {incr sample} {
        set log [modelrow::slurp [modelrow::bench_log $dir model_mismatch $corner $sample]]
        set probe [rowbench::printed $log probe_mp2_mv]
        if {$probe == 0} {
            error "sample $sample at $corner drew no mismatch"
        }
        if {$probe in $probes} {
            error "sample $sample at $corner repeats the draw of an earlier sample"
        }
        lappend probes $probe
        dict for {range pixels} [mismatch::copies $log] {
            dict lappend result $range {*}$pixels
        }
        set cpu [expr {$cpu + [rowbench::printed $log cpu_s]}]
    }
    if {[modelrow::bench_log_exists $dir model_mismatch $corner [expr {$count + 1}]]} {
        error "the mismatch run at $corner holds more than $count samples"
    }
    return [dict create copies $result cpu $cpu]
}

# Stored codes as "code: count" pairs in code order
proc search::code_counts {draws} {
    set counts [dict create]
    foreach draw $draws {
        dict incr counts [dict get $draw code]
    }
    join [lmap code [lsort -integer [dict keys $counts]] {string cat $code ": " [dict get $counts $code]}] ", "
}

# Kind of a draw's failure, empty when it flags the bar correctly
proc search::failure {draw} {
    set kinds {}
    if {[dict get $draw failed]} {
        lappend kinds "failed search"
    }
    if {[dict get $draw boundary_error_px] > 1} {
        lappend kinds "boundary [format %g [dict get $draw boundary_error_px]] px off"
    }
    if {[dict get $draw false_px]} {
        lappend kinds "false [join [dict get $draw false_pixels] { and }]"
    }
    join $kinds ", "
}

# Text of the record's section
proc search::page {corners results run} {
    set table crossings::table
    set wrap crossings::wrap
    set lines {
        ".. Generated by scripts/model_search.tcl through make model-search. Edit the script, not this section."
        ""
        "Trim search over mismatch draws"
        "-------------------------------"
        ""
    }
    lappend lines [$wrap "These are model figures, from DC operating points of the Verilog-A\
        row without noise or time. The last \`\`make model-search\`\` ran\
        [dict get $run draws] draws in each range at each corner on\
        [dict get $run provenance], with the standard normal draws of seed\
        [dict get $run seed]. Draw k is the same die at every corner and in both ranges,\
        its errors scaled by the sigmas and correlations of that corner and range.\
        The model runs took [format %.0f [dict get $run cpu]] CPU seconds. The\
        transistor runs of model_profile and model_mismatch whose logs they read\
        took [format %.0f [tcl::mathop::+ {*}[lmap {corner setting} $corners {dict get $setting cpu}]]]\
        CPU seconds of ngspice at the three corners."] ""

    # Parameters
    set rows {}
    dict for {corner setting} $corners {
        set parameters [dict get $setting parameters]
        lappend rows [list $corner {*}[lmap name {gain_iso gain_h gain_smt trim_step lambda_bright lambda_dim} {
            dict get $parameters $name}] \
            [format %.4g [expr {[dict get $parameters floor_bright] * 1e12}]] \
            [format %.4g [expr {[dict get $parameters floor_dim] * 1e12}]] \
            [dict get $setting agreement]]
    }
    lappend lines [$wrap "The parameters come from the block simulations of\
        \`\`signoff sim signoff/akeril.toml model_profile --corner CORNER --out\
        build/model/profile/CORNER\`\`, each read from the log of that run (schematic\
        pixels, extracted bias generator). The profile error is the same run's\
        comparison of the model row with the transistor row on the bright bar."] "" \
        [$table {Corner gain_iso gain_h gain_smt trim_step "Lambda, bright" "Lambda, dim" \
            "Floor, bright (pA)" "Floor, dim (pA)" "Profile error (%)"} $rows] ""

    # Mismatch
    set rows {}
    dict for {corner setting} $corners {
        dict for {range spread} [dict get $setting spreads] {
            lappend rows [list $corner $range [dict get $spread pixels] \
                {*}[lmap name {sigma_iso_pct sigma_h_pct sigma_smt_pct} {format %.2f [dict get $spread $name]}] \
                {*}[lmap name {correlation_iso_h correlation_iso_smt correlation_h_smt} {
                    format %.2f [dict get $spread $name]}] \
                {*}[lmap name {mean_iso mean_h mean_smt} {format %.4f [dict get $spread $name]}]]
        }
    }
    lappend lines [$wrap "The sigmas come from lone schematic pixels with the kit's own mismatch,\
        from \`\`signoff sim sweeps/model.toml model_mismatch --corner CORNER --samples\
        [dict get $run samples]\`\`, each sample three pixels a range. Each pixel's\
        lateral is shorted and B is held at 0.75 V, and its copies are read at the\
        range's lit level. The error of a copy is its ratio (I_iso and the injected\
        copy over the photocurrent, I_smt over the vertical current) over the mean\
        ratio of its range, less one. The table also gives the correlation of each\
        pair of errors and the mean ratios."] "" \
        [$table {Corner Range Pixels "iso (%)" "h (%)" "smt (%)" "r iso-h" "r iso-smt" \
            "r h-smt" "Mean iso" "Mean h" "Mean smt"} $rows] ""

    # Results
    set rows {}
    set failures {}
    dict for {corner ranges} $results {
        dict for {range draws} $ranges {
            set correct 0
            set failed 0
            set index 0
            set worst 0
            set most 0
            foreach draw $draws {
                incr index
                incr failed [dict get $draw failed]
                set worst [expr {max($worst, [dict get $draw boundary_error_px])}]
                set most [expr {max($most, [dict get $draw false_px])}]
                set kind [failure $draw]
                if {$kind eq ""} {
                    incr correct
                } else {
                    lappend failures [list $corner $range $index [dict get $draw code] \
                        [join [dict get $draw firing] " "] $kind]
                }
            }
            lappend rows [list $corner $range [llength $draws] $correct \
                [format %.1f [expr {100.0 * $correct / [llength $draws]}]] $failed [code_counts $draws] \
                [format %g $worst] $most]
        }
    }
    lappend lines [$wrap "Each draw is searched under uniform light at the range's lit level\
        from code 0 up, and stores its first quiet code plus one (15 at most, a\
        search quiet only at 15 or never quiet has failed). The bar of pixels 20\
        to 30 is then solved at the stored code. A draw is correct when its search\
        did not fail, each boundary is within one pixel and no pixel is false."] "" \
        [$table {Corner Range Draws Correct "Share (%)" "Failed searches" "Stored codes (code: draws)" \
            "Worst boundary error (px)" "Most false pixels"} $rows] ""
    if {[llength $failures]} {
        lappend lines [$wrap "The draws that do not flag the bar correctly were:"] "" \
            [$table {Corner Range Draw Code "Firing pixels" Failure} $failures] ""
    } else {
        lappend lines [$wrap "Every draw flagged the bar correctly."] ""
    }
    return [join $lines \n]
}

proc search::main {argv} {
    variable usage
    variable seed
    set options [modelrow::options [dict create -draws 200 -samples 50 -batch 50 -profiles build/model/profile \
        -mismatch build/model/mismatch -out build/model/search -page doc/model_records.rst] \
        $usage $argv]
    foreach name {-draws -samples -batch} {
        set value [dict get $options $name]
        if {![string is integer -strict $value] || $value < 1} {
            error "$name takes a count of 1 or more: $value"
        }
    }
    dict with options {}
    cd $::modelrow::root
    set provenance [crossings::source_of {model scripts sweeps signoff xschem layout}]

    # Read the parameters and the mismatch of each corner
    set corners [dict create]
    foreach corner $::modelrow::corners {
        set log [modelrow::slurp [modelrow::bench_log [file join ${-profiles} $corner] model_profile $corner]]
        set parameters [modelrow::parameters $log]
        set agreement [rowbench::printed $log error_pct]
        set transistor_cpu [rowbench::printed $log cpu_s]
        puts "$corner: parameters [join [lmap {name value} $parameters {string cat $name = $value}] {, }]"
        set spreads [dict create]
        set pooled [pooled [file join ${-mismatch} $corner] $corner ${-samples}]
        set transistor_cpu [expr {$transistor_cpu + [dict get $pooled cpu]}]
        dict for {range pixels} [dict get $pooled copies] {
            set spread [mismatch::spread $pixels]
            dict set spread pixels [llength $pixels]
            dict set spreads $range $spread
            puts [format "%s %s: %d pixels, sigma iso %.2f%%, h %.2f%%, smt %.2f%%" $corner $range \
                [llength $pixels] [dict get $spread sigma_iso_pct] [dict get $spread sigma_h_pct] \
                [dict get $spread sigma_smt_pct]]
        }
        dict set corners $corner [dict create parameters $parameters agreement $agreement \
            spreads $spreads cpu $transistor_cpu]
    }
    flush stdout

    # Draw the standard normals once, so that draw k is the same die everywhere
    set pixels $::modelrow::pixels
    set normals [normals [expr {${-draws} * $pixels * 3}] $seed]

    # Search and score the bar on every draw
    set results [dict create]
    set cpu 0.0
    dict for {corner setting} $corners {
        set dir [file normalize [file join ${-out} $corner]]
        file mkdir $dir
        set osdi [profile::compile $dir]
        foreach range {bright dim} {
            set lower [cholesky [covariance [dict get $setting spreads $range]]]
            set light [dict get $::modelrow::ranges $range]
            set bar [modelrow::currents {20 30} [dict get $light lit] [dict get $light unlit]]
            set boundaries [modelrow::boundaries $bar]
            set draws {}
            for {set start 1} {$start <= ${-draws}} {incr start ${-batch}} {
                set stop [expr {min($start + ${-batch} - 1, ${-draws})}]

                # Search every draw of the batch, then show each its bar at its code
                set errors [dict create]
                set states {}
                for {set draw $start} {$draw <= $stop} {incr draw} {
                    set first [expr {($draw - 1) * $pixels * 3}]
                    dict set errors $draw [draw_errors $lower \
                        [lrange $normals $first [expr {$first + $pixels * 3 - 1}]]]
                    lappend states {*}[modelrow::search_states d${draw}_ $range [dict get $errors $draw]]
                }
                lassign [modelrow::solve $dir ${range}_search_$start $osdi \
                    [dict get $setting parameters] $range $states] solved seconds
                set cpu [expr {$cpu + $seconds}]
                set searches [dict create]
                set states {}
                for {set draw $start} {$draw <= $stop} {incr draw} {
                    set search [modelrow::search_result d${draw}_ $solved]
                    dict set searches $draw $search
                    lappend states d${draw}_bar [dict create currents $bar \
                        code [dict get $search code] errors [dict get $errors $draw]]
                }
                lassign [modelrow::solve $dir ${range}_bar_$start $osdi \
                    [dict get $setting parameters] $range $states] solved seconds
                set cpu [expr {$cpu + $seconds}]
                for {set draw $start} {$draw <= $stop} {incr draw} {
                    set figures [modelrow::score [dict get $solved d${draw}_bar] $boundaries]
                    lappend draws [dict merge [dict get $searches $draw] $figures \
                        [dict create firing [dict get $solved d${draw}_bar]]]
                }
                set correct 0
                foreach result $draws {
                    incr correct [expr {[dict get $result correct] && ![dict get $result failed]}]
                }
                puts "$corner $range: draws $start to $stop done, $correct of [llength $draws] correct so far"
                flush stdout
            }
            dict set results $corner $range $draws
        }
    }

    # Write the record
    set text [page $corners $results [dict create draws ${-draws} samples ${-samples} \
        seed $seed provenance $provenance cpu $cpu]]
    modelrow::spit ${-page} [modelrow::replace_section [modelrow::slurp ${-page}] model-search $text]
    puts "model_search: [format %.1f $cpu] CPU seconds of model runs; results in ${-page}"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {search::main $::argv} message]} {
        puts stderr "model_search: $message"
        exit 1
    }
}
