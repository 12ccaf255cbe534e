# Slice layout procedures

namespace eval lay {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Metal widths, spacings and the pitch of channel tracks
    variable wide [dict create m1 0.23 m2 0.26 m3 0.34 m4 0.34]
    variable space [dict create m1 0.14 m2 0.14 m3 0.3 m4 0.3]
    variable pitch 0.7

    # Gate edge to poly contact centre, as the kit's generators draw it
    variable gate_contact [dict create pfet_01v8 0.32 pfet_01v8_lvt 0.32 nfet_01v8 0.275 nfet_g5v0d10v5 0.275]

    variable shapes {}
    variable units [dict create]

    # Nothing is drawn while the floorplan is only measured
    variable live 1
}

proc lay::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc lay::box {x0 y0 x1 y1} {
    set x0 [snap $x0]
    set x1 [snap $x1]
    set y0 [snap $y0]
    set y1 [snap $y1]
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    magic::box values ${x0}um ${y0}um ${x1}um ${y1}um
    return [list $x0 $y0 $x1 $y1]
}

# Paint a rectangle and keep it for the spacing check
proc lay::rect {layer net x0 y0 x1 y1} {
    variable shapes
    variable space
    variable live
    if {!$live} return
    set corners [box $x0 $y0 $x1 $y1]
    paint $layer
    if {[dict exists $space $layer]} {
        lappend shapes [list $layer $net {*}$corners]
    }
}

# Keep a shape that something else drew
proc lay::note {layer net x0 y0 x1 y1} {
    variable shapes
    variable live
    if {!$live} return
    lappend shapes [list $layer $net [snap [min $x0 $x1]] [snap [min $y0 $y1]] \
        [snap [max $x0 $x1]] [snap [max $y0 $y1]]]
}

proc lay::hwire {layer net x0 x1 y} {
    variable wide
    set half [expr {[dict get $wide $layer] / 2.0}]
    rect $layer $net $x0 [- $y $half] $x1 [+ $y $half]
}

proc lay::vwire {layer net x y0 y1} {
    variable wide
    set half [expr {[dict get $wide $layer] / 2.0}]
    rect $layer $net [- $x $half] $y0 [+ $x $half] $y1
}

# Vias, with their metals stretched along y to suit vertical wires and strips
proc lay::via1 {net x y} {
    rect m1 $net [- $x 0.13] [- $y 0.16] [+ $x 0.13] [+ $y 0.16]
    rect m2 $net [- $x 0.13] [- $y 0.16] [+ $x 0.13] [+ $y 0.16]
    rect via1 $net [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
}

proc lay::via2 {net x y} {
    rect m2 $net [- $x 0.14] [- $y 0.185] [+ $x 0.14] [+ $y 0.185]
    rect m3 $net [- $x 0.165] [- $y 0.165] [+ $x 0.165] [+ $y 0.165]
    rect via2 $net [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]
}

proc lay::via3 {net x y} {
    rect m3 $net [- $x 0.19] [- $y 0.17] [+ $x 0.19] [+ $y 0.17]
    rect m4 $net [- $x 0.17] [- $y 0.17] [+ $x 0.17] [+ $y 0.17]
    rect via3 $net [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
}

# Draw a device of nf fingers with the kit's generator, once for each size.
# The cell holds the gate centres at y = yg, strip j of the nf + 1 at
# x = (j - nf/2) dx (drains on even strips), and one poly contact on top of
# each finger at y = ygc.
proc lay::unit {model w l {nf 1}} {
    variable units
    variable gate_contact
    set name [string map {. p} "${model}_w${w}_l${l}_f${nf}"]
    if {![dict exists $units $name]} {
        cellname create $name
        load $name
        set kit sky130_fd_pr__$model
        set parameters [dict merge [sky130::${kit}_defaults] \
            [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]]
        magic::box values 0 0 0 0
        sky130::${kit}_draw $parameters

        # The generator stretches short fingers to its least effective length
        set shortest [expr {$model eq "nfet_g5v0d10v5" ? 0 : 0.185}]
        set half [expr {$nf > 1 ? max($l, $shortest) / 2.0 : $l / 2.0}]
        set contact [dict get $gate_contact $model]
        set yg [expr {-($contact + 0.035) / 2.0}]
        dict set units $name [dict create model $model w $w l $l nf $nf \
            yg $yg ygc [expr {$yg + $w / 2.0 + $contact}] \
            sx [expr {$half + 0.145}] dx [expr {2 * $half + 0.29}] \
            gate_half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}] \
            top [expr {$yg + $w / 2.0 + $contact + 0.165}]]
    }
    return $name
}

proc lay::geometry {name} {
    variable units
    return [dict get $units $name]
}

# Place a device with its gate centre at (x, y), turned as Magic names it
proc lay::place {cell x y {orient 0}} {
    variable live
    if {!$live} return
    set yg [dict get [geometry $cell] yg]
    switch -- $orient {
        0   {set ox $x; set oy [- $y $yg]}
        270 {set ox [+ $x $yg]; set oy $y}
        default {error "unknown orientation $orient"}
    }
    box $ox $oy $ox $oy
    if {$orient eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

# Keep a placed single finger's metal1, unturned, for the spacing check
proc lay::note_finger {cell x y drain gate source} {
    set g [geometry $cell]
    dict with g {
        note m1 $drain [- $x $sx 0.115] [- $y [/ $w 2.0]] [+ [- $x $sx] 0.115] [+ $y [/ $w 2.0]]
        note m1 $source [- [+ $x $sx] 0.115] [- $y [/ $w 2.0]] [+ $x $sx 0.115] [+ $y [/ $w 2.0]]
        set yc [+ $y [- $ygc $yg]]
        note m1 $gate [- $x $gate_half] [- $yc 0.115] [+ $x $gate_half] [+ $yc 0.115]
    }
}

# Check the spacing of everything kept, net against net
proc lay::check {} {
    variable shapes
    variable space
    set faults {}
    foreach layer [dict keys $space] {
        set rule [dict get $space $layer]
        set list [lsort -real -index 2 [lsearch -all -inline -index 0 $shapes $layer]]
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] - net x0 y0 x1 y1
            for {set j [+ $i 1]} {$j < $count} {incr j} {
                lassign [lindex $list $j] - other u0 v0 u1 v1
                if {$u0 >= $x1 + $rule} break
                if {$net eq $other || $net eq "" || $other eq ""} continue
                set dx [max [- $u0 $x1] [- $x0 $u1]]
                set dy [max [- $v0 $y1] [- $y0 $v1]]
                if {$dx < 0 && $dy < 0} {
                    set gap -1
                } elseif {$dx < 0 || $dy < 0} {
                    set gap [max $dx $dy]
                } else {
                    set gap [hypot $dx $dy]
                }
                if {$gap < $rule - 1e-6} {
                    lappend faults "$layer: $net ($x0 $y0 $x1 $y1) and $other ($u0 $v0 $u1 $v1), gap [format %.3f $gap]"
                }
            }
        }
    }
    return $faults
}

# Draw a device of count fingers from x (its left edge), with the tops of
# its poly contacts at ytop. The fingers share their diffusion from
# L = 0.26 um up, where the generator contacts every gate on top. Drains
# join on metal2, sources on a metal1 bar below, gates on a metal1 bar on
# top. The returned exits are where each terminal leaves on metal2.
proc lay::device {model w l count x ytop left gate right} {
    set shared [expr {$count > 1 && $l >= 0.26}]
    set cell [unit $model $w $l [expr {$shared ? $count : 1}]]
    set g [geometry $cell]
    dict with g {}
    set yc [expr {$ytop - ($top - $yg)}]
    set ygate [expr {$yc + ($ygc - $yg)}]
    set ybar [expr {$yc - $w / 2.0 - 0.275}]
    set first [expr {$x + 0.68}]
    lassign $left left_net left_way
    lassign $gate gate_net gate_way
    lassign $right right_net right_way

    # Place the fingers and find their strips
    set gates {}
    set drains {}
    set sources {}
    if {$shared} {
        place $cell [expr {$first + $count * $dx / 2.0}] $yc
        for {set j 0} {$j <= $count} {incr j} {
            lappend [expr {$j % 2 ? "sources" : "drains"}] [expr {$first + $j * $dx}]
        }
        for {set k 0} {$k < $count} {incr k} {
            lappend gates [expr {$first + ($k + 0.5) * $dx}]
        }
    } else {
        for {set k 0} {$k < $count} {incr k} {
            set xc [expr {$first + $sx + $k * ($l + 1.0)}]
            place $cell $xc $yc
            lappend gates $xc
            lappend drains [- $xc $sx]
            lappend sources [+ $xc $sx]
        }
    }
    set last [max {*}$drains {*}$sources]
    foreach xs $drains {
        note m1 $left_net [- $xs 0.115] [- $yc [/ $w 2.0]] [+ $xs 0.115] [+ $yc [/ $w 2.0]]
        via1 $left_net $xs $yc
    }
    foreach xs $sources {
        note m1 $right_net [- $xs 0.115] [- $yc [/ $w 2.0]] [+ $xs 0.115] [+ $yc [/ $w 2.0]]
        rect m1 $right_net [- $xs 0.115] $ybar [+ $xs 0.115] $yc
    }
    foreach xg $gates {
        note m1 $gate_net [- $xg $gate_half] [- $ygate 0.115] [+ $xg $gate_half] [+ $ygate 0.115]
    }

    # Join the gates, drains and sources, and give each a via to leave by
    set xgate [- $first 0.55]
    set xsource [+ $last 0.55]
    rect m1 $gate_net [- $xgate 0.13] [- $ygate 0.115] [+ [lindex $gates end] $gate_half] [+ $ygate 0.115]
    via1 $gate_net $xgate $ygate
    if {[llength $drains] > 1} {
        hwire m2 $left_net [lindex $drains 0] [lindex $drains end] $yc
    }
    rect m1 $right_net [- [lindex $sources 0] 0.115] [- $ybar 0.115] [+ $xsource 0.13] [+ $ybar 0.115]
    via1 $right_net $xsource $ybar

    return [dict create \
        right [+ $xsource 0.13] \
        exits [list \
            [list $gate_net $xgate $ygate $gate_way] \
            [list $left_net $first $yc $left_way] \
            [list $right_net $xsource $ybar $right_way]]]
}

# Height of a device from the top of its poly contacts to its lowest pad
proc lay::depth {model w} {
    variable gate_contact
    return [expr {$w + [dict get $gate_contact $model] + 0.165 + 0.435}]
}

# Stretch a short track to the least area that metal3 allows
proc lay::long {x0 x1} {
    set short [expr {0.8 - ($x1 - $x0)}]
    if {$short > 0} {
        return [list [- $x0 [/ $short 2.0]] [+ $x1 [/ $short 2.0]]]
    }
    return [list $x0 $x1]
}

# Give each net of a channel a track, bottom up, by the left-edge rule.
# Where a pin from the row below and one of another net from the row above
# lie close together, the first net's track must lie lower. spans holds
# {net x0 x1} of buses and risers, groups names the nets that share one
# track, and the nets in first take the lowest track that they can.
proc lay::assign {pins spans groups {first {}}} {
    set range [dict create]
    set key [dict create]
    foreach pin $pins {
        lassign $pin net x - side
        set group [expr {[dict exists $groups $net] ? [dict get $groups $net] : $net}]
        dict set key $net $group
        lassign [expr {[dict exists $range $group] ? [dict get $range $group] : [list $x $x]}] x0 x1
        dict set range $group [list [min $x0 [- $x 0.2]] [max $x1 [+ $x 0.2]]]
    }
    foreach span $spans {
        lassign $span net a b
        set group [expr {[dict exists $groups $net] ? [dict get $groups $net] : $net}]
        dict set key $net $group
        lassign [expr {[dict exists $range $group] ? [dict get $range $group] : [list $a $b]}] x0 x1
        dict set range $group [list [min $x0 $a] [max $x1 $b]]
    }

    set before [dict create]
    foreach group [dict keys $range] {dict set before $group {}}
    foreach low $pins {
        lassign $low net x - side
        if {$side ne "below"} continue
        foreach high $pins {
            lassign $high other u - way
            if {$way ne "above"} continue
            set a [dict get $key $net]
            set b [dict get $key $other]
            if {$a ne $b && abs($x - $u) < 0.6} {
                dict lappend before $b $a
            }
        }
    }

    dict for {group ends} $range {
        dict set range $group [long {*}$ends]
    }

    set track [dict create]
    set level 0
    set left [dict keys $range]
    while {[llength $left]} {
        set ready {}
        foreach group $left {
            set waiting 0
            foreach other [dict get $before $group] {
                if {![dict exists $track $other]} {set waiting 1}
            }
            if {!$waiting} {lappend ready [list $group {*}[dict get $range $group]]}
        }
        if {![llength $ready]} {
            error "channel tracks cannot be ordered: [join $left {, }] wait on each other"
        }
        set ready [lsort -real -index 1 $ready]
        set preferred {}
        foreach item $ready {
            if {[lindex $item 0] in $first} {lappend preferred $item}
        }
        set taken {}
        foreach item [concat $preferred $ready] {
            lassign $item group x0 x1
            if {[dict exists $track $group]} continue
            set free 1
            foreach span $taken {
                lassign $span a b
                if {$x0 < $b + 0.35 && $x1 > $a - 0.35} {set free 0}
            }
            if {$free} {
                dict set track $group $level
                lappend taken [list $x0 $x1]
            }
        }
        set waiting {}
        foreach group $left {
            if {![dict exists $track $group]} {lappend waiting $group}
        }
        set left $waiting
        incr level
    }

    set result [dict create]
    dict for {net group} $key {
        dict set result $net [dict get $track $group]
    }
    return [dict create tracks $result count $level]
}

# Draw a channel whose first track lies at y: the tracks, then each pin's
# metal2 from its terminal and its via onto the track
proc lay::channel {plan pins spans y} {
    variable pitch
    set tracks [dict get $plan tracks]
    set reach [dict create]
    foreach pin $pins {
        lassign $pin net x
        dict lappend reach $net [- $x 0.2] [+ $x 0.2]
    }
    foreach span $spans {
        lassign $span net a b
        dict lappend reach $net $a $b
    }
    set where [dict create]
    dict for {net ends} $reach {
        set yt [expr {$y + [dict get $tracks $net] * $pitch}]
        lassign [long [min {*}$ends] [max {*}$ends]] x0 x1
        hwire m3 $net $x0 $x1 $yt
        dict set where $net [list $yt $x0 $x1]
    }
    foreach pin $pins {
        lassign $pin net x yp
        set yt [lindex [dict get $where $net] 0]
        vwire m2 $net $x $yp $yt
        via2 $net $x $yt
    }
    return $where
}

# Draw a guard ring on the centre lines given
proc lay::ring {kind net x0 y0 x1 y1} {
    variable live
    switch -- $kind {
        ntap {set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}}
        ptap {set types {plus_diff_type psd plus_contact_type psc sub_type psub}}
        mvptap {set types {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub}}
        default {error "unknown ring $kind"}
    }

    # The top and bottom contact rows stop short of the corners, where
    # they would crowd the side rows
    set across [expr {100.0 * ($x1 - $x0 - 1.37) / ($x1 - $x0 - 0.17)}]
    if {$live} {
        set parameters [dict merge $sky130::ruleset $types [list \
            guard_sub_surround 0 full_metal 1 rlcov 100 tbcov 100 \
            glc 1 grc 1 gtc 1 gbc 1 viagl 100 viagr 100 viagt $across viagb $across]]
        set xc [expr {($x0 + $x1) / 2.0}]
        set yc [expr {($y0 + $y1) / 2.0}]
        box $xc $yc $xc $yc
        tech unlock *
        sky130::guard_ring [- $x1 $x0] [- $y1 $y0] $parameters
        tech revert
    }
    note m1 $net [- $x0 0.115] $y0 [+ $x0 0.115] $y1
    note m1 $net [- $x1 0.115] $y0 [+ $x1 0.115] $y1
    note m1 $net [+ $x0 0.6] [- $y0 0.115] [- $x1 0.6] [+ $y0 0.115]
    note m1 $net [+ $x0 0.6] [- $y1 0.115] [- $x1 0.6] [+ $y1 0.115]
}

# Give a metal4 riser to each net that several channels carry. channels
# holds the pins of each channel, bottom up. A riser stands at the median
# of its net's pins, or the nearest free place 1 um apart from there, and
# stays between xmin and xmax.
proc lay::risers {channels {xmin -1e9} {xmax 1e9}} {
    set found [dict create]
    set index 0
    foreach pins $channels {
        foreach pin $pins {
            lassign $pin net x
            dict lappend found $net [list $index $x]
        }
        incr index
    }

    set placed {}
    set result [dict create]
    dict for {net list} $found {
        set joined [lsort -integer -unique [lmap item $list {lindex $item 0}]]
        if {[llength $joined] < 2} continue
        set low [lindex $joined 0]
        set high [lindex $joined end]
        set xs [lsort -real [lmap item $list {lindex $item 1}]]
        set median [min $xmax [max $xmin [lindex $xs [expr {[llength $xs] / 2}]]]]
        set found_x ""
        for {set step 0} {$step < 1000 && $found_x eq ""} {incr step} {
            set x [expr {$median + ($step % 2 ? 1 : -1) * (($step + 1) / 2)}]
            if {$x < $xmin || $x > $xmax} continue
            set free 1
            foreach riser $placed {
                lassign $riser u a b
                if {abs($x - $u) < 1.0 - 1e-6 && $low <= $b && $high >= $a} {set free 0}
            }
            if {$free} {set found_x $x}
        }
        if {$found_x eq ""} {error "no place for the riser of $net"}
        lappend placed [list $found_x $low $high]
        dict set result $net [dict create x $found_x channels $joined]
    }
    return $result
}
