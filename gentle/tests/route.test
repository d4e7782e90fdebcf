package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set repo    [file dirname [file dirname $testDir]]
set cases   [file join $repo tests cases place]
foreach part {rules netlist place route paint} {
    source [file join $repo gentle $part.tcl]
}
source [file join $repo tech slice.tcl]

# fail rather than skip without the kit rule file
set kitFailed [catch {gentle::rules::load; gentle::slice::derive} kitMessage]

proc R {name} { gentle::rule $name }

# box W wide and 100 tall at X Y
proc box {layer net x y {w 100}} {
    list $layer $net $x $y [expr {$x + $w}] [expr {$y + 100}]
}

# cell, uses and candidates of a case netlist
proc prep {name} {
    set cell [gentle::netlist::read [file join $::cases $name.spice]]
    set fingers [gentle::place::fingers [dict get $cell devices]]
    set uses [gentle::place::net_uses $fingers [dict get $cell ports]]
    set cs [gentle::place::candidates [gentle::place::columns $fingers] $uses 8]
    return [list $cell $uses $cs]
}

# the routing variants that keep every supply contact whole
proc fullSupplies {} {
    set kept {}
    foreach {doglegs jumpers downward search short} $gentle::route::variants {
        if {!$short} { lappend kept $doglegs $jumpers $downward $search $short }
    }
    return $kept
}

proc routeOf {cell uses candidate} {
    lassign $candidate order sites density gates
    gentle::route::route $order $gates $sites [dict get $cell ports] $uses
}

# wide enough that no test shape comes near a side
set W 960

test route-0.1 {the kit's rule file loads and the template derives} -body {
    if {$kitFailed} { error $kitMessage }
    gentle::slice::get height
} -result 756

# too_close

test route-1.1 {Metal1 of two nets: M1_b apart passes, one step closer fails} -body {
    set s [R M1_b]
    set a [box m1 A 200 100]
    list [gentle::route::too_close $a [box m1 B [expr {300 + $s}] 100] $s 1] \
         [gentle::route::too_close $a [box m1 B [expr {299 + $s}] 100] $s 1] \
         [gentle::route::clash [list [box m1 B [expr {300 + $s}] 100]] [list $a] $::W] \
         [expr {[gentle::route::clash [list [box m1 B [expr {299 + $s}] 100]] [list $a] $::W] ne {}}]
} -result {0 1 {} 1}

test route-1.2 {poly of two nets: Gat_b apart passes, one step closer fails} -body {
    set s [R Gat_b]
    set a [box poly A 200 100 26]
    list [gentle::route::too_close $a [box poly B [expr {226 + $s}] 100 26] $s 0] \
         [gentle::route::too_close $a [box poly B [expr {225 + $s}] 100 26] $s 0] \
         [gentle::route::clash [list [box gate B [expr {226 + $s}] 100 26]] [list $a] $::W] \
         [expr {[gentle::route::clash [list [box gate B [expr {225 + $s}] 100 26]] [list $a] $::W] ne {}}]
} -result {0 1 {} 1}

# keep the check square rather than Euclidean to stay conservative (the
# corners here are sqrt(2)*(M1_b-1) apart, over M1_b)
test route-1.3 {a diagonal pair under M1_b in both x and y fails} -body {
    set s [R M1_b]
    gentle::route::too_close [box m1 A 200 100] [box m1 B [expr {299 + $s}] [expr {199 + $s}]] $s 1
} -result 1

# one net

test route-2.1 {same-net Metal1 that overlaps passes} -body {
    gentle::route::clash [list [box m1 Y 250 150]] [list [box m1 Y 200 100]] $::W
} -result {}

test route-2.2 {same-net Metal1 one step apart with nothing between fails} -body {
    set a [box m1 Y 200 100]
    set b [box m1 Y 301 100]
    list [gentle::route::bridged $a $b [list $a $b]] \
        [expr {[gentle::route::clash [list $b] [list $a] $::W] ne {}}]
} -result {0 1}

test route-2.3 {the same two with a shape of the net over the gap pass} -body {
    set a [box m1 Y 200 100]
    set b [box m1 Y 301 100]
    set bridge [box m1 Y 250 100]
    set all [list $a $b $bridge]
    list [gentle::route::bridged $a $b $all] [gentle::route::clash $all [list $a] $::W] \
        [gentle::route::bridged $a $b [list $a $b [box m1 Y 250 150]]]
} -result {1 {} 0}

# union_area

test route-3.1 {union area of two overlapping rectangles, either order} -body {
    set r1 {0 0 10 10}
    set r2 {5 5 15 20}
    # 100 + 150 - 25 overlap
    list [gentle::route::union_area [list $r1 $r2]] [gentle::route::union_area [list $r2 $r1]] \
        [gentle::route::union_area [list $r1 $r1]]
} -result {225 225 100}

# sides

test route-4.1 {Metal1 must stay M1_b/2 from the cell sides} -body {
    set e [expr {[R M1_b] / 2}]
    set h [gentle::slice::get height]
    set rail [expr {[gentle::slice::get rail_width] / 2}]
    list [gentle::route::clash {} [list [box m1 Y [expr {$e - 1}] 300]] $::W] \
         [gentle::route::clash {} [list [box m1 Y $e 300]] $::W] \
         [gentle::route::clash {} [list [box m1 Y [expr {$::W - $e - 99}] 300]] $::W] \
         [gentle::route::clash {} [list [box m1 Y [expr {$::W - $e - 100}] 300]] $::W] \
         [gentle::route::clash {} [list [list m1 VDD 0 [expr {$h - $rail}] $::W [expr {$h + $rail}]]] $::W]
} -result {{{m1 Y 17 300 117 400} side} {} {{m1 Y 843 300 943 400} side} {} {}}

# route

test route-5.1 {inverter: vias on the pin grid, Metal2 pins inside the cell} -body {
    lassign [prep inv] cell uses cs
    set c [lindex $cs 0]
    lassign [routeOf $cell $uses $c] shapes report
    set width [expr {[lindex $c 1] * [gentle::slice::get site]}]
    set height [gentle::slice::get height]
    set site [gentle::slice::get site]
    set bad {}
    set vias 0
    set pins {}
    foreach s $shapes {
        lassign $s layer net x0 y0 x1 y1
        if {$layer eq "via1"} {
            incr vias
            set x [expr {($x0 + $x1) / 2}]
            if {($x0 + $x1) % 2 || ($x - 48) % $site} { lappend bad $s }
        }
        if {$layer eq "m2"} {
            lappend pins $net
            if {$x0 < 0 || $y0 < 0 || $x1 > $width || $y1 > $height} { lappend bad $s }
            if {($x0 + $x1) / 2 % $site != $site / 2} { lappend bad $s }
        }
    }
    list [lindex $c 1] $vias [lsort $pins] $bad
} -result {3 2 {A Y} {}}

# the C-element routes at its natural 3 sites only by the choice search: the
# fills find no clean route; the choice search joins Y's contacts through
# Metal2, which is its pin, so that only A and B take trunks
test route-5.2 {C-element: routes at its natural 3 sites, with Y on Metal2} -body {
    lassign [prep c2] cell uses cs
    set c [lindex $cs 0]
    lassign [routeOf $cell $uses $c] shapes report
    list [lindex $c 1] [lsort -unique [lmap t $report {lindex $t 0}]] \
        [expr {[llength [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $shapes m2] Y]] > 0}]
} -result {3 {A B} 1}

# density estimate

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

proc uses {order} {
    set fingers {}
    foreach c $order { lappend fingers [dict get $c p] [dict get $c n] }
    gentle::place::net_uses $fingers {}
}

test route-6.1 {estimate gives the crossing and link counts worked out for the case} -body {
    set order [densityCase]
    set e [gentle::route::estimate $order {G1 G2 VDD VSS} [uses $order] 5]
    # contact place 1: G1 crosses, a links its rows
    dict with e { list $metal1 $at $free $pins $jumpers $places $next }
} -result {2 2 6 2 2 5 0}

test route-6.2 {the worst place is found with the larger demand on either side} -body {
    # a fifth column gives contact place 3 the single greatest demand
    set order [concat [densityCase] [list [both G1 VDD c VSS c]]]
    set e [gentle::route::estimate $order {} [uses $order] 6]
    set m [gentle::route::estimate [gentle::place::mirror $order] {} [uses $order] 6]
    list [dict get $e metal1] [dict get $e at] [dict get $m metal1] [dict get $m at]
} -result {3 6 3 4}

test route-6.3 {six crossing nets fit the six tracks, seven need the next layer} -body {
    set six [crossingCase 6]
    set seven [crossingCase 7]
    set a [gentle::route::estimate $six {} [uses $six] 12]
    set b [gentle::route::estimate $seven {} [uses $seven] 14]
    list [dict get $a metal1] [dict get $a next] [dict get $b metal1] [dict get $b next] \
        [llength [gentle::route::estimate_lines $b]]
} -result {6 0 7 1 3}

test route-6.4 {a split column counts one more at its gate} -body {
    set split [list [both G VDD VDD VSS VSS] \
        [dict create p [fg pmos A VDD VDD] n [fg nmos B VSS VSS]] [both G VDD VDD VSS VSS]]
    set shared [list [both G VDD VDD VSS VSS] [both A VDD VDD VSS VSS] [both G VDD VDD VSS VSS]]
    set a [gentle::route::estimate $split {} [uses $split] 4]
    set b [gentle::route::estimate $shared {} [uses $shared] 4]
    list [dict get $a metal1] [dict get $a at] [dict get $b metal1]
} -result {2 3 1}

test route-6.5 {the QNUTL's best ordering needs more than the six Metal1 tracks} -body {
    lassign [prep qnutl] cell uses cs
    lassign [lindex $cs 0] order sites
    set e [gentle::route::estimate $order [dict get $cell ports] $uses $sites]
    list [expr {[dict get $e metal1] > [dict get $e free]}] [dict get $e next] [dict get $e pins]
} -result {1 1 4}

test route-6.6 {a pair of split columns with swapped gates adds one crossing, the same order none} -body {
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

test route-6.7 {the DICE case needs more heights than the six tracks once its crossings count} -body {
    lassign [prep dice] cell uses cs
    lassign [lindex $cs 0] order sites
    set e [gentle::route::estimate $order [dict get $cell ports] $uses $sites]
    list [dict get $e crossings] [dict get $e next]
} -result {2 1}

# Metal1 pieces

test route-7.1 {a net's Metal1 falls into its connected pieces} -body {
    set shapes [list [box m1 Y 100 100] [box m1 Y 150 150] [box m1 Y 400 100] [box m1 A 200 100]]
    lsort [lmap g [gentle::route::islands Y $shapes] {llength $g}]
} -result {1 2}

test route-7.2 {a piece one step under M1_d grows to it, one at M1_d stays} -body {
    set side [expr {int(sqrt([R M1_d]))}]
    set small [list m1 Y 300 300 [expr {300 + $side}] [expr {300 + $side - 1}]]
    set grown [gentle::route::grow_island Y [list $small] [list $small] $::W]
    set area [gentle::route::union_area [lmap r $grown {lrange $r 2 5}]]
    set full [list m1 Y 300 300 [expr {300 + [R M1_d] / 20}] 320]
    list [expr {$area >= [R M1_d]}] [expr {[gentle::route::grow_island Y [list $full] [list $full] $::W] eq [list $full]}]
} -result {1 1}

test route-7.3 {a piece boxed in by other nets cannot grow and stops the route} -body {
    set s [R M1_b]
    set small [list m1 Y 300 300 310 310]
    set walls [list [list m1 A [expr {300 - $s - 100}] 0 [expr {300 - $s}] 700] \
        [list m1 B [expr {310 + $s}] 0 [expr {310 + $s + 100}] 700] \
        [list m1 C 0 [expr {310 + $s}] 900 [expr {310 + $s + 100}]] \
        [list m1 D 0 [expr {300 - $s - 100}] 900 [expr {300 - $s}]]]
    catch {gentle::route::grow_island Y [list $small] [concat [list $small] $walls] $::W} message
    set message
} -result {route: a Metal1 piece of Y is under M1_d and cannot grow}

# a growth that runs over the piece's own pad adds no area: the union is
# measured again and the next way of growing is taken
test route-7.4 {a piece grown over its own pad is measured again and grows another way} -body {
    set trunk [list m1 Y 300 300 340 332]
    set pad [list m1 Y 300 332 340 364]
    set before [gentle::route::union_area [list [lrange $trunk 2 5] [lrange $pad 2 5]]]
    # the upward growth, by the shortfall over the trunk's width, ends inside the pad
    set dy [expr {([R M1_d] - $before + 39) / 40}]
    set grown [gentle::route::grow_island Y [list $trunk $pad] [list $trunk $pad] $::W]
    set area [gentle::route::union_area [lmap r $grown {lrange $r 2 5}]]
    list [expr {$before < [R M1_d]}] [expr {332 + $dy <= 364}] [expr {$area >= [R M1_d]}] \
        [expr {[list m1 Y 300 300 340 [expr {332 + $dy + $dy % 2}]] in $grown}]
} -result {1 1 1 0}

test route-7.5 {every Metal1 piece of the NOR3 case reaches M1_d} -body {
    lassign [prep nor3] cell uses cs
    gentle::route::allow 100000
    set found [gentle::route::choose nor3 $cs $uses [dict get $cell ports]]
    set shapes [lindex [dict get $found routed] 0]
    set small {}
    foreach net [lsort -unique [lmap s [lsearch -all -inline -index 0 $shapes m1] {lindex $s 1}]] {
        foreach island [gentle::route::islands $net $shapes] {
            set area [gentle::route::union_area [lmap r $island {lrange $r 2 5}]]
            if {$area < [R M1_d]} { lappend small $net $area }
        }
    }
    set small
} -result {}

# the cell's count of routing trials

test route-9.1 {a routing trial count that is not a whole number of at least 1 fails} -body {
    lmap count {0 -1 abc {} 2.5} {
        list [catch {gentle::route::allow $count} message] [string match "route: the routing trial count*" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

proc stopAfter {count} {
    lassign [prep swap2] cell uses cs
    gentle::route::allow $count
    catch {gentle::route::choose swap2 $cs $uses [dict get $cell ports]} message
    list $gentle::route::spent $message
}

test route-9.2 {the swapped pair stops after exactly the stated count, naming cell, count and best density} -body {
    lassign [stopAfter 300] spent message
    list $spent [regexp {^gentle: swap2: stopped with all 300 routing trials spent, in try [0-9]+ of [0-9]+;\s+best density reached [0-9]+ heights \(in [0-9]+ sites\); nothing written$} $message]
} -result {300 1}

test route-9.3 {a count one smaller stops one trial earlier} -body {
    lassign [stopAfter 299] spent message
    list $spent [string match "*all 299 routing trials spent*" $message]
} -result {299 1}

# the search that moves pads and pins would spend its own count on each of
# the 112 tries, so it is held to one trial here to keep the test short
test route-9.4 {with a count to spare the swapped pair fails in every placement, widened or not} -setup {
    set kept $gentle::route::move_trials
    set gentle::route::move_trials 1
} -body {
    lassign [stopAfter 1000000] spent message
    list [expr {$spent < 1000000}] [regexp {^gentle: swap2: none of [0-9]+ placements routes, widened or not \([0-9]+ routing trials\)$} $message]
} -cleanup {
    set gentle::route::move_trials $kept
} -result {1 1}

# Metal2 drops, joined pieces, trimmed contacts and the choice search

test route-10.1 {a P contact's drop runs Metal2 from a Via1 at its channel end down to a Via1 on the trunk} -body {
    set box [list 400 500 432 640]
    set shapes [gentle::route::drop_shapes A p $box 300]
    set m2 [lsearch -inline -index 0 $shapes m2]
    set vias [lsort -integer [lmap v [lsearch -all -inline -index 0 $shapes via1] {expr {([lindex $v 3] + [lindex $v 5]) / 2}}]]
    lassign $m2 - - - y0 - y1
    set va [R V1_a]
    list [llength $vias] [lindex $vias 0] [expr {[lindex $vias 1] - 500 < $va}] \
        [expr {$y0 == 300 - $va / 2 - [R Mn_c1]}] [expr {$y1 >= [lindex $vias 1] + $va / 2 + [R Mn_c1]}]
} -result {2 300 1 1 1}

test route-10.2 {a trunk within a via's reach of the contact takes a plain Metal1 strap, one just beyond takes a drop} -body {
    set box [list 400 500 432 640]
    set va [R V1_a]
    set vy [expr {500 - [R M1_c1] + ($va + 2 * [R V1_c1]) / 2}]
    set near [expr {$va + [R V1_b]}]
    list [lsort -unique [lmap s [gentle::route::drop_shapes A p $box [expr {$vy - $near + 1}]] {lindex $s 0}]] \
        [lsort -unique [lmap s [gentle::route::drop_shapes A p $box [expr {$vy - $near}]] {lindex $s 0}]]
} -result {m1 {m1 m2 via1}}

test route-10.3 {pieces of one net one step under their spacing are joined, at their spacing or of two nets they are not} -body {
    set a [list m1 A 100 100 200 200]
    set closeB [list m1 A [expr {200 + [R M1_b] - 1}] 120 [expr {300 + [R M1_b]}] 220]
    set apart [list m1 A [expr {200 + [R M1_b]}] 120 [expr {300 + [R M1_b]}] 220]
    set other [list m1 B [expr {200 + [R M1_b] - 1}] 120 [expr {300 + [R M1_b]}] 220]
    set m2a [list m2 A 100 100 200 200]
    set m2b [list m2 A 120 [expr {200 + [R Mn_b] - 1}] 220 400]
    list [lrange [gentle::route::joined [list $a $closeB]] 2 end] \
        [llength [gentle::route::joined [list $a $apart]]] [llength [gentle::route::joined [list $a $other]]] \
        [lrange [gentle::route::joined [list $m2a $m2b]] 2 end]
} -result [list [list [list m1 A 200 120 [expr {200 + [R M1_b] - 1}] 200]] 2 2 [list [list m2 A 120 200 200 [expr {200 + [R Mn_b] - 1}]]]]

test route-10.4 {a trim shortens a tall signal contact at its channel end, not a short one or a supply contact} -body {
    lassign [prep inv] cell uses cs
    lassign [lindex $cs 0] order sites density gates
    set width [expr {$sites * [gentle::slice::get site]}]
    lassign [gentle::route::fixed $order $gates $width $uses 0] - plain
    lassign [gentle::route::fixed $order $gates $width $uses 14] - trimmed
    set result {}
    foreach a $plain b $trimmed {
        lassign $a row net - y0 - y1
        lassign $b - - - t0 - t1
        lappend result [list $row $net [expr {$t0 - $y0}] [expr {$y1 - $t1}]]
    }
    lsort $result
} -result {{n VSS 0 0} {n Y 0 14} {p VDD 0 0} {p Y 14 0}}

test route-10.5 {the choice search takes the segment with the fewest choices left, in either order} -body {
    list [gentle::route::fewest {{1 2 3} {4}} {}] [gentle::route::fewest {{4} {1 2 3}} {}] \
        [gentle::route::fewest {{4} {1 2 3}} {0 0}] [gentle::route::fewest {{1 2} {3 4}} {}]
} -result {1 0 1 0}

# gate pads and cycles of vertical constraints

test route-11.1 {a cycle of vertical constraints is found in either order, a chain is none} -body {
    list [gentle::route::tangled {{0 1 68} {1 0 68}} 2] [gentle::route::tangled {{1 0 68} {0 1 68}} 2] \
        [gentle::route::tangled {{0 1 68} {1 2 68} {2 0 68}} 3] [gentle::route::tangled {{0 1 68} {1 2 68} {0 2 68}} 3] \
        [gentle::route::tangled {} 2]
} -result {1 1 1 0 0}

test route-11.2 {a gate with no place clear of both rows lists the centred place, then those clear of the N and the P row} -body {
    lassign [prep nand2] cell uses cs
    lassign [lindex $cs 0] order sites density gates
    lassign [gentle::route::fixed $order $gates [expr {$sites * [gentle::slice::get site]}] $uses 0] - terminals lines
    lmap line $lines {
        lmap spot [gentle::route::pad_sites [list $line] $lines $terminals] {lrange $spot 1 2}
    }
} -result {{{102 1} {119 1} {85 1}} {{221 1}}}

test route-11.6 {the places clear of one row follow the contacts of that row, in either order} -body {
    set lines {{0 A 500 60 526 696 both}}
    set left_n  {{n Y 440 110 472 230 ndiffc} {p Z 560 450 592 646 pdiffc}}
    set right_n {{n Y 554 110 586 230 ndiffc} {p Z 434 450 466 646 pdiffc}}
    lmap terminals [list $left_n $right_n] {
        lmap spot [gentle::route::pad_sites $lines $lines $terminals] {lrange $spot 1 2}
    }
} -result {{{513 1} {530 1} {496 0}} {{513 1} {496 1} {530 0}}}

test route-11.3 {the kit-size NAND2 routes in 4 sites once A's pad leaves the N contact of Y, as the 3fbaaea router drew it} -body {
    lassign [prep nand2] cell uses cs
    gentle::route::allow 400000
    lassign [routeOf $cell $uses [lindex $cs 0]] shapes trunks
    lsort -index 0 $trunks
} -result {{A 294 144} {B 378 240} {Y 378 48}}

test route-11.4 {with no other set of pad places to try, the NAND2's first placement does not route in 4 sites} -setup {
    set kept $gentle::route::untangle_tries
    set keptVariants $gentle::route::variants
    set gentle::route::untangle_tries 0
    set gentle::route::variants [fullSupplies]
} -body {
    lassign [prep nand2] cell uses cs
    gentle::route::allow 400000
    list [catch {routeOf $cell $uses [lindex $cs 0]} message] [string match "route: no clean route in 4 sites:*no track for A, Y*" $message]
} -cleanup {
    set gentle::route::untangle_tries $kept
    set gentle::route::variants $keptVariants
} -result {1 1}

test route-11.5 {one set of pad places past the first is enough for the NAND2} -setup {
    set kept $gentle::route::untangle_tries
    set gentle::route::untangle_tries 1
} -body {
    lassign [prep nand2] cell uses cs
    gentle::route::allow 400000
    llength [lindex [routeOf $cell $uses [lindex $cs 0]] 1]
} -cleanup {
    set gentle::route::untangle_tries $kept
} -result 3

# Via1 enclosure

# a Via1 at x y with Metal2 out to the given distances on each side, and a
# Metal1 landing that meets V1_c1 all round
proc viaIn {x y left right bottom top {net A}} {
    set va [R V1_a]
    set x0 [expr {$x - $va / 2}]
    set y0 [expr {$y - $va / 2}]
    set e [R V1_c1]
    list [list via1 $net $x0 $y0 [expr {$x0 + $va}] [expr {$y0 + $va}]] \
        [list m2 $net [expr {$x0 - $left}] [expr {$y0 - $bottom}] [expr {$x0 + $va + $right}] [expr {$y0 + $va + $top}]] \
        [list m1 $net [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x0 + $va + $e}] [expr {$y0 + $va + $e}]]
}

test route-12.1 {a Via1 at a Metal2 corner passes with the end rule on one of its two sides there, and fails one step short} -body {
    set c [R Mn_c]
    set c1 [R Mn_c1]
    # the via ends a column that runs down from it, with a stub out to its left
    set result {}
    foreach top [list $c1 [expr {$c1 - 1}]] {
        lassign [viaIn 300 300 60 $c $c $top] via stub landing
        set column [list m2 A [expr {[lindex $via 2] - $c}] 100 [expr {[lindex $via 4] + $c}] [expr {[lindex $via 5] + $top}]]
        lappend result [lrange [gentle::route::enclosure [list $via $stub $column $landing]] 1 2]
    }
    set result
} -result {{} {m2 {under the end rule on the right and top}}}

test route-12.2 {a straight Metal2 piece may leave two opposite sides at the side rule, not two that meet} -body {
    set c [R Mn_c]
    set c1 [R Mn_c1]
    list [gentle::route::enclosure [viaIn 300 300 $c $c $c1 $c1]] \
        [lrange [gentle::route::enclosure [viaIn 300 300 $c1 $c1 $c $c]] 1 2] \
        [lrange [gentle::route::enclosure [viaIn 300 300 $c $c1 $c $c1]] 1 2]
} -result {{} {} {m2 {under the end rule on the left and bottom}}}

test route-12.3 {a Via1 one step under the side rule, or off its Metal2, fails; another net's Metal2 does not count} -body {
    set c [R Mn_c]
    set c1 [R Mn_c1]
    lassign [viaIn 300 300 $c $c $c1 $c1] via m2 landing
    list [lrange [gentle::route::enclosure [viaIn 300 300 [expr {$c - 1}] $c $c1 $c1]] 1 2] \
        [lrange [gentle::route::enclosure [list $via]] 1 2] \
        [lrange [gentle::route::enclosure [list $via [lreplace $m2 1 1 B] $landing]] 1 2]
} -result {{m2 {under the side rule on the left}} {m1 {not covered}} {m2 {not covered}}}

test route-12.4 {a jumper run out to a pin column takes its trunk's Via1 on the column, where Metal2 encloses it} -body {
    set va [R V1_a]
    set shapes [gentle::route::jumper_shapes X 300 500 150 240]
    set term [dict create kind jump net X centre 300 column 240 vias {500 150} x0 0 x1 0 pin 0]
    set segment [dict create net X terms {0} pin {} x0 100 x1 329]
    set fresh [gentle::route::segment_shapes $segment [list $term] 336 960]
    set via [lsearch -inline -index 0 $fresh via1]
    list [expr {([lindex $via 2] + [lindex $via 4]) / 2}] [gentle::route::enclosure [concat $shapes $fresh]]
} -result {240 {}}

test route-12.5 {a jumper's stubs hold each Via1 at a Metal2 corner with the end rule on its far side; one step short fails} -body {
    set shapes [gentle::route::jumper_shapes X 300 500 150 240]
    set stubs [lsearch -all -inline -index 0 $shapes m2]
    # the bottom stub is the lower of the two pieces after the column
    set bottom [lindex [lsort -integer -index 5 [lrange $stubs 1 end]] 0]
    set short [lreplace $bottom 4 4 [expr {[lindex $bottom 4] - 1}]]
    set cut [lreplace $shapes [lsearch -exact $shapes $bottom] [lsearch -exact $shapes $bottom] $short]
    list [gentle::route::enclosure $shapes] [lrange [gentle::route::enclosure $cut] 1 2]
} -result {{} {m2 {under the end rule on the right and top}}}

# short supply contacts, and pads and pins moved by the choice search

# one column of an inverter whose fingers are w wide
proc supplyCase {w} {
    list [dict create p [dict create type pmos gate A left VDD right Y w $w l 26 device MP index 0] \
        n [dict create type nmos gate A left VSS right Y w $w l 26 device MN index 0]]
}

test route-13.1 {short supplies cut a supply contact one step over Cnt_a to Cnt_a at its rail end, and leave one at Cnt_a and the signal contacts whole} -body {
    set result {}
    foreach extra {0 1} {
        set order [supplyCase [expr {[R Cnt_a] + 2 * [R Cnt_c] + $extra}]]
        set uses [uses $order]
        lassign [gentle::place::measure $order $uses] gates sites
        set width [expr {$sites * [gentle::slice::get site]}]
        lassign [gentle::route::fixed $order $gates $width $uses 0 0] - whole
        lassign [gentle::route::fixed $order $gates $width $uses 0 1] - short
        foreach a $whole b $short {
            lassign $a row net - y0 - y1
            lassign $b - - - t0 - t1
            lappend result [list $extra $row $net [expr {$t0 - $y0}] [expr {$y1 - $t1}] [expr {$t1 - $t0 - [R Cnt_a]}]]
        }
    }
    lsort $result
} -result {{0 n VSS 0 0 0} {0 n Y 0 0 0} {0 p VDD 0 0 0} {0 p Y 0 0 0} {1 n VSS 0 1 0} {1 n Y 0 0 1} {1 p VDD 1 0 0} {1 p Y 0 0 1}}

test route-13.2 {with every, the pad places of the NAND2's gates follow the usual ones, each once} -body {
    lassign [prep nand2] cell uses cs
    lassign [lindex $cs 0] order sites density gates
    lassign [gentle::route::fixed $order $gates [expr {$sites * [gentle::slice::get site]}] $uses 0] - terminals lines
    lmap line $lines {
        lmap spot [gentle::route::pad_sites [list $line] $lines $terminals 1] {lrange $spot 1 2}
    }
} -result {{{102 1} {119 1} {85 1} {102 0} {85 0} {119 0} {72 0} {72 1}} {{221 1} {204 0} {204 1} {187 0} {187 1} {221 0} {234 0} {234 1}}}

test route-13.3 {a moved pin takes a column whose via lands a site beyond the terminals, not one a step further} -body {
    set reach [expr {[R V1_a] + 2 * [R V1_c1]}]
    set site [gentle::slice::get site]
    set result {}
    foreach step {0 1} {
        # the via on column 48 starts exactly a site left of the contact
        set x0 [expr {48 - $reach / 2 + $site + $step}]
        set term [dict create kind diff row p net A x0 $x0 x1 [expr {$x0 + 32}] box {}]
        set segment [dict create net A terms {0} pin 144 x0 0 x1 0]
        lappend result [lmap way [gentle::route::layouts $segment [list $term] $::W 1] {dict get [lindex $way 1] pin}]
    }
    set result
} -result {{144 48} 144}

proc routeWith {name variants {moveTrials {}}} {
    set keptVariants $gentle::route::variants
    set keptTrials $gentle::route::move_trials
    set gentle::route::variants $variants
    if {$moveTrials ne {}} { set gentle::route::move_trials $moveTrials }
    lassign [prep $name] cell uses cs
    gentle::route::allow 400000
    set failed [catch {routeOf $cell $uses [lindex $cs 0]} message]
    set gentle::route::variants $keptVariants
    set gentle::route::move_trials $keptTrials
    list $failed $message
}

test route-13.4 {the kit-size 4-drive buffer routes in its 8 sites once the supply contacts are cut short, not with them whole} -body {
    lassign [routeWith buf4 [fullSupplies]] failed
    lassign [routeWith buf4 {1 0 1 choice 1}] routed result
    list $failed $routed [lsort -unique [lmap t [lindex $result 1] {lindex $t 0}]]
} -result {1 0 {A X n1}}

test route-13.5 {the kit-size AOI21 and OAI21 route in their 5 sites only with pads and pins moved} -body {
    set result {}
    foreach name {aoi21 oai21} {
        lassign [routeWith $name [concat [fullSupplies] {1 0 1 choice 1}]] failed
        lassign [routeWith $name {1 0 1 moves 1}] moved
        lappend result $failed $moved
    }
    set result
} -result {1 0 1 0}

# the count is the least that finds the AOI21's route
test route-13.6 {the AOI21's first placement routes with moves in 2324 trials of the search and not in 2323} -body {
    lassign [routeWith aoi21 {1 0 1 moves 1} 2324] failed
    lassign [routeWith aoi21 {1 0 1 moves 1} 2323] short message
    list $failed $short [string match "*no choice of heights, straps, drops, pads and pins within 2323 trials*" $message]
} -result {0 1 1}

# port labels

test route-14.1 {a port's label goes on its net's first Metal2 centred on a pin column, else on the first} -body {
    set site [gentle::slice::get site]
    set column [expr {[gentle::slice::get pin_offset] + 2 * $site}]
    set drop [list m2 X 255 100 295 400]
    set result {}
    foreach x [list $column [expr {$column + 1}]] {
        set pin [list m2 X [expr {$x - 20}] 300 [expr {$x + 20}] 500]
        lappend result [gentle::paint::pin_of X [list [list m2 Y 100 0 140 300] $drop $pin]]
    }
    set result
} -result [list [list m2 X 220 300 260 500] [list m2 X 255 100 295 400]]

cleanupTests
