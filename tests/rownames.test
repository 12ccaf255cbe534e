# Pixel names in the row's netlists

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts rownames.tcl]

# A small pixel: Mp3 in two fingers, Mn2 and Mn1 in three units each
set pixel {
.subckt pixel PD H HR VDD VSS
XMp3 H PD VDD VDD sky130_fd_pr__pfet_01v8 L=16 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XMn1 N1 N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 mult=3 m=3
XMn2 N2 N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 mult=3 m=3
XMs HR VDD H VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 mult=1 m=1
Cw1 PD VSS 48f m=1
.ends
}

# Slice schematic: pixel K on PDK, its H chained to the next
proc slice_schematic {} {
    set ports {}
    set lines {}
    for {set place 1} {$place <= 8} {incr place} {
        lappend ports PD$place
        set left [expr {$place == 1 ? "HL" : "h$place"}]
        set right [expr {$place == 8 ? "HR" : "h[expr {$place + 1}]"}]
        lappend lines "xp$place PD$place $left $right VDD VSS pixel"
    }
    return ".subckt slice8 [join $ports] HL HR VDD VSS\n[join $lines \n]\n.ends\n"
}

# Extraction of the slice with the units of pixels 2 and 3 only, Magic's
# drain and source exchanged on some
proc flat_slice {{extra {}} {drop {}}} {
    set units {
        X1 VDD PD2 h2 VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=16
        X2 h2 PD2 VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=16
        X3 xp2_n2 xp2_n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
        X4 VSS xp2_n1 xp2_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
        X5 xp2_n2 xp2_n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
        X6 h3 PD3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16
        X7 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
        X8 xp2_n1 xp2_n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
        X9 h4 VDD h3 VDD sky130_fd_pr__pfet_01v8 w=4 l=4
    }
    set lines {}
    foreach line [split [string trim $units] \n] {
        set line [string trim $line]
        if {[lindex $line 0] ni $drop} {
            lappend lines $line
        }
    }
    lappend lines {*}$extra "Cw0 xp2_n1 VSS 1.2e-15"
    set ports {}
    for {set place 1} {$place <= 8} {incr place} {
        lappend ports PD$place
    }
    return "* slice8, extracted by Magic\n.subckt slice8 [join $ports] HL HR VDD VSS\n[join $lines \n]\n.ends slice8\n"
}

proc flat_view {args} {
    rownames::view "[flat_slice {*}$args]\n$::pixel" [slice_schematic]
}

proc schematic_view {} {
    rownames::view "[slice_schematic]\n$::pixel" [slice_schematic]
}

test lines-1 {continuations are joined and comments dropped} {
    rownames::lines "* title\nx1 a b\n+ c m\n\n  * note\nr1 a 0 1k\n"
} {{x1 a b c m} {r1 a 0 1k}}

test lines-2 {a continuation with no line before it is an error} -body {
    rownames::lines "+ a b\n"
} -returnCodes error -match glob -result {*no line before it*}

test element-1 {positional words and plain sizes are read, expressions skipped} {
    set element [rownames::element \
        "XMp3 H PD VDD VDD sky130_fd_pr__pfet_01v8 L=16 W=8 ad='int((nf+1)/2) * W/nf' mult=2 m=2"]
    list [dict get $element name] [dict get $element nodes] [dict get $element model] \
        [dict get $element sizes]
} {xmp3 {h pd vdd vdd} sky130_fd_pr__pfet_01v8 {l 16 w 8 mult 2 m 2}}

test subcircuits-1 {ports and kit devices of each subcircuit} {
    set parts [rownames::subcircuits $pixel]
    list [dict keys $parts] [dict get $parts pixel ports] \
        [lmap element [dict get $parts pixel elements] {dict get $element name}]
} {pixel {pd h hr vdd vss} {xmp3 xmn1 xmn2 xms cw1}}

test subcircuits-2 {a subcircuit without .ends is an error} -body {
    rownames::subcircuits ".subckt pixel A B\nr1 A B 1k\n"
} -returnCodes error -match glob -result {*pixel has no .ends*}

test subcircuits-3 {two different definitions of one name are an error} -body {
    rownames::subcircuits "$pixel\n[string map {48f 12f} $pixel]"
} -returnCodes error -match glob -result {*pixel is defined twice, in different ways*}

test unique-1 {a repeated definition is taken out, the first and the rest kept} {
    set text "* cells\n$pixel\n.include models.spice\n[string toupper $pixel]\n* end"
    set result [rownames::unique $text]
    list [regexp -all -nocase {\.subckt pixel} $result] [regexp {\.include models\.spice} $result] \
        [regexp {\* end$} $result] [regexp {XMp3} $result]
} {1 1 1 1}

test unique-2 {a repeat that differs is an error, either way round} -body {
    set wider [string map {W=8 W=9} $pixel]
    list [catch {rownames::unique "$pixel\n$wider"} first] [catch {rownames::unique "$wider\n$pixel"} second] \
        [string match {*defined twice*} $first] [string match {*defined twice*} $second]
} -result {1 1 1 1}

test view-1 {a slice of eight pixel instances is not flat} {
    dict get [schematic_view] flat
} 0

test view-2 {an extracted slice is flat, with each pixel's port nets and the units} {
    set view [flat_view]
    list [dict get $view flat] [dict get $view places 1 h] [dict get $view places 2 h] \
        [dict get $view places 8 hr] [llength [dict get $view units]]
} {1 hl h2 hr 9}

test view-3 {a netlist without the pixel is an error} -body {
    rownames::view [flat_slice] [slice_schematic]
} -returnCodes error -match glob -result {*holds no pixel*}

test view-4 {a slice with a few pixel instances is an error} -body {
    set part ".subckt slice8 PD1 HL HR VDD VSS\nxp1 PD1 HL HR VDD VSS pixel\n.ends\n"
    rownames::view "$part\n$pixel" [slice_schematic]
} -returnCodes error -match glob -result {*1 pixels, expected 8*}

test view-5 {a slice schematic whose pixels have other ports is an error} -body {
    set schematic [string map {" VDD VSS pixel" " VSS pixel"} [slice_schematic]]
    rownames::view "[flat_slice]\n$pixel" $schematic
} -returnCodes error -match glob -result {*4 nodes, the pixel 5 ports*}

test instance-1 {pixels 1 to 48 sit in slices of eight} {
    list [rownames::instance xrow 1] [rownames::instance xrow 8] [rownames::instance xrow 9] \
        [rownames::instance xrow 30] [rownames::instance xtop.xrow 48]
} {xrow.xs1.xp1 xrow.xs1.xp8 xrow.xs2.xp1 xrow.xs4.xp6 xtop.xrow.xs6.xp8}

test instance-2 {pixels 49 and 50 stand alone} {
    list [rownames::instance xrow 49] [rownames::instance xrow 50]
} {xrow.xp49 xrow.xp50}

test instance-3 {a pixel outside the row is an error} -body {
    rownames::instance xrow 51
} -returnCodes error -match glob -result {*outside 1 to 50*}

test node-1 {a flat slice names a pixel net xpK_net, pixels 49 and 50 keep the hierarchy} {
    set view [flat_view]
    list [rownames::node $view xrow 20 B] [rownames::node $view xtop.xrow 1 o1] \
        [rownames::node $view xrow 49 b]
} {xrow.xs3.xp4_b xtop.xrow.xs1.xp1_o1 xrow.xp49.b}

test node-3 {a pixel port inside a flat slice takes the slice net} {
    list [rownames::node [flat_view] xrow 20 h] [rownames::node [flat_view] xrow 20 hr]
} {xrow.xs3.h4 xrow.xs3.h5}

test node-4 {a pixel port that is a slice port is an error} -body {
    rownames::node [flat_view] xrow 20 pd
} -returnCodes error -match glob -result {net pd of pixel 20 is the slice port pd4*}

test node-2 {a schematic slice keeps the hierarchy} {
    list [rownames::node [schematic_view] xrow 20 b] [rownames::node [schematic_view] xrow 50 b]
} {xrow.xs3.xp4.b xrow.xp50.b}

test units-1 {a schematic pixel has one device} {
    list [rownames::units [schematic_view] xrow 10 XMp3] [rownames::units [flat_view] xrow 50 xmn2]
} {@m.xrow.xs2.xp2.xmp3.msky130_fd_pr__pfet_01v8 @m.xrow.xp50.xmn2.msky130_fd_pr__nfet_g5v0d10v5}

test units-2 {both fingers of Mp3 are found, whichever end is the drain} {
    rownames::units [flat_view] xrow 10 xmp3
} {@m.xrow.xs2.x1.msky130_fd_pr__pfet_01v8 @m.xrow.xs2.x2.msky130_fd_pr__pfet_01v8}

test units-3 {the three units of Mn2, not those of Mn1 or the dummy} {
    rownames::units [flat_view] xtop.xrow 10 xmn2
} {@m.xtop.xrow.xs2.x3.msky130_fd_pr__nfet_g5v0d10v5 @m.xtop.xrow.xs2.x4.msky130_fd_pr__nfet_g5v0d10v5 @m.xtop.xrow.xs2.x5.msky130_fd_pr__nfet_g5v0d10v5}

test units-4 {a pixel's own device is not taken from its neighbour} {
    list [rownames::units [flat_view] xrow 11 xmp3] [rownames::units [flat_view] xrow 11 xms]
} {@m.xrow.xs2.x6.msky130_fd_pr__pfet_01v8 @m.xrow.xs2.x9.msky130_fd_pr__pfet_01v8}

test units-5 {a device with no unit in the extraction is an error} -body {
    rownames::units [flat_view] xrow 12 xmp3
} -returnCodes error -match glob -result {*holds no unit of pixel 12's xmp3*}

test units-6 {a missing finger is an error} -body {
    rownames::units [flat_view {} X2] xrow 10 xmp3
} -returnCodes error -match glob -result {*add up to W=4.0, the schematic to 8*}

test units-7 {an extra unit on the same nets is an error} -body {
    rownames::units [flat_view {{X10 xp2_n2 xp2_n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8}}] \
        xrow 10 xmn2
} -returnCodes error -match glob -result {*add up to W=8.0, the schematic to 6*}

test units-8 {a unit of another length is an error} -body {
    rownames::units [flat_view {{X10 VDD PD2 h2 VDD sky130_fd_pr__pfet_01v8 w=4 l=8}} X2] xrow 10 xmp3
} -returnCodes error -match glob -result {*x10 of pixel 10's xmp3 has L=8, the schematic L=16*}

test units-9 {two pixel devices on the same terminals are an error} -body {
    set twin [string map {"XMs HR" "XMp4 H PD VDD VDD sky130_fd_pr__pfet_01v8 L=16 W=8\nXMs HR"} $pixel]
    rownames::units [rownames::view "[flat_slice]\n$twin" [slice_schematic]] xrow 10 xmp3
} -returnCodes error -match glob -result {*xmp3 and xmp4 share their terminals*}

test units-10 {a unit written with m counts m times} {
    rownames::units [flat_view {{X10 VDD PD2 h2 VDD sky130_fd_pr__pfet_01v8 w=4 l=16 m=2}} {X1 X2}] \
        xrow 10 xmp3
} {@m.xrow.xs2.x10.msky130_fd_pr__pfet_01v8}

test units-11 {a pixel device of three nodes is an error only when asked for} -body {
    set diode [string map {"Cw1 PD" "XD1 PD VSS sky130_fd_pr__diode_pw2nd_05v5 area=1\nCw1 PD"} $pixel]
    set view [rownames::view "[flat_slice]\n$diode" [slice_schematic]]
    list [rownames::units $view xrow 11 xmp3] [catch {rownames::units $view xrow 11 xd1} message] $message
} -result {@m.xrow.xs2.x6.msky130_fd_pr__pfet_01v8 1 {device xd1 has 2 nodes, expected 4}}

test units-12 {an unknown device is an error} -body {
    rownames::units [flat_view] xrow 10 xmq9
} -returnCodes error -match glob -result {*no device xmq9*}

cleanupTests
