# sixths of a track pitch, so that a channel narrowed by wide fingers still
# takes two trunks
proc gentle::route::Heights {} {
    set tracks [gentle::slice::get tracks]
    set step [expr {[gentle::slice::get track_pitch] / 6}]
    set result {}
    for {set y [lindex $tracks 0]} {$y <= [lindex $tracks end]} {incr y $step} { lappend result $y }
    return $result
}

# constrained left-edge fill
proc gentle::route::LeftEdge {segments terms edges base width downward} {
    set heights [lsort -integer [Heights]]
    if {$downward} { set heights [lreverse $heights] }
    set count [llength $segments]
    set track [dict create]
    set placed $base
    set order {}
    for {set k 0} {$k < $count} {incr k} { lappend order [list $k [dict get [lindex $segments $k] x0]] }
    set order [lsort -integer -index 1 $order]
    foreach y $heights {
        foreach entry $order {
            set k [lindex $entry 0]
            if {[dict exists $track $k]} continue
            set ready 1
            foreach e $edges {
                lassign $e upper lower gap
                if {$downward && $lower == $k} {
                    if {![dict exists $track $upper] || [dict get $track $upper] - $y < $gap} { set ready 0; break }
                } elseif {!$downward && $upper == $k} {
                    if {![dict exists $track $lower] || $y - [dict get $track $lower] < $gap} { set ready 0; break }
                } elseif {$downward && $upper == $k && [dict exists $track $lower]} {
                    set ready 0; break
                } elseif {!$downward && $lower == $k && [dict exists $track $upper]} {
                    set ready 0; break
                }
            }
            if {!$ready} continue
            Trial
            set fresh [SegmentShapes [lindex $segments $k] $terms $y $width]
            if {[Clash $placed $fresh $width] ne {}} continue
            set placed [concat $placed $fresh]
            dict set track $k $y
        }
    }
    set missing {}
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $track $k]} { lappend missing [dict get [lindex $segments $k] net] }
    }
    if {[llength $missing]} {
        error "route: no track for [join [lsort -unique $missing] {, }]"
    }
    return [list $placed $track]
}

# a count of steps, never a time, bounds the backtracking
proc gentle::route::Backtrack {segments terms edges base width budget} {
    set heights [lreverse [lsort -integer [Heights]]]
    set count [llength $segments]
    # clear heights and spans
    set allowed {}
    set spans {}
    for {set k 0} {$k < $count} {incr k} {
        set ok {}
        set shapes_at [dict create]
        foreach y $heights {
            Trial
            set fresh [SegmentShapes [lindex $segments $k] $terms $y $width]
            if {[Clash $base $fresh $width] eq {}} {
                lappend ok $y
                dict set shapes_at $y $fresh
            }
        }
        if {![llength $ok]} {
            error "route: no height clear of the cell for [dict get [lindex $segments $k] net]"
        }
        lappend allowed [list $ok $shapes_at]
        set xs {}
        dict for {y fresh} $shapes_at {
            foreach sh $fresh { lappend xs [lindex $sh 2] [lindex $sh 4] }
            break
        }
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    # fewest heights, then longest, first
    set order {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $spans $k] x0 x1
        lappend order [list $k [llength [lindex $allowed $k 0]] [expr {$x0 - $x1}]]
    }
    set order [lmap e [lsort -integer -index 1 [lsort -integer -index 2 $order]] {lindex $e 0}]
    set margin [expr {2 * [Rule Gat_b] + [Rule Cnt_a]}]
    variable steps_left $budget
    set found [Descend $order {} $allowed $spans $edges $width $margin]
    if {$found eq {}} {
        error "route: no heights for every segment within $budget trials"
    }
    set placed $base
    set track [dict create]
    dict for {k y} $found {
        lappend placed {*}[dict get [lindex $allowed $k 1] $y]
        dict set track $k $y
    }
    return [list $placed $track]
}

proc gentle::route::Descend {order assigned allowed spans edges width margin} {
    variable steps_left
    if {![llength $order]} { return $assigned }
    set k [lindex $order 0]
    lassign [lindex $spans $k] kx0 kx1
    lassign [lindex $allowed $k] heights shapes_at
    foreach y $heights {
        if {[incr steps_left -1] < 0} { return {} }
        Trial
        set ok 1
        foreach e $edges {
            lassign $e upper lower gap
            if {$upper == $k && [dict exists $assigned $lower]} {
                if {$y - [dict get $assigned $lower] < $gap} { set ok 0; break }
            } elseif {$lower == $k && [dict exists $assigned $upper]} {
                if {[dict get $assigned $upper] - $y < $gap} { set ok 0; break }
            }
        }
        if {!$ok} continue
        set fresh [dict get $shapes_at $y]
        dict for {other oy} $assigned {
            lassign [lindex $spans $other] ox0 ox1
            if {$ox0 > $kx1 + $margin || $ox1 < $kx0 - $margin} continue
            if {[Clash [dict get [lindex $allowed $other 1] $oy] $fresh $width] ne {}} { set ok 0; break }
        }
        if {!$ok} continue
        set result [Descend [lrange $order 1 end] [dict merge $assigned [dict create $k $y]] \
            $allowed $spans $edges $width $margin]
        if {$result ne {}} { return $result }
        if {$steps_left < 0} { return {} }
    }
    return {}
}

# each segment chooses a height and a strap or a drop for each contact, and
# with moves also its pad places and pin column. Returns {placed track
# segments}, the segments with their chosen pins.
proc gentle::route::AssignTracks {segments terms edges base width {moves 0} {budget {}}} {
    variable compatible
    variable steps_left
    array unset compatible
    set steps_left $budget
    set heights [lreverse [lsort -integer [Heights]]]
    set count [llength $segments]
    set margin [expr {2 * [Rule Gat_b] + [Rule Cnt_a]}]
    set options {}
    set domains {}
    for {set k 0} {$k < $count} {incr k} {
        set segment [lindex $segments $k]
        set contacts {}
        foreach id [dict get $segment terms] {
            if {[dict get [lindex $terms $id] kind] eq "diff"} { lappend contacts $id }
        }
        set mine {}
        foreach layout [Layouts $segment $terms $width $moves] {
            lassign $layout laid_terms laid
            for {set m 0} {$m < (1 << [llength $contacts])} {incr m} {
                set local $laid_terms
                set drops 0
                set i 0
                foreach id $contacts {
                    if {($m >> $i) & 1} {
                        set t [lindex $local $id]
                        dict set t kind drop
                        lset local $id $t
                        incr drops
                    }
                    incr i
                }
                foreach y $heights {
                    if {$steps_left ne {} && [incr steps_left -1] < 0} {
                        error "route: no choice of heights, straps, drops, pads and pins within $budget trials"
                    }
                    Trial
                    set fresh [Joined [SegmentShapes $laid $local $y $width]]
                    lassign [ReachOf $fresh] x0 x1
                    set near {}
                    foreach b $base {
                        if {[lindex $b 4] >= $x0 - $margin && [lindex $b 2] <= $x1 + $margin} { lappend near $b }
                    }
                    if {[Clash $near $fresh $width] ne {} || [Clash $fresh $fresh $width] ne {}} continue
                    lappend mine [list $y $drops $fresh $x0 $x1 [dict get $laid pin] $laid]
                }
            }
        }
        if {![llength $mine]} {
            error "route: no height clear of the cell for [dict get $segment net]"
        }
        # with moves, farthest from the channel's middle first, because a
        # trunk in a row leaves the channel to the pads
        if {$moves} {
            lassign [gentle::slice::get nrow] - top
            lassign [gentle::slice::get prow] bottom -
            set middle [expr {($top + $bottom) / 2}]
            set mine [lsort -decreasing -command [list apply {{middle a b} {
                expr {abs([lindex $a 0] - $middle) - abs([lindex $b 0] - $middle)}}} $middle] $mine]
        } else {
            set mine [lsort -integer -index 1 $mine]
        }
        lappend options $mine
        set all {}
        for {set i 0} {$i < [llength $mine]} {incr i} { lappend all $i }
        lappend domains $all
    }
    set found [AssignNext $options $domains {} $edges $width $margin]
    if {$found eq {}} {
        if {$steps_left ne {} && $steps_left < 0} {
            error "route: no choice of heights, straps, drops, pads and pins within $budget trials"
        }
        error "route: no choice of heights, straps and drops for every segment"
    }
    set placed $base
    set track [dict create]
    set chosen $segments
    dict for {k i} $found {
        lassign [lindex $options $k $i] y - fresh - - - segment
        lappend placed {*}$fresh
        dict set track $k $y
        lset chosen $k $segment
    }
    return [list $placed $track $chosen]
}

# only one pad moves at a time, because the sets of places of several pads
# grow as a power
proc gentle::route::Layouts {segment terms width moves} {
    if {!$moves} { return [list [list $terms $segment]] }
    set sets [list $terms]
    foreach id [dict get $segment terms] {
        set term [lindex $terms $id]
        if {[dict get $term kind] ne "gate" || ![dict exists $term places]} continue
        foreach place [lrange [dict get $term places] 1 end] {
            lassign $place line centre across
            set landing [expr {$across ? [Rule Cnt_a] : [Rule Cnt_a] + 2 * [Rule M1_c1]}]
            lassign [Around $centre $landing] x0 x1
            set local $terms
            lset local $id [dict replace $term line $line centre $centre across $across x0 $x0 x1 $x1]
            lappend sets $local
        }
    }

    set site [gentle::slice::get site]
    set reach [expr {[Rule V1_a] + 2 * [Rule V1_c1]}]
    set pin [dict get $segment pin]
    set result {}
    foreach local $sets {
        set xs {}
        foreach id [dict get $segment terms] { lappend xs {*}[Reach [lindex $local $id]] }
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        set columns [list $pin]
        if {$pin ne {}} {
            for {set x [gentle::slice::get pin_offset]} {$x < $width} {incr x $site} {
                lassign [Around $x $reach] px0 px1
                if {$x != $pin && $px0 >= $lo - $site && $px1 <= $hi + $site} { lappend columns $x }
            }
        }
        foreach column $columns {
            set all $xs
            if {$column ne {}} { lappend all {*}[Around $column $reach] }
            set here [dict replace $segment pin $column \
                x0 [tcl::mathfunc::min {*}$all] x1 [tcl::mathfunc::max {*}$all]]
            lappend result [list $local $here]
        }
    }
    return $result
}

# same-net gaps under the spacing filled
proc gentle::route::Joined {shapes} {
    set space [dict create m1 [Rule M1_b] m2 [Rule Mn_b]]
    set fills {}
    set n [llength $shapes]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] layer net ax0 ay0 ax1 ay1
        if {![dict exists $space $layer]} continue
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $shapes $j] blayer bnet bx0 by0 bx1 by1
            if {$blayer ne $layer || $bnet ne $net} continue
            lassign [Gaps [lindex $shapes $i] [lindex $shapes $j]] dx dy
            set room [dict get $space $layer]
            if {$dx > 0 && $dx < $room && $dy < 0} {
                lappend fills [list $layer $net [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}] \
                    [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}]]
            } elseif {$dy > 0 && $dy < $room && $dx < 0} {
                lappend fills [list $layer $net [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}] \
                    [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}]]
            }
        }
    }
    return [concat $shapes $fills]
}

proc gentle::route::ReachOf {shapes} {
    set xs {}
    foreach sh $shapes { lappend xs [lindex $sh 2] [lindex $sh 4] }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc gentle::route::Fits {options k i l j edges width margin} {
    variable compatible
    variable steps_left
    if {$k > $l} { lassign [list $l $j $k $i] k i l j }
    if {[info exists compatible($k,$i,$l,$j)]} { return $compatible($k,$i,$l,$j) }
    lassign [lindex $options $k $i] ky - kshapes kx0 kx1 kpin
    lassign [lindex $options $l $j] ly - lshapes lx0 lx1 lpin
    set ok [expr {$kpin eq {} || $kpin ne $lpin}]
    foreach e $edges {
        lassign $e upper lower gap
        if {$upper == $k && $lower == $l && $ky - $ly < $gap} { set ok 0 }
        if {$upper == $l && $lower == $k && $ly - $ky < $gap} { set ok 0 }
    }
    if {$ok && $kx0 <= $lx1 + $margin && $lx0 <= $kx1 + $margin} {
        if {$steps_left ne {} && [incr steps_left -1] < 0} { return 0 }
        Trial
        set ok [expr {[Clash $kshapes $lshapes $width] eq {}}]
    }
    set compatible($k,$i,$l,$j) $ok
    return $ok
}

proc gentle::route::Fewest {domains assigned} {
    set k {}
    for {set s 0} {$s < [llength $domains]} {incr s} {
        if {[dict exists $assigned $s]} continue
        if {$k eq {} || [llength [lindex $domains $s]] < [llength [lindex $domains $k]]} { set k $s }
    }
    return $k
}

proc gentle::route::AssignNext {options domains assigned edges width margin} {
    variable steps_left
    set count [llength $domains]
    if {[dict size $assigned] == $count} { return $assigned }
    if {$steps_left ne {} && $steps_left < 0} { return {} }
    set k [Fewest $domains $assigned]
    foreach i [lindex $domains $k] {
        set next $domains
        lset next $k [list $i]
        set ok 1
        for {set l 0} {$l < $count} {incr l} {
            if {$l == $k || [dict exists $assigned $l]} continue
            set kept {}
            foreach j [lindex $next $l] {
                if {[Fits $options $k $i $l $j $edges $width $margin]} { lappend kept $j }
                if {$steps_left ne {} && $steps_left < 0} { return {} }
            }
            if {![llength $kept]} { set ok 0; break }
            lset next $l $kept
        }
        if {!$ok} continue
        set result [AssignNext $options $next [dict merge $assigned [dict create $k $i]] $edges $width $margin]
        if {$result ne {}} { return $result }
    }
    return {}
}

# cycle in the vertical constraints
proc gentle::route::Tangled {edges count} {
    set below [dict create]
    foreach e $edges {
        lassign $e upper lower
        dict lappend below $upper $lower
    }
    # colour 1 on the path, 2 done
    set colour [dict create]
    for {set start 0} {$start < $count} {incr start} {
        if {[dict exists $colour $start]} continue
        set stack [list [list $start 0]]
        dict set colour $start 1
        while {[llength $stack]} {
            lassign [lindex $stack end] node next
            set out [expr {[dict exists $below $node] ? [dict get $below $node] : {}}]
            if {$next >= [llength $out]} {
                dict set colour $node 2
                set stack [lrange $stack 0 end-1]
                continue
            }
            lset stack end 1 [expr {$next + 1}]
            set child [lindex $out $next]
            if {[dict exists $colour $child]} {
                if {[dict get $colour $child] == 1} { return 1 }
                continue
            }
            dict set colour $child 1
            lappend stack [list $child 0]
        }
    }
    return 0
}

# other pad places until the constraints hold no cycle, else the first places
proc gentle::route::Untangle {placed terminals lines ports jumpers signal width doglegs} {
    variable untangle_tries
    set keys {}
    set counts {}
    foreach term $placed {
        if {[dict get $term kind] eq "gate" && [dict get $term spots] > 1} {
            lappend keys [dict get $term key]
            lappend counts [dict get $term spots]
        }
    }
    set picks [lrepeat [llength $keys] 0]
    for {set tried 0} {$tried < $untangle_tries} {incr tried} {
        # next set of places
        set k 0
        while {$k < [llength $picks]} {
            lset picks $k [expr {[lindex $picks $k] + 1}]
            if {[lindex $picks $k] < [lindex $counts $k]} break
            lset picks $k 0
            incr k
        }
        if {$k == [llength $picks]} break
        Trial
        set chosen [dict create]
        foreach key $keys pick $picks { dict set chosen $key $pick }
        lassign [Terminals $terminals $lines $ports $jumpers $chosen] - fresh
        set terms $placed
        for {set i 0} {$i < [llength $terms]} {incr i} {
            if {[dict get [lindex $terms $i] kind] eq "gate"} { lset terms $i [lindex $fresh $i] }
        }
        set pins [Pins $signal $terms $ports $width]
        set segments [Segments $signal $terms $pins $doglegs]
        set edges [Constraints $segments $terms $lines]
        if {![Tangled $edges [llength $segments]]} { return [list $terms $pins $segments $edges] }
    }
    set pins [Pins $signal $placed $ports $width]
    set segments [Segments $signal $placed $pins $doglegs]
    return [list $placed $pins $segments [Constraints $segments $placed $lines]]
}
