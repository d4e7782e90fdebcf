package require tcltest 2.2
namespace import -force ::tcltest::*

set testDir [file dirname [file normalize [info script]]]
set repo [file dirname [file dirname $testDir]]
set gentle_root $repo
set cases [file join $repo tests cases parts]
foreach part {rules cuts netlist place route paint parts} {
    source [file join $repo gentle $part.tcl]
}
source [file join $repo tech slice.tcl]

# gentle::logic_cell draws each part; take it from gentle.tcl without the run
# at the end of that file
apply {{path} {
    set f [open $path]
    set text [read $f]
    close $f
    regexp {proc gentle::logic_cell .*?\n\}\n} $text body
    namespace eval ::gentle {}
    uplevel #0 $body
}} [file join $repo gentle gentle.tcl]

set kitFailed [catch {gentle::rules::load; gentle::cuts::load; gentle::slice::derive} kitMessage]
testConstraint kitFile [expr {!$kitFailed}]

proc options {} {
    dict create -rules {} -kind logic -limit 8 -sites 1 -trials 400000 -order {} -orders $::cases
}

proc build {name} {
    set cell [gentle::netlist::read [file join $::cases $name.spice]]
    gentle::parts::build $cell [options] {}
}

proc lines {report pattern} {
    lsearch -all -inline -glob $report $pattern
}

# a part written for a test: rails, and a Metal2 pin on each port at the
# given pin column, from y0 to y1 in internal units
proc fakePart {sites pins {y0 300} {y1 460}} {
    set site [gentle::slice::get site]
    set offset [gentle::slice::get pin_offset]
    set width [expr {$sites * $site}]
    set shapes [list [gentle::route::box m1 VSS [expr {$width / 2}] 0 $width 88] \
        [gentle::route::box m1 VDD [expr {$width / 2}] [gentle::slice::get height] $width 88]]
    set own [dict create]
    foreach {port column} $pins {
        set x [expr {$offset + $column * $site}]
        set pin [list m2 $port [expr {$x - 20}] $y0 [expr {$x + 20}] $y1]
        lappend shapes $pin
        dict set own $port $pin
    }
    dict create shapes $shapes sites $sites report {} pins $own ends {{x x} {x x}} trials 0 stated 0
}

proc fakeCell {name ports parts subckts} {
    dict create cell $name ports $ports devices {} directions {} parts $parts subckts $subckts
}

proc instance {name subckt nets} {
    dict create name $name subckt $subckt nets $nets
}

test parts-0.1 {the kit's rule file and Magic tech file load} -body {
    set kitFailed
} -result 0

test parts-1.1 {two inverters joined on one net take one Metal3 track} -constraints kitFile -body {
    lassign [build buf2] shapes sites report pins
    list $sites [lines $report "metal3 tracks *"] [llength [lsearch -all -index 0 $shapes m3]] \
        [llength [lsearch -all -index 0 $shapes via2]] [lsort [dict keys $pins]]
} -result {6 {{metal3 tracks 1 of 8}} 1 2 {A X}}

test parts-1.2 {two nets that both pass between two parts take two tracks} -constraints kitFile -body {
    lassign [build pair] shapes sites report
    list $sites [lines $report "metal3 tracks *"]
} -result {10 {{metal3 tracks 2 of 8}}}

test parts-1.3 {nine nets over one point stop with the count and the slice's eight tracks} -constraints kitFile -body {
    set pins {}
    set left {}
    set right {}
    for {set i 1} {$i <= 9} {incr i} {
        lappend pins P$i $i
        lappend left P$i n$i
        lappend right P$i n$i
    }
    set part [fakePart 11 $pins 100 680]
    set cell [fakeCell crowd {VDD VSS} [list [instance x1 wide $left] [instance x2 wide $right]] {}]
    gentle::parts::combine $cell [dict create wide $part] {}
} -returnCodes error -result {gentle: crowd: no order of its parts joins them on the 8 Metal3 tracks of the slice; the best needs 9 tracks over one point; nothing written}

test parts-1.4 {eight nets over one point fit the slice's eight tracks} -constraints kitFile -body {
    set pins {}
    set nets {}
    for {set i 1} {$i <= 8} {incr i} {
        lappend pins P$i $i
        lappend nets P$i n$i
    }
    set part [fakePart 10 $pins 100 680]
    set cell [fakeCell crowd {VDD VSS} [list [instance x1 wide $nets] [instance x2 wide $nets]] {}]
    lines [lindex [gentle::parts::combine $cell [dict create wide $part] {}] 2] "metal3 tracks *"
} -result {{metal3 tracks 8 of 8}}

test parts-1.5 {a port that joins no part stops, naming it} -constraints kitFile -body {
    set part [fakePart 3 {A 1}]
    set cell [fakeCell lone {A B VDD VSS} [list [instance x1 one {A A}]] {}]
    gentle::parts::combine $cell [dict create one $part] {}
} -returnCodes error -result {parts: port B of lone joins no part}

test parts-2.1 {the density is the most trunks over one point, whichever comes first} -constraints kitFile -body {
    set space [gentle::rule Mn_b]
    set wide {0 1000}
    set a {100 200}
    set b {150 300}
    set apart [list [expr {200 + $space}] 400]
    list [gentle::parts::Density [list $wide $a $b]] [gentle::parts::Density [list $b $a $wide]] \
        [gentle::parts::Density [list $a $apart]] [gentle::parts::Density [list $apart $a]] \
        [gentle::parts::Density [list $a [list [expr {200 + $space - 1}] 400]]]
} -result {3 3 1 1 2}

test parts-2.2 {a net takes the track its pins reach with the least added Metal2, whichever pin comes first} -constraints kitFile -body {
    set pitch [gentle::slice::get track_pitch]
    lassign [gentle::parts::Landing [expr {3 * $pitch}]] y0 y1
    set low [dict create shape [list m2 n 0 $y0 40 $y1]]
    lassign [gentle::parts::Landing [expr {6 * $pitch}]] y0 y1
    set high [dict create shape [list m2 n 100 [expr {$y0 - 10}] 140 $y1]]
    list [expr {[lindex [gentle::parts::Nearest [list $low]] 0] / $pitch}] \
        [expr {[lindex [gentle::parts::Nearest [list $high]] 0] / $pitch}] \
        [expr {[lindex [gentle::parts::Nearest [list $low $high]] 0] / $pitch}] \
        [expr {[lindex [gentle::parts::Nearest [list $high $low]] 0] / $pitch}]
} -result {3 6 3 3}

test parts-2.3 {a pin reaches up to Mn_b from another net's Metal2 in its column, and down to the slice's margin} -constraints kitFile -body {
    set space [gentle::rule Mn_b]
    set pin {m2 a 100 300 140 460}
    set above {m2 b 100 600 140 700}
    set aside [list m2 c [expr {140 + $space}] 0 [expr {180 + $space}] 700]
    set near [list m2 d [expr {140 + $space - 1}] 0 [expr {180 + $space}] 290]
    list [gentle::parts::Reach $pin [list $pin $above $aside]] [gentle::parts::Reach $pin [list $pin $near]]
} -result [list [list [expr {([gentle::rule Mn_b] + 1) / 2}] [expr {600 - [gentle::rule Mn_b]}]] \
    [list [expr {290 + [gentle::rule Mn_b]}] [expr {[gentle::slice::get height] - ([gentle::rule Mn_b] + 1) / 2}]]]

test parts-2.4 {a trunk at the side margin is kept and one unit past it is refused, on either side} -constraints kitFile -body {
    set margin [expr {([gentle::rule Mn_b] + 1) / 2}]
    set width 960
    set at [dict create net a span [list $margin [expr {$width - $margin}]]]
    set left [dict create net b span [list [expr {$margin - 1}] 500]]
    set right [dict create net c span [list 500 [expr {$width - $margin + 1}]]]
    list [gentle::parts::Side [list $at] $width] [gentle::parts::Side [list $at $left] $width] \
        [gentle::parts::Side [list $right $at] $width]
} -result {{} b c}

test parts-3.1 {the bounded order search gives the same order twice, with the exhaustive search's track count} -constraints kitFile -body {
    set cell [gentle::netlist::read [file join $cases four.spice]]
    set drawn [gentle::parts::draw $cell [options]]
    set full [gentle::parts::combine $cell $drawn {}]
    set saved $gentle::parts::exhaustive_parts
    set gentle::parts::exhaustive_parts 0
    try {
        set first [gentle::parts::combine $cell $drawn {}]
        set second [gentle::parts::combine $cell $drawn {}]
    } finally {
        set gentle::parts::exhaustive_parts $saved
    }
    list [lines [lindex $full 2] "order search *"] [lines [lindex $first 2] "order search *"] \
        [expr {[lines [lindex $first 2] "order chosen *"] eq [lines [lindex $second 2] "order chosen *"]}] \
        [expr {[lines [lindex $first 2] "metal3 tracks *"] eq [lines [lindex $full 2] "metal3 tracks *"]}]
} -match glob -result {{{order search exhaustive, 24 orders of 4 parts}} {{order search bounded, 20000 moves from seed 1, 20 orders of 4 parts scored}} 1 1}

test parts-4.1 {two parts that end on the supplies share the strip where the seam is clean} -constraints kitFile -body {
    set site [gentle::slice::get site]
    # one column of diffusion, each strip contacted, with its strap to the rail
    proc strip {sites side} {
        set site [gentle::slice::get site]
        set width [expr {$sites * $site}]
        set part [fakePart $sites {}]
        set shapes [dict get $part shapes]
        foreach {layer contact net y0 y1} {pdiff pdiffc VDD 436 660 ndiff ndiffc VSS 96 244} {
            foreach x [list 51 [expr {$width - 140}]] {
                set strip [expr {($x < $width / 2) == ($side eq "left") ? $net : "Y"}]
                lappend shapes [list $layer $layer [expr {$x - 40}] $y0 [expr {$x + 40}] $y1]
                lappend shapes [list $contact $strip [expr {$x - 16}] [expr {$y0 + 14}] [expr {$x + 16}] [expr {$y1 - 14}]]
                lappend shapes [list m1 $strip [expr {$x - 16}] [expr {$y0 + 4}] [expr {$x + 16}] [expr {$y1 - 4}]]
            }
        }
        dict set part shapes $shapes
        dict set part ends [gentle::parts::Ends $shapes]
        return $part
    }
    array unset gentle::parts::shares
    set drawn [dict create left [strip 3 right] right [strip 3 left]]
    lassign [gentle::parts::Share left right $drawn] k bridges
    array unset gentle::parts::shares
    lassign [gentle::parts::Share right left $drawn] none
    list [dict get $drawn left ends] $k [lsort -unique [lmap b $bridges {lindex $b 0}]] $none
} -cleanup {
    array unset gentle::parts::shares
} -result {{{Y Y} {VDD VSS}} 1 {ndiff pdiff} 0}

test parts-4.2 {an inverter with its supplies on the right keeps its strip beside gentle_inv_1, where the gate pads of both would clash} -constraints kitFile -body {
    array unset gentle::parts::shares
    set cell [gentle::netlist::read [file join $cases shared.spice]]
    set drawn [gentle::parts::draw $cell [options]]
    lassign [gentle::parts::combine $cell $drawn {}] shapes sites report
    list [dict get $drawn inv_right ends] [dict get $drawn gentle_inv_1 ends] \
        [gentle::parts::Share inv_right gentle_inv_1 $drawn] $sites [lines $report "order chosen *"]
} -cleanup {
    array unset gentle::parts::shares
} -result {{{Y Y} {VDD VSS}} {{VDD VSS} {Y Y}} {0 {}} 9 {{order chosen x1 x2 x3}}}

test parts-4.3 {a share that would put one part's gate over the other's diffusion is refused} -constraints kitFile -body {
    set diffusion {pdiff pdiff 0 436 300 660}
    set gate [list gate g [expr {300 + [gentle::rule Gat_d] - 1}] 400 [expr {326 + [gentle::rule Gat_d]}] 700]
    set clear [list gate g [expr {300 + [gentle::rule Gat_d]}] 400 [expr {326 + [gentle::rule Gat_d]}] 700]
    list [llength [gentle::parts::Seam [list $diffusion] [list $gate] 960]] \
        [llength [gentle::parts::Seam [list $diffusion] [list $clear] 960]]
} -result {2 0}

test parts-4.4 {grown pins, vias and trunks of two nets are checked at their spacing, and one step nearer fails, in either order} -constraints kitFile -body {
    set result {}
    foreach {layer rule} {m2 Mn_b via2 Vn_b m3 Mn_b} {
        set space [gentle::rule $rule]
        set a [list $layer a 0 0 40 100]
        set b [list $layer b [expr {40 + $space}] 0 [expr {80 + $space}] 100]
        set c [list $layer c [expr {40 + $space - 1}] 0 [expr {80 + $space}] 100]
        lappend result [llength [gentle::parts::Clash [list $a $b]]] [llength [gentle::parts::Clash [list $c $a]]]
    }
    set result
} -result {0 2 0 2 0 2}

test parts-5.1 {two equal parts keep their inner nets apart, each named as the flattened schematic names it} -constraints kitFile -body {
    lassign [build equal] shapes
    gentle::parts::labelled $shapes {A X VDD VSS}
} -result {x1_N1 x2_N1}

cleanupTests
