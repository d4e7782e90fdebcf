# trunk segments of each net
proc gentle::route::Segments {signal terms pins doglegs} {
    set segments {}
    foreach net $signal {
        set mine {}
        set k 0
        foreach term $terms {
            if {[dict get $term net] eq $net} { lappend mine [list $k [dict get $term x0]] }
            incr k
        }
        set mine [lsort -integer -index 1 $mine]
        set ids [lmap m $mine {lindex $m 0}]
        set pin [expr {[dict exists $pins $net] ? [dict get $pins $net] : {}}]
        foreach id $ids {
            set term [lindex $terms $id]
            if {[dict get $term kind] eq "jump" && [dict get $term pin]} { set pin {} }
        }
        if {[llength $ids] + ($pin ne {}) < 2} continue
        if {!$doglegs || [llength $ids] < 3} {
            set groups [list $ids]
        } else {
            set groups {}
            for {set i 0} {$i < [llength $ids] - 1} {incr i} {
                lappend groups [lrange $ids $i [expr {$i + 1}]]
            }
        }
        set first [llength $segments]
        foreach g $groups {
            lappend segments [dict create net $net terms $g pin {}]
        }
        if {$pin ne {}} {
            # pin in the nearest segment
            set best $first
            set distance {}
            for {set s $first} {$s < [llength $segments]} {incr s} {
                set xs {}
                foreach id [dict get [lindex $segments $s] terms] {
                    lappend xs {*}[Reach [lindex $terms $id]]
                }
                set lo [tcl::mathfunc::min {*}$xs]
                set hi [tcl::mathfunc::max {*}$xs]
                set d [expr {$pin < $lo ? $lo - $pin : ($pin > $hi ? $pin - $hi : 0)}]
                if {$distance eq {} || $d < $distance} { set distance $d; set best $s }
            }
            set chosen [lindex $segments $best]
            dict set chosen pin $pin
            lset segments $best $chosen
        }
    }
    # trunk extents
    set va [Rule V1_a]
    set result {}
    foreach s $segments {
        set xs {}
        foreach id [dict get $s terms] { lappend xs {*}[Reach [lindex $terms $id]] }
        if {[dict get $s pin] ne {}} {
            lappend xs {*}[Around [dict get $s pin] [expr {$va + 2 * [Rule V1_c1]}]]
        }
        dict set s x0 [tcl::mathfunc::min {*}$xs]
        dict set s x1 [tcl::mathfunc::max {*}$xs]
        lappend result $s
    }
    return $result
}

# vertical constraints, each {upper lower gap}
proc gentle::route::Constraints {segments terms lines {pads_only 0}} {
    set space [Rule M1_b]
    set pad [expr {[Rule Cnt_a] + 2 * [Rule Cnt_d]}]
    set cut [expr {$pad + [Rule Gat_b]}]
    set apart [expr {[Rule M1_a] + $space}]
    # segments of each terminal
    set touching [dict create]
    set k 0
    foreach s $segments {
        foreach id [dict get $s terms] { dict lappend touching $id $k }
        incr k
    }
    set edges {}
    set k 0
    foreach s [expr {$pads_only ? {} : $segments}] {
        set net [dict get $s net]
        set id 0
        foreach term $terms {
            if {[dict get $term net] ne $net && [dict exists $touching $id]} {
                lassign [Reach $term] x0 x1
                set over [expr {[dict get $s x0] < $x1 + $space && [dict get $s x1] > $x0 - $space}]
                if {$over} {
                    switch -- [dict get $term kind] {
                        link {
                            error "route: [dict get $term net] links its rows across the trunk of $net"
                        }
                        diff {
                            foreach t [dict get $touching $id] {
                                if {[dict get $term row] eq "p"} {
                                    lappend edges [list $t $k $apart]
                                } else {
                                    lappend edges [list $k $t $apart]
                                }
                            }
                        }
                    }
                }
            }
            incr id
        }
        incr k
    }
    # split columns, P pad over N pad
    set gate_terms {}
    set id 0
    foreach term $terms {
        if {[dict get $term kind] eq "gate"} {
            foreach line [dict get $term run] { dict lappend gate_terms [lindex $line 0] [list $id [lindex $line 6]] }
        }
        incr id
    }
    dict for {column entries} $gate_terms {
        set upper [lsearch -inline -index 1 $entries p]
        set lower [lsearch -inline -index 1 $entries n]
        if {$upper eq {} || $lower eq {}} continue
        set uid [lindex $upper 0]
        set lid [lindex $lower 0]
        if {![dict exists $touching $uid] || ![dict exists $touching $lid]} continue
        foreach a [dict get $touching $uid] {
            foreach b [dict get $touching $lid] {
                lappend edges [list $a $b $cut]
            }
        }
    }
    return [lsort -unique $edges]
}

# shapes of one segment at height y
proc gentle::route::SegmentShapes {segment terms y width} {
    set net [dict get $segment net]
    lassign [Around $y [Rule M1_a]] lo hi
    set ca [Rule Cnt_a]
    set pad [expr {$ca + 2 * [Rule Cnt_d]}]
    set shapes [list [list m1 $net [dict get $segment x0] $lo [dict get $segment x1] $hi]]
    foreach id [dict get $segment terms] {
        set term [lindex $terms $id]
        switch -- [dict get $term kind] {
            diff {
                lassign [dict get $term box] x0 y0 x1 y1
                set sy0 [expr {min($y0 - [Rule M1_c1], $lo)}]
                set sy1 [expr {max($y1 + [Rule M1_c1], $hi)}]
                lappend shapes [list m1 $net $x0 $sy0 $x1 $sy1]
            }
            drop {
                lappend shapes {*}[DropShapes $net [dict get $term row] [dict get $term box] $y]
            }
            link {
                lassign [dict get $term top] x0 - x1 ty1
                lassign [dict get $term bottom] - by0 - -
                lappend shapes [list m1 $net $x0 [expr {min($by0 - [Rule M1_c1], $lo)}] $x1 \
                    [expr {max($ty1 + [Rule M1_c1], $hi)}]]
            }
            jump {
                # a trunk near a jumper's via meets its landing in Metal1,
                # because a second Via1 would sit too close
                set x [dict get $term centre]
                set near {}
                foreach v [dict get $term vias] {
                    if {abs($v - $y) < [Rule V1_a] + [Rule V1_b]} { set near $v }
                }
                if {$near eq {}} {
                    lappend shapes {*}[TrunkVia $net [dict get $term column] $y]
                } else {
                    set land [expr {[Rule V1_a] + 2 * [Rule V1_c]}]
                    lassign [Around $x $land] x0 x1
                    lappend shapes [list m1 $net $x0 [expr {min($y, $near) - [Rule M1_a] / 2}] $x1 \
                        [expr {max($y, $near) + [Rule M1_a] - [Rule M1_a] / 2}]]
                }
            }
            gate {
                set cx [dict get $term centre]
                set run [dict get $term run]
                lassign [lindex $run 0] - - rx0
                lassign [lindex $run end] - - - - rx1
                lassign [Around $cx $pad] px0 px1
                lassign [Around $y $pad] py0 py1
                lappend shapes [list poly $net [expr {min($px0, $rx0)}] $py0 [expr {max($px1, $rx1)}] $py1]
                lappend shapes [box polycont $net $cx $y $ca $ca]
                if {[dict get $term across]} {
                    lappend shapes [box m1 $net $cx $y $ca [expr {$ca + 2 * [Rule M1_c1]}]]
                } else {
                    lappend shapes [box m1 $net $cx $y [expr {$ca + 2 * [Rule M1_c1]}] $ca]
                }
                # gates grown to the pad
                foreach line $run {
                    lassign $line - - gx0 gy0 gx1 gy1
                    if {$py0 < $gy0} { lappend shapes [list poly $net $gx0 $py0 $gx1 $gy0] }
                    if {$py1 > $gy1} { lappend shapes [list poly $net $gx0 $gy1 $gx1 $py1] }
                }
            }
        }
    }
    if {[dict get $segment pin] ne {}} {
        set x [dict get $segment pin]
        lappend shapes {*}[TrunkVia $net $x $y] [PinShape $net $x $y]
    }
    return $shapes
}
