# a shape is {layer net x0 y0 x1 y1} in internal units (0.005 um); every
# shape the router adds is kept clear of the others by the kit's spacing
# rules, so a placement either routes clean or is rejected

namespace eval gentle::route {
    variable supplies {VDD VSS}
    variable keep 24
}

proc gentle::route::rule {name} {
    return [gentle::rule $name]
}

# separation of two boxes in x and in y; negative where they overlap
proc gentle::route::gaps {a b} {
    lassign $a - - ax0 ay0 ax1 ay1
    lassign $b - - bx0 by0 bx1 by1
    return [list [expr {max($bx0 - $ax1, $ax0 - $bx1)}] [expr {max($by0 - $ay1, $ay0 - $by1)}]]
}

# true where two shapes are closer than space, treating shapes of one net
# that overlap along an edge as one polygon
proc gentle::route::too_close {a b space same_net_joins} {
    lassign [gaps $a $b] dx dy
    if {$dx >= $space || $dy >= $space} { return 0 }
    if {$same_net_joins && [lindex $a 1] eq [lindex $b 1]} {
        if {($dx < 0 && $dy <= 0) || ($dx <= 0 && $dy < 0)} { return 0 }
    }
    return 1
}

# the space between two close shapes of one net, filled by the net's others,
# is no notch
proc gentle::route::bridged {a b shapes} {
    lassign $a layer net ax0 ay0 ax1 ay1
    lassign $b - - bx0 by0 bx1 by1
    set gx0 [expr {min(max($ax0, $bx0), min($ax1, $bx1))}]
    set gx1 [expr {max(max($ax0, $bx0), min($ax1, $bx1))}]
    set gy0 [expr {min(max($ay0, $by0), min($ay1, $by1))}]
    set gy1 [expr {max(max($ay0, $by0), min($ay1, $by1))}]
    if {$gx1 <= $gx0 || $gy1 <= $gy0} { return 0 }
    set clipped {}
    foreach s $shapes {
        lassign $s l n x0 y0 x1 y1
        if {$l ne $layer || $n ne $net} continue
        set x0 [expr {max($x0, $gx0)}]; set x1 [expr {min($x1, $gx1)}]
        set y0 [expr {max($y0, $gy0)}]; set y1 [expr {min($y1, $gy1)}]
        if {$x1 > $x0 && $y1 > $y0} { lappend clipped [list $x0 $y0 $x1 $y1] }
    }
    return [expr {[union_area $clipped] == ($gx1 - $gx0) * ($gy1 - $gy0)}]
}

# the spacing checks the router keeps; returns the first clash or {}
proc gentle::route::clash {shapes fresh width} {
    set m1 [rule M1_b]
    set poly [rule Gat_b]
    set polydiff [rule Gat_d]
    set contdiff [rule Cnt_e]
    set via [rule V1_b]
    set m2 [rule Mn_b]
    foreach s $fresh {
        lassign $s layer net x0 y0 x1 y1
        # clear of the cell sides, so that any neighbour may abut
        set edges [list m1 [expr {$m1 / 2}] poly [expr {$poly / 2}] ndiff [expr {[rule Act_b] / 2}] \
            pdiff [expr {[rule Act_b] / 2}] via1 [expr {$via / 2}] m2 [expr {$m2 / 2}]]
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
                    if {[too_close $s $o $m1 1] && !([lindex $o 1] eq $net && [bridged $s $o $shapes])} {
                        return [list $s $o]
                    }
                }
                poly,gate - gate,poly - gate,gate - poly,poly {
                    if {[lindex $s 1] ne [lindex $o 1] && [too_close $s $o $poly 0]} {
                        return [list $s $o]
                    }
                    if {[too_close $s $o $poly 1] && ![bridged $s $o $shapes]} { return [list $s $o] }
                }
                poly,ndiff - poly,pdiff {
                    if {[too_close $s $o $polydiff 0]} { return [list $s $o] }
                }
                polycont,ndiff - polycont,pdiff {
                    if {[too_close $s $o $contdiff 0]} { return [list $s $o] }
                }
                via1,via1 {
                    if {[too_close $s $o $via 0]} { return [list $s $o] }
                }
                m2,m2 {
                    if {[too_close $s $o $m2 1]} { return [list $s $o] }
                }
            }
        }
    }
    return {}
}

# area of the union of rectangles
proc gentle::route::union_area {rects} {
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

# fixed shapes of a placement: diffusion, gates, diffusion contacts and straps
proc gentle::route::fixed {order gates width uses} {
    lassign [gentle::slice::get nrow] nb nt
    lassign [gentle::slice::get prow] pb pt
    set height [gentle::slice::get height]
    set rail [expr {[gentle::slice::get rail_width] / 2}]
    set shapes [list \
        [list m1 VSS 0 [expr {-$rail}] $width $rail] \
        [list m1 VDD 0 [expr {$height - $rail}] $width [expr {$height + $rail}]]]
    set terminals {}
    set lines {}
    set n [llength $order]
    foreach row {p n} {
        set layer [expr {$row eq "p" ? "pdiff" : "ndiff"}]
        set cont [expr {$row eq "p" ? "pdiffc" : "ndiffc"}]
        for {set i 0} {$i < $n} {incr i} {
            set f [dict get [lindex $order $i] $row]
            if {$f eq {}} continue
            set gx [lindex $gates $i]
            set l [dict get $f l]
            set w [dict get $f w]
            if {$row eq "p"} {
                set y0 [expr {$pt - $w}]; set y1 $pt
            } else {
                set y0 $nb; set y1 [expr {$nb + $w}]
            }
            # left end
            set prev [expr {$i > 0 ? [dict get [lindex $order [expr {$i - 1}]] $row] : {}}]
            if {$prev ne {} && [dict get $prev right] eq [dict get $f left]} {
                # a finger's own diffusion reaches past the shared contact, so that
                # a narrower neighbour keeps its full width up to the contact (Act.c)
                set gp [expr {[lindex $gates [expr {$i - 1}]] + [dict get $prev l]}]
                set xl [expr {($gp + $gx) / 2}]
                if {![gentle::place::internal [dict get $f left] $uses]} {
                    set xl [expr {max($gp + [rule Gat_d], $xl - [rule Cnt_a] / 2 - [rule Cnt_c])}]
                }
            } else {
                set cx1 [expr {$gx - [rule Cnt_f]}]
                set cx0 [expr {$cx1 - [rule Cnt_a]}]
                set xl [expr {$cx0 - [rule Cnt_c]}]
                lappend terminals [list $row [dict get $f left] $cx0 [expr {$y0 + [rule Cnt_c]}] $cx1 [expr {$y1 - [rule Cnt_c]}] $cont]
            }
            # right end
            set next [expr {$i < $n - 1 ? [dict get [lindex $order [expr {$i + 1}]] $row] : {}}]
            if {$next ne {} && [dict get $next left] eq [dict get $f right]} {
                set gn [lindex $gates [expr {$i + 1}]]
                set xr [expr {($gx + $l + $gn) / 2}]
                if {![gentle::place::internal [dict get $f right] $uses]} {
                    set cx0 [expr {$xr - [rule Cnt_a] / 2}]
                    set cx1 [expr {$cx0 + [rule Cnt_a]}]
                    set xr [expr {min($gn - [rule Gat_d], $cx1 + [rule Cnt_c])}]
                    set w2 [dict get $next w]
                    if {$row eq "p"} {
                        set ty0 [expr {$pt - min($w, $w2) + [rule Cnt_c]}]; set ty1 [expr {$pt - [rule Cnt_c]}]
                    } else {
                        set ty0 [expr {$nb + [rule Cnt_c]}]; set ty1 [expr {$nb + min($w, $w2) - [rule Cnt_c]}]
                    }
                    lappend terminals [list $row [dict get $f right] $cx0 $ty0 $cx1 $ty1 $cont]
                }
            } else {
                set cx0 [expr {$gx + $l + [rule Cnt_f]}]
                set cx1 [expr {$cx0 + [rule Cnt_a]}]
                set xr [expr {$cx1 + [rule Cnt_c]}]
                lappend terminals [list $row [dict get $f right] $cx0 [expr {$y0 + [rule Cnt_c]}] $cx1 [expr {$y1 - [rule Cnt_c]}] $cont]
            }
            lappend shapes [list $layer [expr {$row eq "p" ? "pdiff" : "ndiff"}] $xl $y0 $xr $y1]
        }
    }
    # contacts and straps; supply straps run to their rail
    foreach t $terminals {
        lassign $t row net x0 y0 x1 y1 cont
        if {$y1 - $y0 < [rule Cnt_a]} {
            error "route: contact on $net is [gentle::slice::um [expr {$y1 - $y0}]] um tall, under Cnt_a"
        }
        lappend shapes [list $cont $net $x0 $y0 $x1 $y1]
        set sy0 [expr {$y0 - [rule M1_c1]}]
        set sy1 [expr {$y1 + [rule M1_c1]}]
        if {$net eq "VDD"} { set sy1 $height }
        if {$net eq "VSS"} { set sy0 0 }
        if {$net eq "VDD" && $row eq "n" || $net eq "VSS" && $row eq "p"} {
            error "route: $net reaches the [expr {$row eq "p" ? "P" : "N"}] row; a crossed supply is not built"
        }
        lappend shapes [list m1 $net $x0 $sy0 $x1 $sy1]
    }
    # gate lines over the fingers of each column
    for {set i 0} {$i < $n} {incr i} {
        set col [lindex $order $i]
        set gx [lindex $gates $i]
        set p [dict get $col p]
        set q [dict get $col n]
        if {$p ne {} && $q ne {} && [dict get $p gate] ne [dict get $q gate]} {
            error "route: split gate columns are not built yet"
        }
        set f [expr {$p ne {} ? $p : $q}]
        set l [dict get $f l]
        if {$q ne {}} {
            set y0 [expr {$nb - [rule Gat_c]}]
            set top [expr {$nb + [dict get $q w] + [rule Gat_c]}]
        } else {
            set y0 [expr {$pt - [dict get $p w] - [rule Gat_c]}]
            set top $y0
        }
        if {$p ne {}} {
            set y1 [expr {$pt + [rule Gat_c]}]
        } else {
            set y1 $top
        }
        lappend lines [list $i [dict get $f gate] $gx $y0 [expr {$gx + $l}] $y1]
        lappend shapes [list gate [dict get $f gate] $gx $y0 [expr {$gx + $l}] $y1]
    }
    return [list $shapes $terminals $lines]
}

# trunk heights: the template's tracks, then halves, quarters, thirds and sixths of a track
proc gentle::route::heights {} {
    set tracks [gentle::slice::get tracks]
    set pitch [gentle::slice::get track_pitch]
    set lo [lindex $tracks 0]
    set hi [lindex $tracks end]
    set result $tracks
    foreach k {2 4 3 6} {
        set sub [expr {$pitch / $k}]
        for {set y $lo} {$y <= $hi} {incr y $sub} {
            if {$y ni $result} { lappend result $y }
        }
    }
    return $result
}

# shapes of one net routed on a trunk at y
proc gentle::route::net_shapes {net y straps runs choice pin} {
    set lo [expr {$y - [rule M1_a] / 2}]
    set hi [expr {$lo + [rule M1_a]}]
    set shapes {}
    set xs {}
    foreach s $straps {
        lassign $s - - x0 y0 x1 y1
        lappend shapes [list m1 $net $x0 [expr {min($y0, $lo)}] $x1 [expr {max($y1, $hi)}]]
        lappend xs $x0 $x1
    }
    set ca [rule Cnt_a]
    set pad [expr {$ca / 2 + [rule Cnt_d]}]
    foreach run $runs offset $choice {
        lassign $offset gate shift across
        lassign $gate - - gx0 - gx1 -
        set cx [expr {($gx0 + $gx1) / 2 + $shift}]
        # poly pad, and a bar over every gate of the run
        set first [lindex $run 0]
        set last [lindex $run end]
        lappend shapes [list poly $net [expr {min($cx - $pad, [lindex $first 2])}] [expr {$y - $pad}] \
            [expr {max($cx + $pad, [lindex $last 4])}] [expr {$y + $pad}]]
        lappend shapes [list polycont $net [expr {$cx - $ca / 2}] [expr {$y - $ca / 2}] [expr {$cx + $ca / 2}] [expr {$y + $ca / 2}]]
        # the landing's endcaps lie along the trunk, or across it
        set along [expr {$across ? 0 : [rule M1_c1]}]
        set lx0 [expr {$cx - $ca / 2 - $along}]
        set lx1 [expr {$cx + $ca / 2 + $along}]
        set ly [expr {$ca / 2 + [rule M1_c1] - $along}]
        lappend shapes [list m1 $net $lx0 [expr {$y - $ly}] $lx1 [expr {$y + $ly}]]
        lappend xs $lx0 $lx1
    }
    if {$pin ne {}} {
        set va [rule V1_a]
        set vx0 [expr {$pin - $va / 2 - [rule V1_c1]}]
        set vx1 [expr {$pin + $va / 2 + [rule V1_c1]}]
        lappend shapes [list via1 $net [expr {$pin - $va / 2}] [expr {$y - $va / 2}] [expr {$pin + $va / 2}] [expr {$y + $va / 2}]]
        lappend shapes [list m1 $net $vx0 [expr {$y - $va / 2 - [rule V1_c]}] $vx1 [expr {$y + $va / 2 + [rule V1_c]}]]
        lappend xs $vx0 $vx1
        lappend shapes [pin_shape $net $pin $y]
    }
    if {[llength $xs] > 2} {
        set xs [lsort -integer $xs]
        lappend shapes [list m1 $net [lindex $xs 0] $lo [lindex $xs end] $hi]
    }
    return $shapes
}

# the Metal2 pin: long enough for Mn_d, kept off the top and bottom edges
proc gentle::route::pin_shape {net x y} {
    set height [gentle::slice::get height]
    set w [rule Mn_a]
    set length [expr {max(([rule Mn_d] + $w - 1) / $w, [rule V1_a] + 2 * [rule Mn_c])}]
    set length [expr {max($length, [gentle::slice::get track_pitch] * 2)}]
    set length [expr {($length + 1) / 2 * 2}]
    set margin [expr {([rule Mn_b] + 1) / 2}]
    set y0 [expr {$y - $length / 2}]
    set y1 [expr {$y + $length / 2}]
    if {$y0 < $margin} { set y1 [expr {$y1 + $margin - $y0}]; set y0 $margin }
    if {$y1 > $height - $margin} { set y0 [expr {$y0 - ($y1 - $height + $margin)}]; set y1 [expr {$height - $margin}] }
    return [list m2 $net [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1]
}

# gates of one net that no other gate separates can share one poly bar
proc gentle::route::runs {lines net} {
    set runs {}
    set current {}
    foreach line $lines {
        if {[lindex $line 1] eq $net} {
            lappend current $line
        } elseif {[llength $current]} {
            lappend runs $current
            set current {}
        }
    }
    if {[llength $current]} { lappend runs $current }
    return $runs
}

# every way to contact each run: which gate, and the pad centred or pushed aside
proc gentle::route::choices {runs} {
    set result {{}}
    foreach run $runs {
        set options {}
        foreach line $run {
            lassign $line - - gx0 - gx1 -
            # centred, flush with one gate edge, or out to the gate's centre line
            set pad [expr {[rule Cnt_a] / 2 + [rule Cnt_d]}]
            set flush [expr {$pad - ($gx1 - $gx0) / 2}]
            set shifts [list 0]
            foreach k [lsort -integer -unique [list $flush [expr {($flush + $pad) / 2}] $pad]] {
                lappend shifts [expr {-$k}] $k
            }
            foreach s $shifts {
                lappend options [list $line $s 0] [list $line $s 1]
            }
        }
        set next {}
        foreach r $result {
            foreach o $options {
                lappend next [concat $r [list $o]]
            }
        }
        set result $next
    }
    return $result
}

# route one placement; returns {shapes report} or raises "route: ..." on failure
proc gentle::route::route {order gates sites ports uses {tries 20000}} {
    variable supplies
    set width [expr {$sites * [gentle::slice::get site]}]
    lassign [fixed $order $gates $width $uses] shapes terminals lines
    foreach s $shapes {
        if {[set c [clash [lsearch -all -inline -not -exact $shapes $s] [list $s] $width]] ne {}} {
            error "route: placement clash [lindex $c 1] with $s"
        }
    }
    set nets {}
    foreach t $terminals { lappend nets [lindex $t 1] }
    foreach l $lines { lappend nets [lindex $l 1] }
    foreach p $ports { if {$p ni $supplies} { lappend nets $p } }
    set nets [lsort -unique $nets]
    set signal {}
    foreach net $nets {
        if {$net ni $supplies} { lappend signal $net }
    }
    # nets with the most terminals go first
    set weighted {}
    foreach net $signal {
        set k 0
        foreach t $terminals { if {[lindex $t 1] eq $net} { incr k } }
        foreach l $lines { if {[lindex $l 1] eq $net} { incr k } }
        lappend weighted [list $net $k]
    }
    set signal {}
    foreach pair [lsort -integer -decreasing -index 1 $weighted] { lappend signal [lindex $pair 0] }

    variable budget $tries
    set result [place_nets $signal $shapes $terminals $lines $ports $width]
    if {$result eq {}} {
        error "route: no clean route for [llength $signal] nets in $sites sites"
    }
    return $result
}

proc gentle::route::pins_free {shapes width} {
    set site [gentle::slice::get site]
    set offset [gentle::slice::get pin_offset]
    set used {}
    foreach s $shapes {
        if {[lindex $s 0] eq "via1"} {
            lappend used [expr {([lindex $s 2] + [lindex $s 4]) / 2}]
        }
    }
    set free {}
    for {set x $offset} {$x < $width} {incr x $site} {
        if {$x ni $used} { lappend free $x }
    }
    return $free
}

# depth-first over nets; each net keeps its first clean options
proc gentle::route::place_nets {nets shapes terminals lines ports width} {
    variable budget
    variable keep
    if {[llength $nets] == 0} {
        return [list $shapes {}]
    }
    set net [lindex $nets 0]
    set rest [lrange $nets 1 end]
    set straps {}
    foreach t $terminals {
        if {[lindex $t 1] eq $net} {
            foreach s $shapes {
                lassign $s layer snet x0 y0 x1 y1
                if {$layer eq "m1" && $snet eq $net && $x0 == [lindex $t 2] && $x1 == [lindex $t 4]} {
                    lappend straps $s
                }
            }
        }
    }
    set runs [runs $lines $net]
    set pins [expr {$net in $ports ? [pins_free $shapes $width] : {{}}}]
    if {[llength $runs] == 0 && [llength $straps] <= 1 && $net ni $ports} {
        return [place_nets $rest $shapes $terminals $lines $ports $width]
    }
    set base $shapes
    foreach s $straps { set base [lsearch -all -inline -not -exact $base $s] }
    set options {}
    foreach y [heights] {
        set here 0
        foreach choice [choices $runs] {
            # nearest pin columns first
            set xs {}
            foreach s $straps { lappend xs [lindex $s 2] }
            foreach c $choice { lappend xs [lindex $c 0 2] }
            set mid [expr {[llength $xs] ? ([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2 : $width / 2}]
            set ordered {}
            foreach p $pins {
                lappend ordered [list $p [expr {$p eq {} ? 0 : abs($p - $mid)}]]
            }
            foreach pair [lsort -integer -index 1 $ordered] {
                if {[incr budget -1] < 0} { return {} }
                set pin [lindex $pair 0]
                set fresh [net_shapes $net $y $straps $runs $choice $pin]
                set grown [grow_lines $base $lines $runs $choice $y]
                set trial [concat [lindex $grown 0] $fresh]
                if {[clash $trial [concat $fresh [lindex $grown 1]] $width] ne {}} continue
                set fresh [fill_area $net $trial $fresh $width]
                if {$fresh eq {}} continue
                lappend options [list [concat [lindex $grown 0] $fresh] [list $net $y $pin]]
                incr here
                break
            }
            # a few options at each height, so that the next nets see variety
            if {$here >= 2 || [llength $options] >= $keep} break
        }
        if {[llength $options] >= $keep} break
    }
    foreach option $options {
        lassign $option trial summary
        set done [place_nets $rest $trial $terminals $lines $ports $width]
        if {$done ne {}} {
            lassign $done all report
            return [list $all [concat [list $summary] $report]]
        }
    }
    return {}
}

# extend gate lines of a net so that they meet its pad at y
proc gentle::route::grow_lines {shapes lines runs choice y} {
    set pad [expr {[rule Cnt_a] / 2 + [rule Cnt_d]}]
    set grown {}
    foreach run $runs {
        foreach line $run {
            lassign $line - net x0 y0 x1 y1
            if {$y - $pad < $y0} {
                lappend grown [list poly $net $x0 [expr {$y - $pad}] $x1 $y0]
            }
            if {$y + $pad > $y1} {
                lappend grown [list poly $net $x0 $y1 $x1 [expr {$y + $pad}]]
            }
        }
    }
    return [list [concat $shapes $grown] $grown]
}

# a net's Metal1 must cover M1_d; lengthen one of its new shapes where it does not
proc gentle::route::fill_area {net shapes fresh width} {
    set rects {}
    foreach s $shapes {
        if {[lindex $s 0] eq "m1" && [lindex $s 1] eq $net} {
            lappend rects [lrange $s 2 5]
        }
    }
    set short [expr {[rule M1_d] - [union_area $rects]}]
    if {$short <= 0} { return $fresh }
    foreach s [lreverse $fresh] {
        lassign $s layer - x0 y0 x1 y1
        if {$layer ne "m1"} continue
        set others [lsearch -all -inline -not -exact $shapes $s]
        set dx [expr {($short + ($y1 - $y0) - 1) / ($y1 - $y0)}]
        set dy [expr {($short + ($x1 - $x0) - 1) / ($x1 - $x0)}]
        set dx [expr {$dx + $dx % 2}]
        set dy [expr {$dy + $dy % 2}]
        foreach grown [list \
            [list m1 $net $x0 $y0 [expr {$x1 + $dx}] $y1] \
            [list m1 $net [expr {$x0 - $dx}] $y0 $x1 $y1] \
            [list m1 $net [expr {$x0 - $dx / 2}] $y0 [expr {$x1 + $dx / 2}] $y1] \
            [list m1 $net $x0 $y0 $x1 [expr {$y1 + $dy}]] \
            [list m1 $net $x0 [expr {$y0 - $dy}] $x1 $y1] \
            [list m1 $net $x0 [expr {$y0 - $dy / 2}] $x1 [expr {$y1 + $dy / 2}]]] {
            if {[clash [concat $others [list $grown]] [list $grown] $width] eq {}} {
                return [concat [lsearch -all -inline -not -exact $fresh $s] [list $grown]]
            }
        }
    }
    return {}
}
