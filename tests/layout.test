# Layout procedure tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout route.tcl]

proc tracks {pins spans {groups {}} {first {}}} {
    return [dict get [lay::assign $pins $spans $groups $first] tracks]
}

# Share tracks by the left-edge rule
test layout-1.1 {nets apart in x share the first track} -body {
    lay::assign {{A 1 0 below} {B 5 0 above}} {} {}
} -result {tracks {A 0 B 0} count 1}

test layout-1.2 {nets that overlap in x take a track each, leftmost first} -body {
    tracks {{A 2 0 below} {B 5 0 below}} {{B 0 6}}
} -result {A 1 B 0}

test layout-1.3 {a bus spans the channel and keeps its track to itself} -body {
    lay::assign {{A 1 0 below} {B 9 0 above}} {{VSS 0 20}} {}
} -result {tracks {A 1 B 1 VSS 0} count 2}

# Order tracks where pins from both rows meet
test layout-2.1 {a pin from below under a pin from above puts its net lower} -body {
    tracks {{A 3 0 below} {B 3.1 9 above}} {{B 0 4}}
} -result {A 0 B 1}

test layout-2.2 {the same pins the other way round swap the tracks} -body {
    tracks {{A 3 9 above} {B 3.1 0 below}} {{A 0 4}}
} -result {A 1 B 0}

test layout-2.3 {pins more than 0.6 um apart leave the order to the left edge} -body {
    tracks {{A 3 0 below} {B 3.7 9 above}} {{B 0 4}}
} -result {A 1 B 0}

test layout-2.4 {pins that wait on each other stop the layout} -body {
    lay::assign {{A 1 0 below} {B 1.1 9 above} {B 5 0 below} {A 5.1 9 above}} {} {}
} -returnCodes error -match glob -result {channel tracks cannot be ordered: *}

# Share a track within a group and prefer nets low
test layout-3.1 {grouped nets take one track} -body {
    tracks {{H 2 0 below} {HR 8 0 below} {X 5 0 below}} {{H 0 2} {HR 8 10}} {H H|HR HR H|HR}
} -result {H 0 HR 0 X 1}

test layout-3.2 {a preferred net takes the lowest track though it lies right} -body {
    tracks {{A 2 0 below} {B 3 0 below}} {} {} B
} -result {A 1 B 0}

test layout-3.3 {a short track grows to the least metal3 area} -body {
    lmap x [lay::long 1 1.4] {format %.3f $x}
} -result {0.800 1.600}

test layout-3.4 {a pin that is no number stops the layout} -body {
    lay::assign {{A west 0 below}} {} {}
} -returnCodes error -match glob -result {*non-numeric*}

# Check spacing net against net
proc spacing {shapes} {
    set lay::shapes $shapes
    return [llength [lay::check]]
}

test layout-4.1 {metal2 0.1 um apart between two nets is a fault} -body {
    spacing {{m2 A 0 0 1 1} {m2 B 1.1 0 2 1}}
} -result 1

test layout-4.2 {metal2 0.2 um apart is clean, in either order} -body {
    list [spacing {{m2 A 0 0 1 1} {m2 B 1.2 0 2 1}}] [spacing {{m2 B 0 0 1 1} {m2 A 1.2 0 2 1}}]
} -result {0 0}

test layout-4.3 {one net may overlap itself, two may not} -body {
    list [spacing {{m3 A 0 0 1 1} {m3 A 0.5 0 2 1}}] [spacing {{m3 A 0 0 1 1} {m3 B 0.5 0 2 1}}]
} -result {0 1}

test layout-4.4 {corners count by their diagonal} -body {
    list [spacing {{m1 A 0 0 1 1} {m1 B 1.1 1.1 2 2}}] [spacing {{m1 A 0 0 1 1} {m1 B 1.09 1.09 2 2}}]
} -result {0 1}

test layout-4.5 {metal3 follows its own wider rule} -body {
    list [spacing {{m3 A 0 0 1 1} {m3 B 1.2 0 2 1}}] [spacing {{m3 A 0 0 1 1} {m3 B 1.3 0 2 1}}]
} -result {1 0}

# Join the channels that share a net with metal4 risers
test layout-5.1 {a net in one channel gets no riser} -body {
    lay::risers {{{A 1 0 below}} {{B 1 0 below}}}
} -result {}

test layout-5.2 {a riser stands at the median of its pins and names its channels} -body {
    lay::risers {{{A 1 0 below} {A 9 0 above}} {} {{A 4 0 below}}}
} -result {A {x 4 channels {0 2}}}

test layout-5.3 {risers whose channels overlap stand 1 um apart} -body {
    dict map {net riser} [lay::risers {{{A 5 0 below} {B 5 0 below}} {{A 5 0 above} {B 5 0 above}}}] {
        dict get $riser x
    }
} -result {A 5 B 6}

test layout-5.4 {risers between different channels may share a place} -body {
    dict map {net riser} [lay::risers {{{A 5 0 below}} {{A 5 0 above}} {{B 5 0 below}} {{B 5 0 above}}}] {
        dict get $riser x
    }
} -result {A 5 B 5}

test layout-5.5 {a riser stays within the limits given} -body {
    dict get [lay::risers {{{A 1 0 below}} {{A 2 0 above}}} 3 10] A x
} -result 3

cleanupTests
