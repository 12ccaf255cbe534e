# Akeril bias generator

# Devices as in the bias generator schematic: W is the total of the nf
# fingers of one copy, mult copies are drawn, and each copy joins the
# drain, gate and source nets given
set vfgen_devices {
    Mr0   nfet_01v8      1     4     1  10   IREF     IREF     VSS
    Mkp   nfet_01v8      1     4     1  1    PR       IREF     VSS
    Mkd   nfet_01v8      1     4     1  1    QD       IREF     VSS
    Mkg   nfet_01v8      1     4     1  4    VG       IREF     VSS
    Mkf   nfet_01v8      1     4     1  3    VF       IREF     VSS
    Mkfd  nfet_01v8      1     4     1  7    XF       IREF     VSS
    Mka   nfet_01v8      1     4     1  1    VA       IREF     VSS
    Mkab  nfet_01v8      1     4     1  1    XA       IREF     VSS
    Mxf   nfet_01v8      0.42  0.15  1  1    VF       RANGE_N  XF
    Mxg   nfet_01v8      0.42  0.15  1  1    A        RANGE    XF
    Mxa   nfet_01v8      0.42  0.15  1  1    VA       RANGE    XA
    Mi2   nfet_01v8      0.42  0.15  1  1    RANGE_N  RANGE    VSS
    Mbd   nfet_01v8      0.42  4     1  1    VB       VB       VSS
    Mbl1  nfet_01v8      0.42  4     1  1    VBL      VBL      BL0
    Mbl0  nfet_01v8      1     1     1  1    BL0      BL0      VSS
    Mbh0  nfet_01v8      0.42  1     1  1    VBH      VBH      VSS
    Mfr   nfet_01v8      0.42  16    1  20   VFL      VFL      VSS
    Mpr   pfet_01v8      1     4     1  1    PR       PR       VDD
    Mqb   pfet_01v8      1     4     1  1    VB       PR       VDD
    Mqbb  pfet_01v8      1     4     1  1    XB       PR       VDD
    Mql2  pfet_01v8      1     4     1  1    VBL      PR       VDD
    Mqh   pfet_01v8      1     4     1  1    BH0      PR       VDD
    Mql   pfet_01v8      1     4     1  1    VFL      GL       VDD
    Mxb   pfet_01v8      0.42  0.15  1  1    VB       RANGE_N  XB
    Mgl   pfet_01v8      0.42  0.15  1  1    GL       RANGE_N  PR
    Mgh   pfet_01v8      0.42  0.15  1  1    GL       RANGE    VDD
    Mi1   pfet_01v8      0.42  0.15  1  1    RANGE_N  RANGE    VDD
    Mad   pfet_01v8      0.42  4     1  1    VA       VA       VDD
    Mbh1  pfet_01v8      0.42  4     1  1    VBH      VBH      BH0
    Mqd   pfet_01v8      0.42  2     1  333  QD       QD       VDD
    Mqdo  pfet_01v8      0.42  2     1  1    VFL      QD       VDD
    MrS   pfet_01v8      4     4     1  12   VF       VF       A
    MrV   pfet_01v8      8     16    1  8    VG       VG       A
    MrA   pfet_01v8_lvt  2     4     1  1    A        A        VDD
}

# Bands from the bottom: the tap of the ring, the row under the channel
# and the row over it. Name/count draws count fingers of a device there.
# Matched devices sit side by side in one row, each one's fingers sharing
# their diffusion.
set vfgen_bands {
    ptap  {Mfr/10}
          {Mfr/10}
    ptap  {Mkp Mkd Mkg Mr0 Mkf Mkfd Mka Mkab Mxf Mxg Mxa Mi2 Mbd Mbl0 Mbl1 Mbh0}
          {}
    ntap  {Mpr Mqb Mqbb Mql2 Mqh Mql Mgl Mgh Mi1 Mxb Mad Mbh1 Mqd/45}
          {MrS MrV MrA}
    ntap  {Mqd/72}
          {Mqd/72}
    ntap  {Mqd/72}
          {Mqd/72 Mqdo}
}

set vfgen_ports {IREF RANGE VF VG VA VB VFL VBL VBH VDD VSS}

source [file join [file dirname [file normalize [info script]]] route.tcl]
namespace path {::tcl::mathop ::tcl::mathfunc}
snap internal
set out build/layout
file mkdir $out

# Read the device table
puts "layout: drawing the bias generator devices with the kit's generators"
foreach {name model w l nf mult drain gate source} $vfgen_devices {
    dict set device $name [dict create model $model w [expr {$w / double($nf)}] l $l \
        count [expr {$nf * $mult}] drain $drain gate $gate source $source]
}

# Check that the bands hold every finger of every device
set drawn_fingers [dict create]
foreach {kind below above} $vfgen_bands {
    foreach part [concat $below $above] {
        lassign [split $part /] name count
        if {![dict exists $device $name]} {error "$name is in a band but not in the table"}
        if {$count eq ""} {set count [dict get $device $name count]}
        dict incr drawn_fingers $name $count
    }
}
dict for {name values} $device {
    set drawn [expr {[dict exists $drawn_fingers $name] ? [dict get $drawn_fingers $name] : 0}]
    if {$drawn != [dict get $values count]} {
        error "$name has [dict get $values count] fingers in the table and $drawn in the bands"
    }
}

proc row_depth {row} {
    set depth 0
    foreach part $row {
        dict with ::device [lindex [split $part /] 0] {
            set depth [max $depth [lay::depth $model $w]]
        }
    }
    return $depth
}

# Lay out a row from x with its tops at ytop, every terminal leaving for
# the channel on one side. The devices of a row over its channel sit at the
# bottom of the row.
proc band_row {row way x ytop} {
    set exits {}
    set depth [row_depth $row]
    foreach part $row {
        lassign [split $part /] name fingers
        dict with ::device $name {
            if {$fingers eq ""} {set fingers $count}
            set y [expr {$way eq "down" ? $ytop - $depth + [lay::depth $model $w] : $ytop}]
            set placed [lay::device $model $w $l $fingers $x $y \
                [list $drain $way] [list $gate $way] [list $source $way]]
        }
        lappend exits {*}[dict get $placed exits]
        set x [expr {[dict get $placed right] + 0.6}]
    }
    return [dict create exits $exits right $x]
}

# Take the exits of a row as pins of its channel
proc pins {exits side} {
    set found {}
    foreach exit $exits {
        lassign $exit net x y
        lappend found [list $net $x $y $side]
    }
    return $found
}

# Draw the block, or with lay::live off only measure it. Every band is a
# ring with its channel inside, and metal4 risers join the nets that
# several channels carry. plan holds the track count of each channel from
# the previous pass.
proc draw_block {plan} {
    global vfgen_bands
    set edge 1.0
    set x0 [+ $edge 2.4]
    set xtap [+ $edge 0.9]
    set gap 0.6
    set near 0.3
    set supply [dict create ptap VSS ntap VDD]

    # Place the rows band by band
    set y $edge
    set right 0
    set bands {}
    set channels {}
    set index 0
    foreach {kind below above} $vfgen_bands {
        set net [dict get $supply $kind]
        set y_bottom $y
        lay::via1 $net $xtap $y_bottom
        set pins [list [list $net $xtap $y_bottom below]]
        if {[llength $below]} {
            set ytop [expr {$y_bottom + $gap + [row_depth $below]}]
            set row [band_row $below up $x0 $ytop]
            set right [max $right [dict get $row right]]
            lappend pins {*}[pins [dict get $row exits] below]
            set y_channel [expr {$ytop + $gap + 0.17}]
        } else {
            set y_channel [expr {$y_bottom + $near + 0.17}]
        }
        set y_last [expr {$y_channel + ([dict get $plan channel$index] - 1) * $lay::pitch}]
        if {[llength $above]} {
            set ytop [expr {$y_last + 0.17 + $gap + [row_depth $above]}]
            set row [band_row $above down $x0 $ytop]
            set right [max $right [dict get $row right]]
            lappend pins {*}[pins [dict get $row exits] above]
            set y_top [+ $ytop $gap]
        } else {
            set y_top [expr {$y_last + 0.17 + $near}]
        }
        lappend bands [list $kind $net $y_bottom $y_top]
        lappend channels [dict create pins $pins y $y_channel spans {}]

        # Leave room for the well edge between rings of different taps
        set next [lindex $vfgen_bands [expr {3 * ($index + 1)}]]
        set y [expr {$y_top + ($next eq "" || $next eq $kind ? 1.4 : 3.0)}]
        incr index
    }

    # Join the nets that several channels carry
    set width [expr {$right + 1.2 + $edge}]
    set risers [lay::risers [lmap channel $channels {dict get $channel pins}] $x0 [- $width $edge 1.5]]
    set index 0
    foreach channel $channels {
        set spans {}
        dict for {net riser} $risers {
            if {$index in [dict get $riser channels]} {
                set xv [dict get $riser x]
                lappend spans [list $net [- $xv 0.2] [+ $xv 0.2]]
            }
        }
        lset channels $index [dict replace $channel spans $spans]
        incr index
    }

    # Give the channels their tracks and draw them
    set counts [dict create]
    set tracks {}
    set index 0
    foreach channel $channels {
        dict with channel {
            set assigned [lay::assign $pins $spans {}]
            dict set counts channel$index [dict get $assigned count]
            lappend tracks [lay::channel $assigned $pins $spans $y]
        }
        incr index
    }
    dict for {net riser} $risers {
        set xv [dict get $riser x]
        set ys {}
        foreach index [dict get $riser channels] {
            set yt [lindex [dict get [lindex $tracks $index] $net] 0]
            lay::via3 $net $xv $yt
            lappend ys $yt
        }
        lay::vwire m4 $net $xv [min {*}$ys] [max {*}$ys]
    }

    # Draw the rings, and one well over the n-tap bands
    foreach band $bands {
        lassign $band kind net y_bottom y_top
        lay::ring $kind $net $edge $y_bottom [- $width $edge] $y_top
        if {$kind eq "ntap" && $lay::live} {
            lay::box 0 [- $y_bottom 1.0] $width [+ $y_top 1.0]
            paint nwell
        }
    }

    set vias [lmap channel $channels {lmap pin [dict get $channel pins] {lrange $pin 0 1}}]
    dict for {net riser} $risers {
        foreach index [dict get $riser channels] {
            lset vias $index end+1 [list $net [dict get $riser x]]
        }
    }
    return [dict merge $counts [dict create width $width height [+ [lindex $bands end end] $edge] \
        tracks $tracks vias $vias]]
}

# Measure the block until its floorplan settles
puts "layout: measuring the bias generator"
set plan [dict create]
for {set index 0} {$index < [llength $vfgen_bands] / 3} {incr index} {
    dict set plan channel$index 10
}
set lay::live 0
for {set pass 0} {$pass < 6} {incr pass} {
    set found [draw_block $plan]
    set settled 1
    foreach key [dict keys $plan] {
        if {[dict get $found $key] != [dict get $plan $key]} {set settled 0}
        dict set plan $key [dict get $found $key]
    }
    if {$settled} break
}
if {!$settled} {error "the bias generator floorplan did not settle"}

# Draw the block and check the spacing of the wiring
puts "layout: drawing the bias generator"
cellname create vfgen_parts
load vfgen_parts
set lay::live 1
set drawn [draw_block $plan]
set faults [lay::check]
if {[llength $faults]} {
    foreach fault [lrange $faults 0 19] {puts "layout: $fault"}
    error "[llength $faults] spacing faults in the bias generator"
}
puts "layout: spacing of [llength $lay::shapes] shapes checked"

# Flatten the block, so that its GDS holds no cell of the generators
flatten vfgen
load vfgen

# Label every port on its metal3 track in the lowest channel that has it,
# between two vias of the track, since a label on a via leaves the metal
proc label_place {vias net a b} {
    set xs [list $a $b]
    foreach via $vias {
        lassign $via name x
        if {$name eq $net} {lappend xs $x}
    }
    set xs [lsort -real $xs]
    set best 0
    foreach left [lrange $xs 0 end-1] next [lrange $xs 1 end] {
        if {$next - $left > $best} {
            set best [- $next $left]
            set place [expr {($left + $next) / 2.0}]
        }
    }
    return $place
}
foreach port $vfgen_ports {
    set labelled 0
    foreach channel [dict get $drawn tracks] vias [dict get $drawn vias] {
        if {![dict exists $channel $port]} continue
        lassign [dict get $channel $port] yt a b
        set x [label_place $vias $port $a $b]
        lay::box [- $x 0.2] [- $yt 0.17] [+ $x 0.2] [+ $yt 0.17]
        paint m3
        lay::box $x $yt $x $yt
        label $port c m3
        set labelled 1
        break
    }
    if {!$labelled} {error "no channel carries the port $port"}
}

puts "layout: writing $out/vfgen.gds"
gds write $out/vfgen.gds
set width [dict get $drawn width]
set height [dict get $drawn height]
puts [format "vfgen: %.2f x %.2f um, %.0f um2" $width $height [* $width $height]]
quit -noprompt
