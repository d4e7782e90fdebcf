proc gentle::route::Rule {name} {
    return [gentle::rule $name]
}

# x and y gaps, negative where they overlap
proc gentle::route::Gaps {a b} {
    lassign $a - - ax0 ay0 ax1 ay1
    lassign $b - - bx0 by0 bx1 by1
    return [list [expr {max($bx0 - $ax1, $ax0 - $bx1)}] [expr {max($by0 - $ay1, $ay0 - $by1)}]]
}

# with same_net_joins, shapes of one net that overlap along an edge are one
# polygon
proc gentle::route::TooClose {a b space same_net_joins} {
    lassign [Gaps $a $b] dx dy
    if {$dx >= $space || $dy >= $space} { return 0 }
    if {$same_net_joins && [lindex $a 1] eq [lindex $b 1]} {
        if {($dx < 0 && $dy <= 0) || ($dx <= 0 && $dy < 0)} { return 0 }
    }
    return 1
}

# a gap filled by the net's other shapes is no notch
proc gentle::route::Bridged {a b shapes} {
    lassign $a layer net ax0 ay0 ax1 ay1
    lassign $b - - bx0 by0 bx1 by1
    set gx0 [expr {min(max($ax0, $bx0), min($ax1, $bx1))}]
    set gx1 [expr {max(max($ax0, $bx0), min($ax1, $bx1))}]
    set gy0 [expr {min(max($ay0, $by0), min($ay1, $by1))}]
    set gy1 [expr {max(max($ay0, $by0), min($ay1, $by1))}]
    if {$gx1 <= $gx0 || $gy1 <= $gy0} { return 0 }
    # a gate line and the poly grown from it are one layer
    set layers [expr {$layer in {gate poly} ? {gate poly} : [list $layer]}]
    set clipped {}
    foreach s $shapes {
        lassign $s l n x0 y0 x1 y1
        if {$l ni $layers || $n ne $net} continue
        set x0 [expr {max($x0, $gx0)}]; set x1 [expr {min($x1, $gx1)}]
        set y0 [expr {max($y0, $gy0)}]; set y1 [expr {min($y1, $gy1)}]
        if {$x1 > $x0 && $y1 > $y0} { lappend clipped [list $x0 $y0 $x1 $y1] }
    }
    return [expr {[UnionArea $clipped] == ($gx1 - $gx0) * ($gy1 - $gy0)}]
}

# first clash of the fresh shapes, or {}
proc gentle::route::Clash {shapes fresh width} {
    set m1 [Rule M1_b]
    set poly [Rule Gat_b]
    set polydiff [Rule Gat_d]
    set contdiff [Rule Cnt_e]
    set via [Rule V1_b]
    set m2 [Rule Mn_b]
    set all [concat $shapes $fresh]
    foreach s $fresh {
        lassign $s layer net x0 y0 x1 y1
        # half a space from the cell sides, for any neighbour to abut
        set edges [list m1 [expr {$m1 / 2}] poly [expr {$poly / 2}] ndiff [expr {[Rule Act_b] / 2}] \
            pdiff [expr {[Rule Act_b] / 2}] via1 [expr {$via / 2}] m2 [expr {$m2 / 2}]]
        if {[dict exists $edges $layer] && !($layer eq "m1" && $net in {VDD VSS} && $x0 == 0 && $x1 == $width)} {
            set edge [dict get $edges $layer]
            if {$x0 < $edge || $x1 > $width - $edge} {
                return [list $s side]
            }
        }
        foreach o $shapes {
            if {$o eq $s} continue
            set olayer [lindex $o 0]
            switch -- $layer,$olayer {
                m1,m1 {
                    if {[TooClose $s $o $m1 1] && !([lindex $o 1] eq $net && [Bridged $s $o $all])} {
                        return [list $s $o]
                    }
                }
                poly,gate - gate,poly - gate,gate - poly,poly {
                    if {[lindex $s 1] ne [lindex $o 1] && [TooClose $s $o $poly 0]} {
                        return [list $s $o]
                    }
                    if {[TooClose $s $o $poly 1] && ![Bridged $s $o $all]} { return [list $s $o] }
                }
                poly,ndiff - poly,pdiff {
                    if {[TooClose $s $o $polydiff 0]} { return [list $s $o] }
                }
                polycont,ndiff - polycont,pdiff {
                    if {[TooClose $s $o $contdiff 0]} { return [list $s $o] }
                }
                via1,via1 {
                    if {[TooClose $s $o $via 0]} { return [list $s $o] }
                }
                m2,m2 {
                    if {[TooClose $s $o $m2 1]} { return [list $s $o] }
                }
            }
        }
    }
    return {}
}

# V1.c, V1.c1, M2.c and M2.c1 are read as the side rule on every side and the
# end rule on one of the two sides at each corner, so only two opposite sides
# may both fall short of the end rule. Returns {via metal reason} or {}.
proc gentle::route::Enclosure {shapes} {
    foreach {metal side end} [list m1 [Rule V1_c] [Rule V1_c1] m2 [Rule Mn_c] [Rule Mn_c1]] {
        foreach via [lsearch -all -inline -index 0 $shapes via1] {
            lassign $via - net x0 y0 x1 y1
            set own {}
            foreach s $shapes {
                lassign $s layer snet sx0 sy0 sx1 sy1
                if {$layer eq $metal && $snet eq $net} { lappend own [list $sx0 $sy0 $sx1 $sy1] }
            }
            if {![Covered $own [list $x0 $y0 $x1 $y1]]} { return [list $via $metal "not covered"] }
            set short {}
            foreach {name strip} [list \
                    left   {[list [expr {$x0 - $d}] $y0 $x0 $y1]} \
                    right  {[list $x1 $y0 [expr {$x1 + $d}] $y1]} \
                    bottom {[list $x0 [expr {$y0 - $d}] $x1 $y0]} \
                    top    {[list $x0 $y1 $x1 [expr {$y1 + $d}]]}] {
                set d $side
                if {![Covered $own [subst $strip]]} { return [list $via $metal "under the side rule on the $name"] }
                set d $end
                if {![Covered $own [subst $strip]]} { lappend short $name }
            }
            if {("left" in $short || "right" in $short) && ("bottom" in $short || "top" in $short)} {
                return [list $via $metal "under the end rule on the [join $short { and }]"]
            }
        }
    }
    return {}
}

proc gentle::route::Covered {rects box} {
    lassign $box bx0 by0 bx1 by1
    set clipped {}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set x0 [expr {max($x0, $bx0)}]; set x1 [expr {min($x1, $bx1)}]
        set y0 [expr {max($y0, $by0)}]; set y1 [expr {min($y1, $by1)}]
        if {$x1 > $x0 && $y1 > $y0} { lappend clipped [list $x0 $y0 $x1 $y1] }
    }
    return [expr {[UnionArea $clipped] == ($bx1 - $bx0) * ($by1 - $by0)}]
}

proc gentle::route::UnionArea {rects} {
    set xs {}
    foreach r $rects {
        lappend xs [lindex $r 0] [lindex $r 2]
    }
    set xs [lsort -integer -unique $xs]
    set area 0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set xa [lindex $xs $i]
        set xb [lindex $xs [expr {$i + 1}]]
        set spans {}
        foreach r $rects {
            lassign $r x0 y0 x1 y1
            if {$x0 <= $xa && $x1 >= $xb} { lappend spans [list $y0 $y1] }
        }
        set covered 0
        set top {}
        foreach sp [lsort -integer -index 0 $spans] {
            lassign $sp y0 y1
            if {$top eq {} || $y0 > $top} {
                incr covered [expr {$y1 - $y0}]
                set top $y1
            } elseif {$y1 > $top} {
                incr covered [expr {$y1 - $top}]
                set top $y1
            }
        }
        incr area [expr {$covered * ($xb - $xa)}]
    }
    return $area
}

# exactly w wide about c, so an odd w sits half a step low rather than being
# drawn short
proc gentle::route::Around {c w} {
    set lo [expr {$c - $w / 2}]
    return [list $lo [expr {$lo + $w}]]
}

proc gentle::route::box {layer net cx cy w h} {
    lassign [Around $cx $w] x0 x1
    lassign [Around $cy $h] y0 y1
    return [list $layer $net $x0 $y0 $x1 $y1]
}
