package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] route_helpers.tcl]

# trimmed and short contacts

# one column of an inverter whose fingers are w wide
proc supplyCase {w} {
    list [dict create p [dict create type pmos gate A left VDD right Y w $w l 26 device MP index 0] \
        n [dict create type nmos gate A left VSS right Y w $w l 26 device MN index 0]]
}

test route_fixed-1.1 {a trim shortens a tall signal contact at its channel end, not a short one or a supply contact} -body {
    lassign [prep inv] cell uses cs
    lassign [lindex $cs 0] order sites density gates
    set width [expr {$sites * [gentle::slice::get site]}]
    lassign [gentle::route::Fixed $order $gates $width $uses 0] - plain
    lassign [gentle::route::Fixed $order $gates $width $uses 14] - trimmed
    set result {}
    foreach a $plain b $trimmed {
        lassign $a row net - y0 - y1
        lassign $b - - - t0 - t1
        lappend result [list $row $net [expr {$t0 - $y0}] [expr {$y1 - $t1}]]
    }
    lsort $result
} -result {{n VSS 0 0} {n Y 0 14} {p VDD 0 0} {p Y 14 0}}

test route_fixed-1.2 {short supplies cut a supply contact one step over Cnt_a to Cnt_a at its rail end, and leave one at Cnt_a and the signal contacts whole} -body {
    set result {}
    foreach extra {0 1} {
        set order [supplyCase [expr {[R Cnt_a] + 2 * [R Cnt_c] + $extra}]]
        set uses [uses $order]
        lassign [gentle::place::measure $order $uses] gates sites
        set width [expr {$sites * [gentle::slice::get site]}]
        lassign [gentle::route::Fixed $order $gates $width $uses 0 0] - whole
        lassign [gentle::route::Fixed $order $gates $width $uses 0 1] - short
        foreach a $whole b $short {
            lassign $a row net - y0 - y1
            lassign $b - - - t0 - t1
            lappend result [list $extra $row $net [expr {$t0 - $y0}] [expr {$y1 - $t1}] [expr {$t1 - $t0 - [R Cnt_a]}]]
        }
    }
    lsort $result
} -result {{0 n VSS 0 0 0} {0 n Y 0 0 0} {0 p VDD 0 0 0} {0 p Y 0 0 0} {1 n VSS 0 1 0} {1 n Y 0 0 1} {1 p VDD 1 0 0} {1 p Y 0 0 1}}

# gate pad places

test route_fixed-2.1 {a gate with no place clear of both rows lists the centred place, then those clear of the N and the P row} -body {
    lassign [prep nand2] cell uses cs
    lassign [lindex $cs 0] order sites density gates
    lassign [gentle::route::Fixed $order $gates [expr {$sites * [gentle::slice::get site]}] $uses 0] - terminals lines
    lmap line $lines {
        lmap spot [gentle::route::PadSites [list $line] $lines $terminals] {lrange $spot 1 2}
    }
} -result {{{102 1} {119 1} {85 1}} {{221 1}}}

test route_fixed-2.2 {the places clear of one row follow the contacts of that row, in either order} -body {
    set lines {{0 A 500 60 526 696 both}}
    set left_n  {{n Y 440 110 472 230 ndiffc} {p Z 560 450 592 646 pdiffc}}
    set right_n {{n Y 554 110 586 230 ndiffc} {p Z 434 450 466 646 pdiffc}}
    lmap terminals [list $left_n $right_n] {
        lmap spot [gentle::route::PadSites $lines $lines $terminals] {lrange $spot 1 2}
    }
} -result {{{513 1} {530 1} {496 0}} {{513 1} {496 1} {530 0}}}

test route_fixed-2.3 {with every, the pad places of the NAND2's gates follow the usual ones, each once} -body {
    lassign [prep nand2] cell uses cs
    lassign [lindex $cs 0] order sites density gates
    lassign [gentle::route::Fixed $order $gates [expr {$sites * [gentle::slice::get site]}] $uses 0] - terminals lines
    lmap line $lines {
        lmap spot [gentle::route::PadSites [list $line] $lines $terminals 1] {lrange $spot 1 2}
    }
} -result {{{102 1} {119 1} {85 1} {102 0} {85 0} {119 0} {72 0} {72 1}} {{221 1} {204 0} {204 1} {187 0} {187 1} {221 0} {234 0} {234 1}}}

cleanupTests
