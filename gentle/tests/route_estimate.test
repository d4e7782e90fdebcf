package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] route_helpers.tcl]

proc fg {type gate left right} {
    dict create type $type gate $gate left $left right $right w 60 l 26 device M$gate index 0
}

proc both {gate pleft pright nleft nright} {
    dict create p [fg pmos $gate $pleft $pright] n [fg nmos $gate $nleft $nright]
}

# G1 and G2 each gate two columns; a and b join their P and N drains
proc densityCase {} {
    list [both G1 VDD a VSS a] [both G2 a VDD a VSS] [both G1 VDD b VSS b] [both G2 b VDD b VSS]
}

# n gate nets, each on column i and column i + n, so all n cross the middle
proc crossingCase {n} {
    set order {}
    for {set k 0} {$k < 2 * $n} {incr k} {
        lappend order [both g[expr {$k % $n}] VDD VDD VSS VSS]
    }
    return $order
}

test route_estimate-1.1 {estimate gives the crossing and link counts worked out for the case} -body {
    set order [densityCase]
    set e [gentle::route::estimate $order {G1 G2 VDD VSS} [uses $order] 5]
    # contact place 1: G1 crosses, a links its rows
    dict with e { list $metal1 $at $free $pins $jumpers $places $next }
} -result {2 2 6 2 2 5 0}

test route_estimate-1.2 {the worst place is found with the larger demand on either side} -body {
    # a fifth column gives contact place 3 the single greatest demand
    set order [concat [densityCase] [list [both G1 VDD c VSS c]]]
    set e [gentle::route::estimate $order {} [uses $order] 6]
    set m [gentle::route::estimate [gentle::place::mirror $order] {} [uses $order] 6]
    list [dict get $e metal1] [dict get $e at] [dict get $m metal1] [dict get $m at]
} -result {3 6 3 4}

test route_estimate-1.3 {six crossing nets fit the six tracks, seven need the next layer} -body {
    set six [crossingCase 6]
    set seven [crossingCase 7]
    set a [gentle::route::estimate $six {} [uses $six] 12]
    set b [gentle::route::estimate $seven {} [uses $seven] 14]
    list [dict get $a metal1] [dict get $a next] [dict get $b metal1] [dict get $b next] \
        [llength [gentle::route::estimate_lines $b]]
} -result {6 0 7 1 3}

test route_estimate-1.4 {a split column counts one more at its gate} -body {
    set split [list [both G VDD VDD VSS VSS] \
        [dict create p [fg pmos A VDD VDD] n [fg nmos B VSS VSS]] [both G VDD VDD VSS VSS]]
    set shared [list [both G VDD VDD VSS VSS] [both A VDD VDD VSS VSS] [both G VDD VDD VSS VSS]]
    set a [gentle::route::estimate $split {} [uses $split] 4]
    set b [gentle::route::estimate $shared {} [uses $shared] 4]
    list [dict get $a metal1] [dict get $a at] [dict get $b metal1]
} -result {2 3 1}

test route_estimate-1.5 {the QNUTL's best ordering needs more than the six Metal1 tracks} -body {
    lassign [prep qnutl] cell uses cs
    lassign [lindex $cs 0] order sites
    set e [gentle::route::estimate $order [dict get $cell ports] $uses $sites]
    list [expr {[dict get $e metal1] > [dict get $e free]}] [dict get $e next] [dict get $e pins]
} -result {1 1 4}

test route_estimate-1.6 {a pair of split columns with swapped gates adds one crossing, the same order none} -body {
    set swapped [list [dict create p [fg pmos A VDD y] n [fg nmos B VSS y]] \
        [dict create p [fg pmos B y VDD] n [fg nmos A y VSS]]]
    set kept [list [dict create p [fg pmos A VDD y] n [fg nmos B VSS y]] \
        [dict create p [fg pmos A y VDD] n [fg nmos B y VSS]]]
    set a [gentle::route::estimate $swapped {} [uses $swapped] 4]
    set b [gentle::route::estimate $kept {} [uses $kept] 4]
    set c [gentle::route::estimate [gentle::place::mirror $swapped] {} [uses $swapped] 4]
    list [dict get $a crossings] [dict get $b crossings] [dict get $c crossings] \
        [expr {[dict get $a metal1] - [dict get $b metal1]}]
} -result {1 0 1 1}

test route_estimate-1.7 {the DICE case needs more heights than the six tracks once its crossings count} -body {
    lassign [prep dice] cell uses cs
    lassign [lindex $cs 0] order sites
    set e [gentle::route::estimate $order [dict get $cell ports] $uses $sites]
    list [dict get $e crossings] [dict get $e next]
} -result {2 1}

cleanupTests
