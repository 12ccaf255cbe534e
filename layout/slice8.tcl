# Akeril 8-pixel slice

# Pixel devices as in the pixel schematic: W is the total of the nf fingers
# of one copy, and mult copies are drawn
set pixel_devices {
    Mp1   pfet_01v8       8     16    2  2
    Mp2   pfet_01v8       8     16    2  1
    Mp3   pfet_01v8       8     16    2  1
    Mcp   pfet_01v8       4     8     1  1
    Ms    pfet_01v8       4     4     1  1
    Mv    pfet_01v8       8     16    1  1
    Mcn1  nfet_01v8       0.42  1     1  10
    Mn1   nfet_g5v0d10v5  2     8     1  10
    Mcn2  nfet_01v8       0.42  1     1  10
    Mn2   nfet_g5v0d10v5  2     8     1  10
    Mx0   nfet_01v8       0.42  0.15  1  1
    Mt0   nfet_g5v0d10v5  2     8     1  1
    Mx1   nfet_01v8       0.42  0.15  1  1
    Mt1   nfet_g5v0d10v5  2     8     1  2
    Mx2   nfet_01v8       0.42  0.15  1  1
    Mt2   nfet_g5v0d10v5  2     8     1  4
    Mx3   nfet_01v8       0.42  0.15  1  1
    Mt3   nfet_g5v0d10v5  2     8     1  8
    Mfl   nfet_01v8       0.42  16    1  1
    Mlc   nfet_01v8       0.42  4     1  1
    Muc   pfet_01v8       0.42  4     1  1
    Mia   pfet_01v8       0.42  4     1  1
    Mi1   pfet_01v8       0.42  0.5   1  1
    Mi2   nfet_01v8       0.42  0.5   1  1
    Mib   nfet_01v8       0.42  4     1  4
    Md    nfet_01v8       4     1     1  1
    Mh1   pfet_01v8       0.42  0.15  1  1
    Mh2   pfet_01v8       0.42  0.15  1  1
    Mh3   nfet_01v8       0.42  0.15  1  1
    Mh4   nfet_01v8       0.42  0.15  1  1
    Mh5   pfet_01v8       0.42  0.5   1  1
    Mh6   nfet_01v8       0.42  0.5   1  1
    Md0   nfet_01v8       0.42  0.15  1  1
    Md1   nfet_01v8       0.42  0.15  1  1
    Md2   nfet_01v8       0.42  0.15  1  1
    Md3   nfet_01v8       0.42  0.15  1  1
    Mbp0  pfet_01v8       0.42  0.15  1  1
    Mbp1  pfet_01v8       0.42  0.15  1  1
    Mbp2  pfet_01v8       0.42  0.15  1  1
    Mbp3  pfet_01v8       0.42  0.15  1  1
    Mbn0  nfet_01v8       0.42  0.15  1  1
    Mbn1  nfet_01v8       0.42  0.15  1  1
    Mbn2  nfet_01v8       0.42  0.15  1  1
    Mbn3  nfet_01v8       0.42  0.15  1  1
    Mcd   nfet_01v8       0.42  1     1  2
}

# Mirror array, bottom row first: every device keeps its centroid on the
# centre unit, which only Mt0 can hold
set mirror_rows {
    {Mn1 Mn2 Mn1 Mn2 Mn1}
    {Mn2 Mt3 Mt1 Mt3 Mn2}
    {Mn1 Mt3 Mn2 Mt2 Mn1}
    {Mt3 Mt2 Mt0 Mt2 Mt3}
    {Mn1 Mt2 Mn2 Mt3 Mn1}
    {Mn2 Mt3 Mt1 Mt3 Mn2}
    {Mn1 Mn2 Mn1 Mn2 Mn1}
}
set mirror_drains {Mn1 N1 Mn2 N2 Mt0 T0 Mt1 T1 Mt2 T2 Mt3 T3}
set mirror_gate N1

# Photoreceptor fingers, left to right, with a dummy at each end
set photo_row {dummy Mp1 Mp2 Mp3 Mp1 Mp1 Mp3 Mp2 Mp1 dummy}
set photo_drains {Mp1 PD Mp2 ISO Mp3 H}
set photo_gate PD

# Device rows, left to right: each terminal's net and the channel that it
# leaves for (up or down), for the drain side, the gate and the source side.
# The devices on B sit together on both sides of one channel to keep B small.
# The trim steering ends three rows, each pull-up above its pull-down.
set row_cascodes {
    Mcn1  {S up}     {S up}      {N1 down}
    Mx0   {N2 up}    {TRIM0 up}  {T0 down}
    Mx1   {N2 up}    {TRIM1 up}  {T1 down}
    Mx2   {N2 up}    {TRIM2 up}  {T2 down}
    Mx3   {N2 up}    {TRIM3 up}  {T3 down}
    Md    {NM up}    {NM up}     {NB up}
    Mib   {NB up}    {VB up}     {VSS down}
    Md0   {DUMP up}  {TRIM0_N up} {T0 down}
    Md1   {DUMP up}  {TRIM1_N up} {T1 down}
    Md2   {DUMP up}  {TRIM2_N up} {T2 down}
    Md3   {DUMP up}  {TRIM3_N up} {T3 down}
    Mbn0  {TRIM0_N up} {TRIM0 up} {VSS down}
    Mbn1  {TRIM1_N up} {TRIM1 up} {VSS down}
    Mbn2  {TRIM2_N up} {TRIM2 up} {VSS down}
    Mbn3  {TRIM3_N up} {TRIM3 up} {VSS down}
}
set row_comparator {
    Mh3   {EDGE up}  {O1 up}     {HN down}
    Mh4   {HN down}  {O1 up}     {VSS up}
    Mh6   {VDD up}   {EDGE up}   {HN down}
    Mfl   {VSS up}   {VFL up}    {B up}
    Mi2   {O1 up}    {B up}      {NM down}
    Mlc   {B up}     {VBL up}    {VDD up}
    Mcn2  {B up}     {S down}    {N2 down}
    Mcd   {VDD up}   {S down}    {DUMP down}
}
set row_network {
    Mv    {H up}     {VG up}     {S down}
    Mcp   {ISO up}   {VG up}     {B down}
    Muc   {VSS down} {VBH up}    {B down}
    Mi1   {NA down}  {B down}    {O1 down}
    Mia   {VDD down} {VA up}     {NA down}
    Mh1   {HP down}  {O1 down}   {VDD down}
    Mh2   {EDGE down} {O1 down}  {HP down}
    Mh5   {VSS down} {EDGE down} {HP down}
    Ms    {H up}     {VF up}     {HR up}
    Mbp0  {TRIM0_N down} {TRIM0 down} {VDD down}
    Mbp1  {TRIM1_N down} {TRIM1 down} {VDD down}
    Mbp2  {TRIM2_N down} {TRIM2 down} {VDD down}
    Mbp3  {TRIM3_N down} {TRIM3 down} {VDD down}
}

# Buses that cross every pixel, by channel
set buses {
    mirror {VSS}
    cascode {TRIM0 TRIM1 TRIM2 TRIM3 VB}
    bias {VDD VSS VFL VBL}
    network {VG VF VA VBH}
}

source [file join [file dirname [file normalize [info script]]] route.tcl]
namespace path {::tcl::mathop ::tcl::mathfunc}
snap internal
set out build/layout
file mkdir $out

# Read the device table
puts "layout: drawing the devices with the kit's generators"
foreach {name model w l nf mult} $pixel_devices {
    dict set device $name [dict create model $model w [expr {$w / double($nf)}] l $l count [expr {$nf * $mult}]]
}
proc finger {name} {
    dict with ::device $name {return [lay::unit $model $w $l]}
}
proc fingers {name} {return [dict get $::device $name count]}

# Check that each array holds every finger of its devices
foreach {rows names} [list $mirror_rows [dict keys $mirror_drains] [list $photo_row] [dict keys $photo_drains]] {
    set cell [finger [lindex $names 0]]
    foreach name $names {
        set drawn [llength [lsearch -all [concat {*}$rows] $name]]
        if {$drawn != [fingers $name]} {
            error "$name has [fingers $name] fingers in the table and $drawn in its array"
        }
        if {[finger $name] ne $cell} {
            error "$name differs in size from the other units of its array"
        }
    }
}
set mirror_unit [finger Mn1]
set photo_unit [finger Mp1]

# Lay out a device row from x with its tops at ytop. A device whose
# terminals mostly leave downwards sits at the bottom of the row.
proc device_row {row x ytop} {
    set exits {}
    set depth [row_depth $row]
    foreach {name left gate right} $row {
        set down [llength [lsearch -all -index 1 [list $left $gate $right] down]]
        dict with ::device $name {
            set y [expr {$down > 1 ? $ytop - $depth + [lay::depth $model $w] : $ytop}]
            set placed [lay::device $model $w $l $count $x $y $left $gate $right]
        }
        lappend exits {*}[dict get $placed exits]
        set x [expr {[dict get $placed right] + 0.6}]
    }
    return [dict create exits $exits right $x]
}

proc row_depth {row} {
    set depth 0
    foreach {name - - -} $row {
        dict with ::device $name {
            set depth [max $depth [lay::depth $model $w]]
        }
    }
    return $depth
}

# Pick the exits that leave one way, as pins of that channel
proc pins {exits way side} {
    set found {}
    foreach exit $exits {
        lassign $exit net x y direction
        if {$direction eq $way} {lappend found [list $net $x $y $side]}
    }
    return $found
}

# Mirror array in its ring, with a dummy column at each end. Each row
# carries the drains of the copies on metal3 tracks over it, and metal4
# risers over the centre column take them up. The diodes tie their drains
# to their gates, and the gate net rises on metal2 through every gate bar.
proc mirror_array {x0 y0} {
    global mirror_rows mirror_drains mirror_gate mirror_unit
    set g [lay::geometry $mirror_unit]
    set sx [dict get $g sx]
    set w [dict get $g w]
    set half [expr {[dict get $g l] / 2.0 + 0.29}]
    set gate_half [dict get $g gate_half]
    set ygate [expr {[dict get $g ygc] - [dict get $g yg]}]
    set ybar [expr {-$w / 2.0 - 0.275}]
    set reach [expr {$w / 2.0 - 0.16}]
    set columns [expr {[llength [lindex $mirror_rows 0]] + 2}]
    set last [expr {$columns - 1}]
    set pitch_x [expr {2 * $half + 0.62}]
    set pitch_y [max 3.4 [expr {4 * $lay::pitch + 0.6}]]
    set xc0 [expr {$x0 + 0.9 + $half}]
    set yc0 [expr {$y0 + 0.9 - $ybar + 0.115}]
    set xr [expr {$xc0 + $last * $pitch_x + $half + 0.9}]
    set yr [expr {$yc0 + ([llength $mirror_rows] - 1) * $pitch_y + $ygate + 0.165 + 0.9}]
    set xmid [expr {$xc0 + $last * $pitch_x / 2.0}]

    set risers [dict create]
    set nets [lsearch -all -inline -not [lsort -unique [dict values $mirror_drains]] $mirror_gate]
    set x [expr {$xmid - ([llength $nets] - 1) * $lay::pitch / 2.0}]
    foreach net $nets {
        dict set risers $net [list $x {}]
        set x [expr {$x + $lay::pitch}]
    }

    set gates {}
    set row 0
    foreach names $mirror_rows {
        set yc [expr {$yc0 + $row * $pitch_y}]
        set ytop [+ $yc $ygate]

        # Give each drain net of the copies a track over the row
        set nets {}
        foreach name $names {
            set net [dict get $mirror_drains $name]
            if {$net ne $mirror_gate && $net ni $nets} {lappend nets $net}
        }
        set track [dict create]
        set count [llength $nets]
        for {set k 0} {$k < $count} {incr k} {
            dict set track [lindex $nets $k] [expr {$yc + ($k - ($count - 1) / 2.0) * $lay::pitch}]
        }

        # Place the fingers, tie the dummies and the diodes, and join each
        # copy's drain to its track
        set reach_x [dict create]
        for {set column 0} {$column < $columns} {incr column} {
            set xc [expr {$xc0 + $column * $pitch_x}]
            set xd [- $xc $sx]
            lay::place $mirror_unit $xc $yc
            lay::rect m1 VSS [- [+ $xc $sx] 0.115] [+ $yc $ybar] [+ $xc $sx 0.115] $yc
            if {$column == 0 || $column == $last} {
                lay::note_finger $mirror_unit $xc $yc VSS VSS VSS
                lay::rect m1 VSS [- $xd 0.115] [+ $yc $reach] [+ $xc $sx 0.115] [+ $ytop 0.115]
                lay::rect m1 VSS [- $xd 0.115] [+ $yc $ybar] [+ $xd 0.115] $yc
                continue
            }
            set net [dict get $mirror_drains [lindex $names [expr {$column - 1}]]]
            lay::note_finger $mirror_unit $xc $yc $net $mirror_gate VSS
            if {$net eq $mirror_gate} {
                lay::rect m1 $net [- $xd 0.115] [+ $yc $reach] [+ [- $xc $gate_half] 0.3] [+ $ytop 0.115]
                continue
            }
            set yt [dict get $track $net]
            set yv [min [max $yt [- $yc $reach]] [+ $yc $reach]]
            lay::via1 $net $xd $yv
            if {$yv != $yt} {lay::vwire m2 $net $xd $yv $yt}
            lay::via2 $net $xd $yt
            dict lappend reach_x $net $xd
        }

        # Join the gates on the row's bar, and the sources to the ring
        lay::rect m1 $mirror_gate [expr {$xc0 + $pitch_x - $gate_half}] [- $ytop 0.115] \
            [expr {$xc0 + ($last - 1) * $pitch_x + $gate_half}] [+ $ytop 0.115]
        lay::via1 $mirror_gate $xmid $ytop
        lappend gates $ytop
        lay::hwire m1 VSS $x0 $xr [+ $yc $ybar]

        # Run the tracks to the risers
        dict for {net yt} $track {
            lassign [dict get $risers $net] xv ys
            set xs [concat [dict get $reach_x $net] $xv]
            lay::hwire m3 $net [- [min {*}$xs] 0.2] [+ [max {*}$xs] 0.2] $yt
            lay::via3 $net $xv $yt
            dict set risers $net [list $xv [concat $ys $yt]]
        }
        incr row
    }
    lay::vwire m2 $mirror_gate $xmid [lindex $gates 0] [lindex $gates end]

    lay::ring mvptap VSS $x0 $y0 $xr $yr
    return [dict create risers $risers top $yr right [- $xr 1.2] \
        pins [list [list $mirror_gate $xmid [lindex $gates end] below]]]
}

# Photoreceptor fingers, turned so that the drains face the channel below
# and the sources the ring above at ytop
proc photo_array {x0 ybottom ytop} {
    global photo_row photo_drains photo_gate photo_unit
    set g [lay::geometry $photo_unit]
    set sx [dict get $g sx]
    set side [expr {[dict get $g ygc] - [dict get $g yg]}]
    set body [expr {[dict get $g w] / 2.0}]
    set reach [dict get $g gate_half]
    set pitch [expr {2 * $body + 1.4}]
    set yc [expr {$ybottom + $sx + 0.3}]
    set yd [- $yc $sx]
    set u [expr {$x0 + $side + 0.3}]
    set exits {}
    foreach name $photo_row {
        lay::place $photo_unit $u $yc 270
        set xg [- $u $side]
        set drain [expr {$name eq "dummy" ? "VDD" : [dict get $photo_drains $name]}]
        set gate [expr {$name eq "dummy" ? "VDD" : $photo_gate}]
        lay::note m1 $drain [- $u $body] [- $yd 0.115] [+ $u $body] [+ $yd 0.115]
        lay::note m1 VDD [- $u $body] [- [+ $yc $sx] 0.115] [+ $u $body] [+ $yc $sx 0.115]
        lay::note m1 $gate [- $xg 0.115] [- $yc $reach] [+ $xg 0.115] [+ $yc $reach]
        lay::rect m1 VDD [- $u 0.3] [+ $yc $sx] [+ $u 0.3] $ytop

        # Tie a dummy's gate and drain to its source, and a diode's gate to its drain
        if {$name eq "dummy"} {
            lay::rect m1 VDD [- $xg 0.115] [- $yd 0.115] [+ $xg 0.6] [+ [- $yc $reach] 0.2]
            lay::rect m1 VDD [- $xg 0.115] [- [+ $yc $reach] 0.2] [+ $xg 0.6] [+ $yc $sx 0.115]
        } elseif {$drain eq $gate} {
            lay::rect m1 $gate [- $xg 0.115] [- $yd 0.115] [+ $xg 0.6] [+ [- $yc $reach] 0.2]
            lay::via1 $gate $u $yd
            lappend exits [list $gate $u $yd down]
        } else {
            set yv [+ [- $yc $reach] 0.3]
            lay::via1 $drain $u $yd
            lay::via1 $gate $xg $yv
            lappend exits [list $drain $u $yd down] [list $gate $xg $yv down]
        }
        set u [+ $u $pitch]
    }
    return [dict create exits $exits right [expr {$u - $pitch + $body + 0.6}]]
}

# Draw the pixel, or with lay::live off only measure it. From the bottom:
# mirror array, channel, cascode row, channel, comparator row, channel,
# network row, channel, photoreceptor. plan holds the width and the track
# counts of the channels from the previous pass.
proc draw_pixel {plan} {
    global row_cascodes row_comparator row_network buses
    set edge 1.0
    set x0 [+ $edge 2.4]
    set xvss [+ $edge 0.9]
    set xvdd [+ $xvss 0.7]
    set width [dict get $plan width]
    set gap 0.6
    set near 0.3
    set groups [dict create H H|HR HR H|HR]
    set spans [dict create]
    dict for {channel nets} $buses {
        foreach net $nets {dict lappend spans $channel [list $net 0 $width]}
    }
    set right 0

    # Mirror array
    set mirror [mirror_array $edge $edge]
    set right [max $right [dict get $mirror right]]
    set y_mirror [+ [dict get $mirror top] $near 0.17]
    set y_cring [expr {$y_mirror + ([dict get $plan mirror] - 1) * $lay::pitch + 0.17 + $near}]

    # Cascode row inside the p-tap ring
    set ytop [expr {$y_cring + $gap + [row_depth $row_cascodes]}]
    set cascodes [device_row $row_cascodes $x0 $ytop]
    set right [max $right [dict get $cascodes right]]
    lay::via1 VSS $xvss [dict get $mirror top]
    lay::via1 VSS $xvss $y_cring
    set mirror_pins [concat [pins [dict get $cascodes exits] down above] [dict get $mirror pins] \
        [list [list VSS $xvss [dict get $mirror top] below] [list VSS $xvss $y_cring above]]]
    set y_cascode [+ $ytop $gap 0.17]

    # Comparator row, closing the p-tap ring
    set ytop [expr {$y_cascode + ([dict get $plan cascode] - 1) * $lay::pitch + 0.17 + $gap + [row_depth $row_comparator]}]
    set comparator [device_row $row_comparator $x0 $ytop]
    set right [max $right [dict get $comparator right]]
    set y_ctop [+ $ytop $gap]
    set cascode_pins [concat [pins [dict get $cascodes exits] up below] [pins [dict get $comparator exits] down above]]

    # Network row inside its n-tap ring
    set y_bias [+ $y_ctop $near 0.17]
    set y_nring [expr {$y_bias + ([dict get $plan bias] - 1) * $lay::pitch + 0.17 + $near}]
    set ytop [expr {$y_nring + $gap + [row_depth $row_network]}]
    set network [device_row $row_network $x0 $ytop]
    set right [max $right [dict get $network right]]
    lay::via1 VSS $xvss $y_ctop
    lay::via1 VDD $xvdd $y_nring
    set bias_pins [concat [pins [dict get $comparator exits] up below] [pins [dict get $network exits] down above] \
        [list [list VSS $xvss $y_ctop below] [list VDD $xvdd $y_nring above]]]

    # Photoreceptor in a ring of its own, so that no finger lies far from a tap
    set y_ptop [+ $ytop $gap]
    set y_network [+ $y_ptop $near 0.17]
    set y_pring [expr {$y_network + ([dict get $plan network] - 1) * $lay::pitch + 0.17 + $near}]
    set y_photo [+ $y_pring $gap]
    set ntop [expr {$y_photo + 2 * [dict get [lay::geometry $::photo_unit] sx] + 1.4}]
    set photo [photo_array $x0 $y_photo $ntop]
    set right [max $right [dict get $photo right]]
    lay::via1 VDD $xvdd $y_ptop
    lay::via1 VDD $xvdd $y_pring
    set network_pins [concat [pins [dict get $network exits] up below] [pins [dict get $photo exits] down above] \
        [list [list VDD $xvdd $y_ptop below] [list VDD $xvdd $y_pring above]]]
    foreach pin $network_pins {
        lassign $pin net x
        if {$net eq "H"} {dict lappend spans network [list H 0 $x]}
        if {$net eq "HR"} {dict lappend spans network [list HR $x $width]}
    }

    # End each riser of the mirror array in the first channel that uses its net
    set ends [dict create]
    dict for {net riser} [dict get $mirror risers] {
        set channel ""
        foreach {name pins} [list mirror $mirror_pins cascode $cascode_pins] {
            if {[lsearch -index 0 $pins $net] >= 0} {
                set channel $name
                break
            }
        }
        if {$channel eq ""} {error "no device above the mirror array takes $net"}
        set xv [lindex $riser 0]
        dict set ends $net $channel
        dict lappend spans $channel [list $net [- $xv 0.2] [+ $xv 0.2]]
    }

    # Place a metal4 riser for each signal that both channels by the comparator row carry
    set shared {}
    foreach pin $cascode_pins {
        set net [lindex $pin 0]
        if {$net ni {VDD VSS} && $net ni $shared && [lsearch -index 0 $bias_pins $net] >= 0} {
            lappend shared $net
        }
    }
    set risers [dict create]
    foreach net $shared {
        set xs {}
        foreach pin [concat $cascode_pins $bias_pins] {
            if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
        }
        set xv [lindex [lsort -real $xs] [expr {[llength $xs] / 2}]]
        dict for {other taken} $risers {
            if {abs($xv - $taken) < 1.0} {set xv [+ $taken 1.0]}
        }
        dict set risers $net $xv
        foreach channel {cascode bias} {
            dict lappend spans $channel [list $net [- $xv 0.2] [+ $xv 0.2]]
        }
    }

    # Give the channels their tracks and draw them
    set tracks [dict create]
    set counts [dict create]
    foreach {channel pins y} [list mirror $mirror_pins $y_mirror cascode $cascode_pins $y_cascode \
            bias $bias_pins $y_bias network $network_pins $y_network] {
        set assigned [lay::assign $pins [dict get $spans $channel] $groups B]
        dict set counts $channel [dict get $assigned count]
        dict set tracks $channel [lay::channel $assigned $pins [dict get $spans $channel] $y]
    }
    dict for {net riser} [dict get $mirror risers] {
        lassign $riser xv ys
        set yt [lindex [dict get $tracks [dict get $ends $net] $net] 0]
        lay::via3 $net $xv $yt
        lay::vwire m4 $net $xv [min {*}$ys] $yt
    }
    dict for {net xv} $risers {
        set ya [lindex [dict get $tracks cascode $net] 0]
        set yb [lindex [dict get $tracks bias $net] 0]
        lay::via3 $net $xv $ya
        lay::via3 $net $xv $yb
        lay::vwire m4 $net $xv $ya $yb
    }

    # Draw the rings, and a well that meets the next pixel's
    set width [expr {$right + 1.2 + $edge}]
    lay::ring ptap VSS $edge $y_cring [- $width $edge] $y_ctop
    lay::ring ntap VDD $edge $y_nring [- $width $edge] $y_ptop
    lay::ring ntap VDD $edge $y_pring [- $width $edge] $ntop
    if {$lay::live} {
        lay::box 0 [- $y_nring 1.0] $width [+ $ntop 1.0]
        paint nwell
    }

    return [dict merge $counts [dict create width $width height [+ $ntop $edge] tracks $tracks]]
}

# Measure the pixel until its floorplan settles
puts "layout: measuring the pixel"
set plan [dict create width 200 mirror 10 cascode 10 bias 10 network 10]
set lay::live 0
for {set pass 0} {$pass < 4} {incr pass} {
    set found [draw_pixel $plan]
    set settled 1
    foreach key {width mirror cascode bias network} {
        if {[dict get $found $key] != [dict get $plan $key]} {set settled 0}
        dict set plan $key [dict get $found $key]
    }
    if {$settled} break
}
if {!$settled} {error "the pixel floorplan did not settle"}

# Draw the pixel and check the spacing of the wiring
puts "layout: drawing the pixel"
cellname create pixel_parts
load pixel_parts
set lay::live 1
set drawn [draw_pixel $plan]
set faults [lay::check]
if {[llength $faults]} {
    foreach fault [lrange $faults 0 19] {puts "layout: $fault"}
    error "[llength $faults] spacing faults in the pixel"
}
puts "layout: spacing of [llength $lay::shapes] shapes checked"
puts [format "pixel: %.2f x %.2f um" [dict get $drawn width] [dict get $drawn height]]

# Flatten the pixel, because Magic derives the thick-oxide marker of the
# mirror array differently in a finger's cell and in the pixel around it
flatten pixel

# Place eight pixels
cellname create slice8
load slice8
set width [dict get $drawn width]
set tracks [dict get $drawn tracks]
for {set k 0} {$k < 8} {incr k} {
    lay::box [* $k $width] 0 [* $k $width] 0
    getcell pixel child 0 0
}

# Label every port on its metal3 track
proc port_label {name channel net x} {
    set yt [lindex [dict get $::tracks $channel $net] 0]
    lay::box [- $x 0.2] [- $yt 0.17] [+ $x 0.2] [+ $yt 0.17]
    paint m3
    lay::box $x $yt $x $yt
    label $name c m3
}
for {set k 1} {$k <= 8} {incr k} {
    set offset [expr {($k - 1) * $width}]
    foreach {name channel net} [list PD$k network PD EDGE$k bias EDGE] {
        lassign [dict get $tracks $channel $net] - a b
        port_label $name $channel $net [expr {$offset + ($a + $b) / 2.0}]
    }
}
port_label HL network H 0.3
port_label HR network HR [expr {8 * $width - 0.3}]
dict for {channel nets} $buses {
    foreach net $nets {
        if {$net ni {VDD VSS} || $channel eq "bias"} {
            port_label $net $channel $net [/ $width 2.0]
        }
    }
}

puts "layout: writing $out/slice8.gds"
gds write $out/slice8.gds
puts [format "slice8: %.2f x %.2f um, %.0f um2" [* 8 $width] [dict get $drawn height] \
    [expr {8 * $width * [dict get $drawn height]}]]
quit -noprompt
