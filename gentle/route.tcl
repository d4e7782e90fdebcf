# a shape is {layer net x0 y0 x1 y1} in internal units (0.005 um); every
# shape the router adds is kept clear of the others by the kit's spacing
# rules, so a placement either routes clean or is rejected

namespace eval gentle::route {
    variable supplies {VDD VSS}
    # the routing trials of a whole cell: `allow` states the count, `trial`
    # spends one for every height or place of a segment or a jumper that is
    # tried against the cell
    variable allowance {}
    variable spent 0
    # the count stated for one cell
    variable cell_trials 400000
    # sets of gate pad places tried against a cycle of vertical constraints
    variable untangle_tries 243
    # the ways of routing one placement, in turn, each as doglegs, jumpers,
    # top down, search (fill, choice or moves) and short supply contacts
    variable variants {0 0 1 fill 0  0 0 0 fill 0  1 0 1 fill 0  1 0 0 fill 0
            0 1 1 fill 0  0 1 0 fill 0  1 1 1 fill 0  1 1 0 fill 0  1 0 1 choice 0  1 1 1 choice 0
            1 0 1 choice 1  1 0 1 moves 1}
    # trials of one choice search that moves pads and pins, and those it
    # has left; none bound the other searches
    variable move_trials 10000
    variable remaining {}
}

proc gentle::route::allow {count} {
    variable allowance
    variable spent
    if {![string is integer -strict $count] || $count < 1} {
        error "route: the routing trial count must be a whole number of at least 1: $count"
    }
    set allowance $count
    set spent 0
}

proc gentle::route::trial {} {
    variable allowance
    variable spent
    if {$allowance ne {} && $spent >= $allowance} {
        throw {GENTLE TRIALS} "route: all $allowance routing trials of the cell are spent"
    }
    incr spent
}

# rethrow the stop for a spent count through a catch that tries the next
# variant or candidate
proc gentle::route::spent_stop {options} {
    return [expr {[dict exists $options -errorcode] && [dict get $options -errorcode] eq {GENTLE TRIALS}}]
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
    set all [concat $shapes $fresh]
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
                    if {[too_close $s $o $m1 1] && !([lindex $o 1] eq $net && [bridged $s $o $all])} {
                        return [list $s $o]
                    }
                }
                poly,gate - gate,poly - gate,gate - poly,poly {
                    if {[lindex $s 1] ne [lindex $o 1] && [too_close $s $o $poly 0]} {
                        return [list $s $o]
                    }
                    if {[too_close $s $o $poly 1] && ![bridged $s $o $all]} { return [list $s $o] }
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

# the first Via1 that its net's Metal1 or Metal2 does not enclose as the
# kit's V1.c, V1.c1, M2.c and M2.c1 read: the side rule on every side, and
# the end rule on one of each two sides that meet at a corner, so that only
# two opposite sides may both fall short of it. Returns {via metal reason} or {}
proc gentle::route::enclosure {shapes} {
    foreach {metal side end} [list m1 [rule V1_c] [rule V1_c1] m2 [rule Mn_c] [rule Mn_c1]] {
        foreach via [lsearch -all -inline -index 0 $shapes via1] {
            lassign $via - net x0 y0 x1 y1
            set own {}
            foreach s $shapes {
                lassign $s layer snet sx0 sy0 sx1 sy1
                if {$layer eq $metal && $snet eq $net} { lappend own [list $sx0 $sy0 $sx1 $sy1] }
            }
            if {![covered $own [list $x0 $y0 $x1 $y1]]} { return [list $via $metal "not covered"] }
            set short {}
            foreach {name strip} [list \
                    left   {[list [expr {$x0 - $d}] $y0 $x0 $y1]} \
                    right  {[list $x1 $y0 [expr {$x1 + $d}] $y1]} \
                    bottom {[list $x0 [expr {$y0 - $d}] $x1 $y0]} \
                    top    {[list $x0 $y1 $x1 [expr {$y1 + $d}]]}] {
                set d $side
                if {![covered $own [subst $strip]]} { return [list $via $metal "under the side rule on the $name"] }
                set d $end
                if {![covered $own [subst $strip]]} { lappend short $name }
            }
            if {("left" in $short || "right" in $short) && ("bottom" in $short || "top" in $short)} {
                return [list $via $metal "under the end rule on the [join $short { and }]"]
            }
        }
    }
    return {}
}

# whether rectangles cover a box wholly
proc gentle::route::covered {rects box} {
    lassign $box bx0 by0 bx1 by1
    set clipped {}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set x0 [expr {max($x0, $bx0)}]; set x1 [expr {min($x1, $bx1)}]
        set y0 [expr {max($y0, $by0)}]; set y1 [expr {min($y1, $by1)}]
        if {$x1 > $x0 && $y1 > $y0} { lappend clipped [list $x0 $y0 $x1 $y1] }
    }
    return [expr {[union_area $clipped] == ($bx1 - $bx0) * ($by1 - $by0)}]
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

# a shape of width w about centre c, exactly w wide: an odd w sits half a
# step low rather than being drawn short
proc gentle::route::around {c w} {
    set lo [expr {$c - $w / 2}]
    return [list $lo [expr {$lo + $w}]]
}

proc gentle::route::box {layer net cx cy w h} {
    lassign [around $cx $w] x0 x1
    lassign [around $cy $h] y0 y1
    return [list $layer $net $x0 $y0 $x1 $y1]
}

# fixed shapes of a placement: diffusion, gates, diffusion contacts and straps.
# With a trim, each signal contact tall enough to keep Cnt_a gives up that
# much at its channel end, which leaves a gate pad beside it the room to sit
# one height further out. With short supplies, each supply contact keeps only
# Cnt_a at its rail end, so that trunks can run in the row between it and
# the channel, as the kit's cells run them
proc gentle::route::fixed {order gates width uses {trim 0} {short 0}} {
    variable supplies
    lassign [gentle::slice::get nrow] nb nt
    lassign [gentle::slice::get prow] pb pt
    set height [gentle::slice::get height]
    set rail [gentle::slice::get rail_width]
    set shapes [list \
        [box m1 VSS [expr {$width / 2}] 0 $width $rail] \
        [box m1 VDD [expr {$width / 2}] $height $width $rail]]
    set ca [rule Cnt_a]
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
                    lassign [around [expr {($gp + $gx) / 2}] $ca] cx0 cx1
                    set xl [expr {max($gp + [rule Gat_d], $cx0 - [rule Cnt_c])}]
                }
            } else {
                set cx1 [expr {$gx - [rule Cnt_f]}]
                set cx0 [expr {$cx1 - $ca}]
                set xl [expr {$cx0 - [rule Cnt_c]}]
                lappend terminals [list $row [dict get $f left] $cx0 [expr {$y0 + [rule Cnt_c]}] $cx1 [expr {$y1 - [rule Cnt_c]}] $cont]
            }
            # right end
            set next [expr {$i < $n - 1 ? [dict get [lindex $order [expr {$i + 1}]] $row] : {}}]
            if {$next ne {} && [dict get $next left] eq [dict get $f right]} {
                set gn [lindex $gates [expr {$i + 1}]]
                set xr [expr {($gx + $l + $gn) / 2}]
                if {![gentle::place::internal [dict get $f right] $uses]} {
                    lassign [around $xr $ca] cx0 cx1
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
                set cx1 [expr {$cx0 + $ca}]
                set xr [expr {$cx1 + [rule Cnt_c]}]
                lappend terminals [list $row [dict get $f right] $cx0 [expr {$y0 + [rule Cnt_c]}] $cx1 [expr {$y1 - [rule Cnt_c]}] $cont]
            }
            lappend shapes [list $layer [expr {$row eq "p" ? "pdiff" : "ndiff"}] $xl $y0 $xr $y1]
        }
    }

    if {$trim || $short} {
        set trimmed {}
        foreach t $terminals {
            lassign $t row net x0 y0 x1 y1 cont
            if {$net in $supplies} {
                set cut [expr {$short ? $y1 - $y0 - $ca : 0}]
            } else {
                set cut $trim
            }
            if {$cut > 0 && $y1 - $y0 - $cut >= $ca} {
                if {$row eq "p"} { incr y0 $cut } else { incr y1 -$cut }
            }
            lappend trimmed [list $row $net $x0 $y0 $x1 $y1 $cont]
        }
        set terminals $trimmed
    }

    # contacts and straps; supply straps run to their rail
    foreach t $terminals {
        lassign $t row net x0 y0 x1 y1 cont
        if {$y1 - $y0 < $ca} {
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

    # gate lines; a column whose rows have different gates gets two
    # segments with a cut between them
    for {set i 0} {$i < $n} {incr i} {
        set col [lindex $order $i]
        set gx [lindex $gates $i]
        set p [dict get $col p]
        set q [dict get $col n]
        set segments {}
        if {$p ne {} && $q ne {} && [dict get $p gate] eq [dict get $q gate]} {
            lappend segments [list both $p [expr {$nb - [rule Gat_c]}] [expr {$pt + [rule Gat_c]}]]
        } else {
            if {$p ne {}} {
                lappend segments [list p $p [expr {$pt - [dict get $p w] - [rule Gat_c]}] [expr {$pt + [rule Gat_c]}]]
            }
            if {$q ne {}} {
                lappend segments [list n $q [expr {$nb - [rule Gat_c]}] [expr {$nb + [dict get $q w] + [rule Gat_c]}]]
            }
        }
        foreach s $segments {
            lassign $s side f y0 y1
            set net [dict get $f gate]
            set x1 [expr {$gx + [dict get $f l]}]
            lappend lines [list $i $net $gx $y0 $x1 $y1 $side]
            lappend shapes [list gate $net $gx $y0 $x1 $y1]
        }
    }
    return [list $shapes $terminals $lines]
}

# gates of one net on one side of adjacent columns share one poly bar
proc gentle::route::runs {lines net} {
    set runs {}
    foreach side {both p n} {
        set current {}
        set last -2
        foreach line [lsort -integer -index 0 $lines] {
            lassign $line i lnet - - - - lside
            if {$lnet ne $net || $lside ne $side} continue
            if {$i != $last + 1 && [llength $current]} {
                lappend runs $current
                set current {}
            }
            lappend current $line
            set last $i
        }
        if {[llength $current]} { lappend runs $current }
    }
    return $runs
}

# the places for the pad of a gate run, each {line centre across}. The pad
# is kept Gat_b from every other net's gate line beside it. The first place
# keeps its Metal1 landing off the signal contacts of other nets in both
# rows where it can; where none does, the places that clear every other
# net's contact of one row follow it, because a trunk that passes the other
# row's straps can still take that side of them. With every, the other
# places follow, for trunks that run in the rows and leave the contacts'
# sides free
proc gentle::route::pad_sites {run lines terminals {every 0}} {
    variable supplies
    set pad [expr {[rule Cnt_a] + 2 * [rule Cnt_d]}]
    set landing [expr {[rule Cnt_a] + 2 * [rule M1_c1]}]
    set space [rule Gat_b]
    set net [lindex $run 0 1]
    set spots {}
    foreach line $run {
        lassign $line i - gx0 - gx1 -
        set centre [expr {($gx0 + $gx1) / 2}]
        set room_left 1000000
        set room_right 1000000
        foreach other $lines {
            lassign $other - onet ox0 - ox1 -
            if {$onet eq $net} continue
            if {$ox1 <= $gx0} { set room_left [expr {min($room_left, $gx0 - $ox1)}] }
            if {$ox0 >= $gx1} { set room_right [expr {min($room_right, $ox0 - $gx1)}] }
        }
        # centred, flush with one gate edge, or out to the gate's centre line
        set flush [expr {$pad / 2 - ($gx1 - $gx0) / 2}]
        set half [expr {$pad / 2}]
        foreach shift [list 0 [expr {-$flush}] $flush [expr {-$half}] $half] {
            set cx [expr {$centre + $shift}]
            lassign [around $cx $pad] px0 px1
            if {$gx0 - $px0 + $space > $room_left || $px1 - $gx1 + $space > $room_right} continue
            # the landing's endcaps lie along the trunk, or across it
            foreach across {0 1} {
                lassign [around $cx [expr {$across ? [rule Cnt_a] : $landing}]] lx0 lx1
                set clearance [dict create p 1000000 n 1000000]
                foreach t $terminals {
                    lassign $t row tnet tx0 - tx1 -
                    if {$tnet eq $net || $tnet in $supplies} continue
                    dict set clearance $row [expr {min([dict get $clearance $row], max($tx0 - $lx1, $lx0 - $tx1))}]
                }
                lappend spots [list [list $line $cx $across] [dict get $clearance p] [dict get $clearance n]]
            }
        }
    }
    if {![llength $spots]} { return {} }

    # clear of both rows, else the greatest least clearance
    set clear [rule M1_b]
    set result {}
    set first {}
    set best {}
    foreach spot $spots {
        lassign $spot place p n
        if {min($p, $n) >= $clear} { set result [list $place]; break }
        if {$best eq {} || min($p, $n) > $best} { set first $place; set best [expr {min($p, $n)}] }
    }
    if {![llength $result]} {
        set result [list $first]
        foreach index {2 1} {
            foreach spot $spots {
                if {[lindex $spot $index] >= $clear} {
                    if {[lindex $spot 0] ni $result} { lappend result [lindex $spot 0] }
                    break
                }
            }
        }
    }
    if {$every} {
        foreach spot $spots {
            if {[lindex $spot 0] ni $result} { lappend result [lindex $spot 0] }
        }
    }
    return $result
}

# Metal1 reach of a terminal along a trunk: x0 x1
proc gentle::route::reach {term} {
    return [list [dict get $term x0] [dict get $term x1]]
}

# terminals of every signal net: diffusion contacts, links of a P and an N
# contact at one place, gate runs and pins
proc gentle::route::terminals {terminals lines ports jumpers_everywhere {picks {}} {every 0}} {
    variable supplies
    set terms {}
    set nets {}
    foreach t $terminals { lappend nets [lindex $t 1] }
    foreach l $lines { lappend nets [lindex $l 1] }
    foreach p $ports { lappend nets $p }
    set nets [lsort -unique $nets]
    set signal {}
    foreach net $nets { if {$net ni $supplies} { lappend signal $net } }

    foreach net $signal {
        set ps {}
        set ns {}
        foreach t $terminals {
            lassign $t row tnet x0 y0 x1 y1
            if {$tnet ne $net} continue
            if {$row eq "p"} { lappend ps $t } else { lappend ns $t }
        }
        foreach t $ps {
            lassign $t - - x0 y0 x1 y1
            set partner [lsearch -inline -index 2 $ns $x0]
            if {$partner ne {} && [lindex $partner 4] == $x1} {
                set ns [lsearch -all -inline -not -exact $ns $partner]
                lappend terms [dict create kind link net $net x0 $x0 x1 $x1 \
                    top [lrange $t 2 5] bottom [lrange $partner 2 5]]
            } else {
                lappend terms [dict create kind diff row p net $net x0 $x0 x1 $x1 box [lrange $t 2 5]]
            }
        }
        foreach t $ns {
            lassign $t - - x0 y0 x1 y1
            lappend terms [dict create kind diff row n net $net x0 $x0 x1 $x1 box [lrange $t 2 5]]
        }
        foreach run [runs $lines $net] {
            set spots [pad_sites $run $lines $terminals $every]
            if {![llength $spots]} {
                error "route: no room for a gate contact on $net"
            }
            set key [list $net [lindex $run 0 0] [lindex $run 0 6]]
            set pick [expr {[dict exists $picks $key] ? [dict get $picks $key] : 0}]
            lassign [lindex $spots $pick] line centre across
            set landing [expr {$across ? [rule Cnt_a] : [rule Cnt_a] + 2 * [rule M1_c1]}]
            lassign [around $centre $landing] x0 x1
            set term [dict create kind gate net $net side [lindex $run 0 6] run $run line $line \
                centre $centre across $across x0 $x0 x1 $x1 key $key spots [llength $spots]]
            if {$every} { dict set term places $spots }
            lappend terms $term
        }
    }

    # a link that another net must pass becomes a Metal2 jumper, because a
    # Metal1 link would cut every trunk that crosses it
    set extents [dict create]
    foreach term $terms {
        set net [dict get $term net]
        lassign [reach $term] x0 x1
        if {[dict exists $extents $net]} {
            lassign [dict get $extents $net] lo hi
            dict set extents $net [list [expr {min($lo, $x0)}] [expr {max($hi, $x1)}]]
        } else {
            dict set extents $net [list $x0 $x1]
        }
    }
    set result {}
    foreach term $terms {
        if {[dict get $term kind] eq "link"} {
            set crossed $jumpers_everywhere
            dict for {other span} $extents {
                if {$other eq [dict get $term net]} continue
                lassign $span lo hi
                if {$lo < [dict get $term x0] && $hi > [dict get $term x1]} { set crossed 1 }
            }
            if {$crossed} {
                dict set term kind jump
                dict set term pin 0
            }
        }
        lappend result $term
    }
    return [list $signal $result]
}

# the shapes of a jumper: a Via1 on each contact at x, at the heights
# given, and Metal2 between them, run up column x where that differs, with
# a stub from each via to it
proc gentle::route::jumper_shapes {net x ty by {column {}}} {
    if {$column eq {}} { set column $x }
    set va [rule V1_a]
    set shapes {}
    foreach y [list $ty $by] {
        lappend shapes [box via1 $net $x $y $va $va]
        lappend shapes [box m1 $net $x $y [expr {$va + 2 * [rule V1_c]}] [expr {$va + 2 * [rule V1_c1]}]]
    }
    set mw [expr {max([rule Mn_a], $va + 2 * [rule Mn_c])}]
    lassign [around $by $va] ylo -
    lassign [around $ty $va] - yhi
    set ylo [expr {$ylo - [rule Mn_c1]}]
    set yhi [expr {$yhi + [rule Mn_c1]}]
    lassign [around $column $mw] x0 x1
    lappend shapes [list m2 $net $x0 $ylo $x1 $yhi]
    if {$column != $x} {
        lassign [around $x [expr {$va + 2 * [rule Mn_c1]}]] vx0 vx1
        set sx0 [expr {min($x0, $vx0)}]
        set sx1 [expr {max($x1, $vx1)}]
        set tall [expr {$va + 2 * [rule Mn_c]}]
        lassign [around $by $tall] b0 b1
        lassign [around $ty $tall] t0 t1
        lappend shapes [list m2 $net $sx0 [expr {min($b0, $ylo)}] $sx1 $b1]
        lappend shapes [list m2 $net $sx0 $t0 $sx1 [expr {max($t1, $yhi)}]]
    }
    return $shapes
}

# place every jumper: on a pin column where its Via1 landings still meet the
# contacts, so that it takes one Metal2 column and a port's jumper is its
# pin; else with its vias on the contacts and Metal2 stubs out to a column;
# each Via1 sits at the middle or an end of its contact. The jumpers are
# chosen together, by a search bounded by a count
proc gentle::route::place_jumpers {terms base ports width} {
    set va [rule V1_a]
    set land [expr {$va + 2 * [rule V1_c]}]
    set tall [expr {$va + 2 * [rule V1_c1]}]
    set site [gentle::slice::get site]
    set offset [gentle::slice::get pin_offset]
    set choices {}
    set index 0
    foreach term $terms {
        if {[dict get $term kind] ne "jump"} {
            incr index
            continue
        }
        set net [dict get $term net]
        set cx [expr {([dict get $term x0] + [dict get $term x1]) / 2}]
        set xs {}
        set near {}
        set columns {}
        for {set x $offset} {$x < $width} {incr x $site} {
            lassign [around $x $land] lx0 lx1
            if {$lx0 <= [dict get $term x1] && $lx1 >= [dict get $term x0]} {
                lappend near [list $x [expr {abs($x - $cx)}]]
            }
            lappend columns [list $x [expr {abs($x - $cx)}]]
        }
        foreach n [lsort -integer -index 1 $near] { lappend xs [list [lindex $n 0] [expr {$net in $ports}] {}] }
        foreach n [lrange [lsort -integer -index 1 $columns] 0 1] {
            lappend xs [list $cx [expr {$net in $ports}] [lindex $n 0]]
        }
        lappend xs [list $cx 0 {}]
        lassign [dict get $term top] - ty0 - ty1
        lassign [dict get $term bottom] - by0 - by1
        set tys [lsort -unique -integer [list [expr {($ty0 + $ty1) / 2}] [expr {$ty1 + [rule M1_c1] - $tall / 2}] \
            [expr {$ty0 - [rule M1_c1] + $tall / 2}]]]
        set bys [lsort -unique -integer [list [expr {($by0 + $by1) / 2}] [expr {$by0 - [rule M1_c1] + $tall / 2}] \
            [expr {$by1 + [rule M1_c1] - $tall / 2}]]]
        set options {}
        set heights {}
        foreach ty $tys { foreach by $bys { lappend heights [list $ty $by [expr {abs($ty - ($ty0 + $ty1) / 2) + abs($by - ($by0 + $by1) / 2)}]] } }
        set heights [lsort -integer -index 2 $heights]
        foreach option $xs {
            lassign $option x pin column
            foreach pair $heights {
                lassign $pair ty by
                trial
                set fresh [jumper_shapes $net $x $ty $by $column]
                if {[clash $base $fresh $width] ne {}} continue
                # a trunk meets the jumper beside a via, or through a Via1 on
                # its Metal2 column, so it reaches both
                set reach [expr {$va + 2 * [rule V1_c1]}]
                lassign [around $x $reach] x0 x1
                if {$column ne {}} {
                    lassign [around $column $reach] c0 c1
                    set x0 [expr {min($x0, $c0)}]
                    set x1 [expr {max($x1, $c1)}]
                }
                set placed $term
                dict set placed centre $x
                dict set placed column [expr {$column eq {} ? $x : $column}]
                dict set placed vias [list $ty $by]
                dict set placed pin $pin
                dict set placed x0 $x0
                dict set placed x1 $x1
                lappend options [list $placed $fresh]
            }
        }
        if {![llength $options]} {
            error "route: no clear place for the jumper of $net"
        }
        lappend choices [list $index $options $cx]
        incr index
    }
    if {![llength $choices]} { return [list $terms $base] }
    variable trials 5000
    set found [JumperSearch [lsort -integer -index 2 $choices] {} $width]
    if {$found eq {}} {
        error "route: no clear place for every jumper together"
    }
    foreach pick $found {
        lassign $pick index placed fresh
        lset terms $index $placed
        lappend base {*}$fresh
    }
    return [list $terms $base]
}

proc gentle::route::JumperSearch {choices chosen width} {
    variable trials
    if {![llength $choices]} { return $chosen }
    lassign [lindex $choices 0] index options
    set taken {}
    foreach pick $chosen { lappend taken {*}[lindex $pick 2] }
    foreach option $options {
        if {[incr trials -1] < 0} { return {} }
        trial
        lassign $option placed fresh
        if {[llength $taken] && [clash $taken $fresh $width] ne {}} continue
        set result [JumperSearch [lrange $choices 1 end] [concat $chosen [list [list $index $placed $fresh]]] $width]
        if {$result ne {}} { return $result }
    }
    return {}
}

# a contact joined to its trunk at y through Metal2: a Via1 at the
# contact's channel end, Metal2 down or up to the trunk and a Via1 there, so
# that the trunks between pass under it. A trunk that comes within a via's
# reach of the contact takes a plain Metal1 strap instead
proc gentle::route::drop_shapes {net row box y} {
    lassign $box x0 y0 x1 y1
    set va [rule V1_a]
    set land [expr {$va + 2 * [rule V1_c]}]
    set tall [expr {$va + 2 * [rule V1_c1]}]
    set cx [expr {($x0 + $x1) / 2}]
    set top [expr {$y1 + [rule M1_c1]}]
    set bottom [expr {$y0 - [rule M1_c1]}]
    if {$row eq "p"} {
        set vy [expr {$bottom + $tall / 2}]
    } else {
        set vy [expr {$top - $tall + $tall / 2}]
    }
    set near [expr {$va + [rule V1_b]}]
    if {$row eq "p" && $y > $vy - $near || $row eq "n" && $y < $vy + $near} {
        lassign [around $y [rule M1_a]] lo hi
        return [list [list m1 $net $x0 [expr {min($bottom, $lo)}] $x1 [expr {max($top, $hi)}]]]
    }
    set mw [expr {max([rule Mn_a], $va + 2 * [rule Mn_c])}]
    lassign [around [expr {min($y, $vy)}] $va] ylo -
    lassign [around [expr {max($y, $vy)}] $va] - yhi
    set ylo [expr {$ylo - [rule Mn_c1]}]
    set yhi [expr {$yhi + [rule Mn_c1]}]
    set least [expr {([rule Mn_d] + $mw - 1) / $mw}]
    if {$yhi - $ylo < $least} {
        if {$row eq "p"} { set ylo [expr {$yhi - $least}] } else { set yhi [expr {$ylo + $least}] }
    }
    lassign [around $cx $mw] mx0 mx1
    return [list [box via1 $net $cx $vy $va $va] [box m1 $net $cx $vy $land $tall] \
        [list m2 $net $mx0 $ylo $mx1 $yhi] {*}[trunk_via $net $cx $y]]
}

# a Via1 on a trunk at x, with its Metal1 landing along the trunk
proc gentle::route::trunk_via {net x y} {
    set va [rule V1_a]
    return [list [box via1 $net $x $y $va $va] \
        [box m1 $net $x $y [expr {$va + 2 * [rule V1_c1]}] [expr {$va + 2 * [rule V1_c]}]]]
}

# the Metal2 pin: at least Mn_a wide, long enough for Mn_d and two tracks,
# enclosing its Via1 by Mn_c on the sides and Mn_c1 at the ends
proc gentle::route::pin_shape {net x y} {
    set height [gentle::slice::get height]
    set va [rule V1_a]
    set w [expr {max([rule Mn_a], $va + 2 * [rule Mn_c])}]
    set length [expr {max(([rule Mn_d] + $w - 1) / $w, $va + 2 * [rule Mn_c1])}]
    set length [expr {max($length, [gentle::slice::get track_pitch] * 2)}]
    set margin [expr {([rule Mn_b] + 1) / 2}]
    lassign [around $y $length] y0 y1
    if {$y0 < $margin} { set y1 [expr {$y1 + $margin - $y0}]; set y0 $margin }
    if {$y1 > $height - $margin} { set y0 [expr {$y0 - ($y1 - $height + $margin)}]; set y1 [expr {$height - $margin}] }
    lassign [around $x $w] x0 x1
    return [list m2 $net $x0 $y0 $x1 $y1]
}

# pin columns for the ports: the free column nearest each net's middle,
# clear of the jumpers' Metal2; where contacts may take Metal2 drops, a
# column clear of them comes before a nearer one over them
proc gentle::route::pins {signal terms ports width {drops 0}} {
    set site [gentle::slice::get site]
    set offset [gentle::slice::get pin_offset]
    set mw [expr {max([rule Mn_a], [rule V1_a] + 2 * [rule Mn_c])}]
    set clear [expr {$mw + [rule Mn_b]}]
    set columns {}
    for {set x $offset} {$x < $width} {incr x $site} { lappend columns $x }
    set jumps {}
    set links {}
    foreach term $terms {
        switch -- [dict get $term kind] {
            jump { lappend jumps [list [dict get $term net] [dict get $term column]] }
            link { lappend links [list [dict get $term net] [dict get $term x0] [dict get $term x1]] }
        }
    }
    set reach [expr {[rule V1_a] / 2 + [rule V1_c1] + [rule M1_b]}]
    set result [dict create]
    set taken {}
    foreach term $terms {
        if {[dict get $term kind] eq "jump" && [dict get $term pin]} {
            dict set result [dict get $term net] [dict get $term column]
            lappend taken [dict get $term column]
        }
    }
    # nets with the fewest free columns choose first
    set wanted {}
    foreach net $signal {
        if {$net ni $ports || [dict exists $result $net]} continue
        set xs {}
        foreach term $terms {
            if {[dict get $term net] eq $net} { lappend xs [dict get $term x0] [dict get $term x1] }
        }
        set mid [expr {[llength $xs] ? ([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2 : $width / 2}]
        set lo [expr {[llength $xs] ? [tcl::mathfunc::min {*}$xs] : $mid}]
        set hi [expr {[llength $xs] ? [tcl::mathfunc::max {*}$xs] : $mid}]
        set free {}
        foreach x $columns {
            set ok 1
            foreach j $jumps {
                lassign $j jnet jx
                if {$jnet ne $net && abs($jx - $x) < $clear} { set ok 0 }
            }
            # a trunk out to the pin must not cross another net's Metal1 link
            set from [expr {min($lo, $x - $reach)}]
            set to [expr {max($hi, $x + $reach)}]
            foreach link $links {
                lassign $link lnet lx0 lx1
                if {$lnet ne $net && $lx0 < $to && $lx1 > $from} { set ok 0 }
            }
            if {!$ok} continue
            set over 0
            if {$drops} {
                foreach term $terms {
                    if {[dict get $term kind] ne "diff" || [dict get $term net] eq $net} continue
                    set cx [expr {([dict get $term x0] + [dict get $term x1]) / 2}]
                    if {abs($cx - $x) < $clear} { set over 1 }
                }
            }
            lappend free [list $x [expr {abs($x - $mid)}] $over]
        }
        set free [lsort -integer -index 2 [lsort -integer -index 1 $free]]
        lappend wanted [list $net $free]
    }
    foreach pair [lsort -command {apply {{a b} {expr {[llength [lindex $a 1]] - [llength [lindex $b 1]]}}}} $wanted] {
        lassign $pair net free
        set chosen {}
        foreach option $free {
            set x [lindex $option 0]
            if {$x ni $taken} { set chosen $x; break }
        }
        if {$chosen eq {}} {
            error "route: no free Metal2 column for the pin of $net"
        }
        lappend taken $chosen
        dict set result $net $chosen
    }
    return $result
}

# a net's trunk segments: one for the whole net, or one between each two
# neighbouring terminals (doglegs), with the pin in the segment over it
proc gentle::route::segments {signal terms pins doglegs} {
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
            # the segment whose span holds the pin, else the nearest
            set best $first
            set distance {}
            for {set s $first} {$s < [llength $segments]} {incr s} {
                set xs {}
                foreach id [dict get [lindex $segments $s] terms] {
                    lappend xs {*}[reach [lindex $terms $id]]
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
    # Metal1 extent of each segment along its trunk
    set va [rule V1_a]
    set result {}
    foreach s $segments {
        set xs {}
        foreach id [dict get $s terms] { lappend xs {*}[reach [lindex $terms $id]] }
        if {[dict get $s pin] ne {}} {
            lappend xs {*}[around [dict get $s pin] [expr {$va + 2 * [rule V1_c1]}]]
        }
        dict set s x0 [tcl::mathfunc::min {*}$xs]
        dict set s x1 [tcl::mathfunc::max {*}$xs]
        lappend result $s
    }
    return $result
}

# vertical constraints: {upper lower gap} where segment upper must lie at
# least gap above segment lower
proc gentle::route::constraints {segments terms lines {pads_only 0}} {
    set space [rule M1_b]
    set pad [expr {[rule Cnt_a] + 2 * [rule Cnt_d]}]
    set cut [expr {$pad + [rule Gat_b]}]
    set apart [expr {[rule M1_a] + $space}]
    # segments that touch each terminal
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
                lassign [reach $term] x0 x1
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
    # split columns: the P gate's contact above the N gate's, a poly space apart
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

# shapes of one segment on a trunk at y: the trunk, straps and vias to its
# terminals, gate pads and the pin
proc gentle::route::segment_shapes {segment terms y width} {
    set net [dict get $segment net]
    lassign [around $y [rule M1_a]] lo hi
    set ca [rule Cnt_a]
    set pad [expr {$ca + 2 * [rule Cnt_d]}]
    set shapes [list [list m1 $net [dict get $segment x0] $lo [dict get $segment x1] $hi]]
    foreach id [dict get $segment terms] {
        set term [lindex $terms $id]
        switch -- [dict get $term kind] {
            diff {
                lassign [dict get $term box] x0 y0 x1 y1
                set sy0 [expr {min($y0 - [rule M1_c1], $lo)}]
                set sy1 [expr {max($y1 + [rule M1_c1], $hi)}]
                lappend shapes [list m1 $net $x0 $sy0 $x1 $sy1]
            }
            drop {
                lappend shapes {*}[drop_shapes $net [dict get $term row] [dict get $term box] $y]
            }
            link {
                lassign [dict get $term top] x0 - x1 ty1
                lassign [dict get $term bottom] - by0 - -
                lappend shapes [list m1 $net $x0 [expr {min($by0 - [rule M1_c1], $lo)}] $x1 \
                    [expr {max($ty1 + [rule M1_c1], $hi)}]]
            }
            jump {
                # a trunk near a contact meets the jumper's landing there in
                # Metal1, because a second Via1 would sit too close; else its
                # Via1 lands on the jumper's Metal2 column
                set x [dict get $term centre]
                set near {}
                foreach v [dict get $term vias] {
                    if {abs($v - $y) < [rule V1_a] + [rule V1_b]} { set near $v }
                }
                if {$near eq {}} {
                    lappend shapes {*}[trunk_via $net [dict get $term column] $y]
                } else {
                    set land [expr {[rule V1_a] + 2 * [rule V1_c]}]
                    lassign [around $x $land] x0 x1
                    lappend shapes [list m1 $net $x0 [expr {min($y, $near) - [rule M1_a] / 2}] $x1 \
                        [expr {max($y, $near) + [rule M1_a] - [rule M1_a] / 2}]]
                }
            }
            gate {
                set cx [dict get $term centre]
                set run [dict get $term run]
                lassign [lindex $run 0] - - rx0
                lassign [lindex $run end] - - - - rx1
                lassign [around $cx $pad] px0 px1
                lassign [around $y $pad] py0 py1
                lappend shapes [list poly $net [expr {min($px0, $rx0)}] $py0 [expr {max($px1, $rx1)}] $py1]
                lappend shapes [box polycont $net $cx $y $ca $ca]
                if {[dict get $term across]} {
                    lappend shapes [box m1 $net $cx $y $ca [expr {$ca + 2 * [rule M1_c1]}]]
                } else {
                    lappend shapes [box m1 $net $cx $y [expr {$ca + 2 * [rule M1_c1]}] $ca]
                }
                # each gate of the run grows to the pad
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
        lappend shapes {*}[trunk_via $net $x $y] [pin_shape $net $x $y]
    }
    return $shapes
}

# heights a trunk may take: the template's tracks and the sixths between
# them, so that a channel narrowed by wide fingers still takes two trunks
proc gentle::route::heights {} {
    set tracks [gentle::slice::get tracks]
    set step [expr {[gentle::slice::get track_pitch] / 6}]
    set result {}
    for {set y [lindex $tracks 0]} {$y <= [lindex $tracks end]} {incr y $step} { lappend result $y }
    return $result
}

# constrained left-edge: heights are swept from one side, and at each the
# segments whose constraints are met are placed, leftmost first
proc gentle::route::left_edge {segments terms edges base width downward} {
    set heights [lsort -integer [heights]]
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
                    # what must lie above is placed, far enough up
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
            trial
            set fresh [segment_shapes [lindex $segments $k] $terms $y $width]
            if {[clash $placed $fresh $width] ne {}} continue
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

# bounded backtracking over the segments' heights, for channels where the
# left-edge fill leaves a segment without a place; a count of trials, never a
# time, bounds it
proc gentle::route::backtrack {segments terms edges base width budget} {
    set heights [lreverse [lsort -integer [heights]]]
    set count [llength $segments]
    # heights clear of the fixed shapes, and each segment's reach in x
    set allowed {}
    set spans {}
    for {set k 0} {$k < $count} {incr k} {
        set ok {}
        set shapes_at [dict create]
        foreach y $heights {
            trial
            set fresh [segment_shapes [lindex $segments $k] $terms $y $width]
            if {[clash $base $fresh $width] eq {}} {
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
    # fewest heights first, then the longest
    set order {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $spans $k] x0 x1
        lappend order [list $k [llength [lindex $allowed $k 0]] [expr {$x0 - $x1}]]
    }
    set order [lmap e [lsort -integer -index 1 [lsort -integer -index 2 $order]] {lindex $e 0}]
    set margin [expr {2 * [rule Gat_b] + [rule Cnt_a]}]
    variable trials $budget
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
    variable trials
    if {![llength $order]} { return $assigned }
    set k [lindex $order 0]
    lassign [lindex $spans $k] kx0 kx1
    lassign [lindex $allowed $k] heights shapes_at
    foreach y $heights {
        if {[incr trials -1] < 0} { return {} }
        trial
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
            if {[clash [dict get [lindex $allowed $other 1] $oy] $fresh $width] ne {}} { set ok 0; break }
        }
        if {!$ok} continue
        set result [Descend [lrange $order 1 end] [dict merge $assigned [dict create $k $y]] \
            $allowed $spans $edges $width $margin]
        if {$result ne {}} { return $result }
        if {$trials < 0} { return {} }
    }
    return {}
}

# the choice search, for channels that the fills above leave without a
# route: each segment chooses a height and, for each contact it serves, a
# Metal1 strap or a Metal2 drop. A choice is kept where it is clear of the
# cell. The segment with the fewest choices left is taken next, and each of
# its choices strikes out the choices of the other segments that clash with
# it; every clash test spends one trial. With moves, each segment also
# chooses a place for each of its gate pads and a pin column within a site
# of its terminals, and the search gives up after budget trials.
# Returns {placed track segments}, the segments with their chosen pins
proc gentle::route::choice {segments terms edges base width {moves 0} {budget {}}} {
    variable compatible
    variable remaining
    array unset compatible
    set remaining $budget
    set heights [lreverse [lsort -integer [heights]]]
    set count [llength $segments]
    set margin [expr {2 * [rule Gat_b] + [rule Cnt_a]}]
    set options {}
    set domains {}
    for {set k 0} {$k < $count} {incr k} {
        set segment [lindex $segments $k]
        set contacts {}
        foreach id [dict get $segment terms] {
            if {[dict get [lindex $terms $id] kind] eq "diff"} { lappend contacts $id }
        }
        set mine {}
        foreach layout [layouts $segment $terms $width $moves] {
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
                    if {$remaining ne {} && [incr remaining -1] < 0} {
                        error "route: no choice of heights, straps, drops, pads and pins within $budget trials"
                    }
                    trial
                    set fresh [joined [segment_shapes $laid $local $y $width]]
                    lassign [reach_of $fresh] x0 x1
                    set near {}
                    foreach b $base {
                        if {[lindex $b 4] >= $x0 - $margin && [lindex $b 2] <= $x1 + $margin} { lappend near $b }
                    }
                    if {[clash $near $fresh $width] ne {} || [clash $fresh $fresh $width] ne {}} continue
                    lappend mine [list $y $drops $fresh $x0 $x1 [dict get $laid pin] $laid]
                }
            }
        }
        if {![llength $mine]} {
            error "route: no height clear of the cell for [dict get $segment net]"
        }
        # fewest drops first, then from the top down; with moves, farthest
        # from the middle of the channel first, because a trunk in a row
        # leaves the channel to the pads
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
    set found [Choose $options $domains {} $edges $width $margin]
    if {$found eq {}} {
        if {$remaining ne {} && $remaining < 0} {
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

# the ways a segment can lie before its height is chosen, each {terms
# segment}: as given, and with moves each other place of one of its gate
# pads, with every pin column whose via lands within a site of its
# terminals. Only one pad moves at a time, because the sets of places of
# several pads grow as a power
proc gentle::route::layouts {segment terms width moves} {
    if {!$moves} { return [list [list $terms $segment]] }
    set sets [list $terms]
    foreach id [dict get $segment terms] {
        set term [lindex $terms $id]
        if {[dict get $term kind] ne "gate" || ![dict exists $term places]} continue
        foreach place [lrange [dict get $term places] 1 end] {
            lassign $place line centre across
            set landing [expr {$across ? [rule Cnt_a] : [rule Cnt_a] + 2 * [rule M1_c1]}]
            lassign [around $centre $landing] x0 x1
            set local $terms
            lset local $id [dict replace $term line $line centre $centre across $across x0 $x0 x1 $x1]
            lappend sets $local
        }
    }

    set site [gentle::slice::get site]
    set reach [expr {[rule V1_a] + 2 * [rule V1_c1]}]
    set pin [dict get $segment pin]
    set result {}
    foreach local $sets {
        set xs {}
        foreach id [dict get $segment terms] { lappend xs {*}[reach [lindex $local $id]] }
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        set columns [list $pin]
        if {$pin ne {}} {
            for {set x [gentle::slice::get pin_offset]} {$x < $width} {incr x $site} {
                lassign [around $x $reach] px0 px1
                if {$x != $pin && $px0 >= $lo - $site && $px1 <= $hi + $site} { lappend columns $x }
            }
        }
        foreach column $columns {
            set all $xs
            if {$column ne {}} { lappend all {*}[around $column $reach] }
            set here [dict replace $segment pin $column \
                x0 [tcl::mathfunc::min {*}$all] x1 [tcl::mathfunc::max {*}$all]]
            lappend result [list $local $here]
        }
    }
    return $result
}

# shapes of one net on Metal1 or Metal2 that face each other closer than
# their spacing are joined across the gap, so that a strap and a drop's
# landing side by side make one piece
proc gentle::route::joined {shapes} {
    set space [dict create m1 [rule M1_b] m2 [rule Mn_b]]
    set fills {}
    set n [llength $shapes]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] layer net ax0 ay0 ax1 ay1
        if {![dict exists $space $layer]} continue
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $shapes $j] blayer bnet bx0 by0 bx1 by1
            if {$blayer ne $layer || $bnet ne $net} continue
            lassign [gaps [lindex $shapes $i] [lindex $shapes $j]] dx dy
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

# x extent of a list of shapes
proc gentle::route::reach_of {shapes} {
    set xs {}
    foreach sh $shapes { lappend xs [lindex $sh 2] [lindex $sh 4] }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# whether choice i of segment k and choice j of segment l can stand together
proc gentle::route::Fits {options k i l j edges width margin} {
    variable compatible
    variable remaining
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
        if {$remaining ne {} && [incr remaining -1] < 0} { return 0 }
        trial
        set ok [expr {[clash $kshapes $lshapes $width] eq {}}]
    }
    set compatible($k,$i,$l,$j) $ok
    return $ok
}

# the segment not yet chosen with the fewest choices left, the first of equals
proc gentle::route::fewest {domains assigned} {
    set k {}
    for {set s 0} {$s < [llength $domains]} {incr s} {
        if {[dict exists $assigned $s]} continue
        if {$k eq {} || [llength [lindex $domains $s]] < [llength [lindex $domains $k]]} { set k $s }
    }
    return $k
}

proc gentle::route::Choose {options domains assigned edges width margin} {
    variable remaining
    set count [llength $domains]
    if {[dict size $assigned] == $count} { return $assigned }
    if {$remaining ne {} && $remaining < 0} { return {} }
    set k [fewest $domains $assigned]
    foreach i [lindex $domains $k] {
        set next $domains
        lset next $k [list $i]
        set ok 1
        for {set l 0} {$l < $count} {incr l} {
            if {$l == $k || [dict exists $assigned $l]} continue
            set kept {}
            foreach j [lindex $next $l] {
                if {[Fits $options $k $i $l $j $edges $width $margin]} { lappend kept $j }
                if {$remaining ne {} && $remaining < 0} { return {} }
            }
            if {![llength $kept]} { set ok 0; break }
            lset next $l $kept
        }
        if {!$ok} continue
        set result [Choose $options $next [dict merge $assigned [dict create $k $i]] $edges $width $margin]
        if {$result ne {}} { return $result }
    }
    return {}
}

# whether the vertical constraints hold a cycle, which no heights can meet
proc gentle::route::tangled {edges count} {
    set below [dict create]
    foreach e $edges {
        lassign $e upper lower
        dict lappend below $upper $lower
    }
    # colours: 1 on the path, 2 done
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

# other pad places for the gate runs that have them, until the vertical
# constraints hold no cycle; each set of places tried spends a trial, and at
# most untangle_tries sets are tried. Returns {terms pins segments edges},
# the first places' where no set is free of cycles
proc gentle::route::untangle {placed terminals lines ports jumpers signal width doglegs} {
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
        # next set of places, the first run's varying fastest
        set k 0
        while {$k < [llength $picks]} {
            lset picks $k [expr {[lindex $picks $k] + 1}]
            if {[lindex $picks $k] < [lindex $counts $k]} break
            lset picks $k 0
            incr k
        }
        if {$k == [llength $picks]} break
        trial
        set chosen [dict create]
        foreach key $keys pick $picks { dict set chosen $key $pick }
        lassign [terminals $terminals $lines $ports $jumpers $chosen] - fresh
        set terms $placed
        for {set i 0} {$i < [llength $terms]} {incr i} {
            if {[dict get [lindex $terms $i] kind] eq "gate"} { lset terms $i [lindex $fresh $i] }
        }
        set pins [pins $signal $terms $ports $width]
        set segments [segments $signal $terms $pins $doglegs]
        set edges [constraints $segments $terms $lines]
        if {![tangled $edges [llength $segments]]} { return [list $terms $pins $segments $edges] }
    }
    set pins [pins $signal $placed $ports $width]
    set segments [segments $signal $placed $pins $doglegs]
    return [list $placed $pins $segments [constraints $segments $placed $lines]]
}

# route one placement; returns {shapes trunks}, each trunk {net y pin}, or
# raises "route: ..." naming what failed
proc gentle::route::route {order gates sites ports uses} {
    set width [expr {$sites * [gentle::slice::get site]}]
    set step [expr {[gentle::slice::get track_pitch] / 6}]
    set reasons {}
    # whole trunks before doglegs, Metal1 links before jumpers, top down
    # first; then the choice search, where each contact may take a Metal2
    # drop and the contacts give up one height step at their channel end;
    # last the choice search again with the supply contacts cut short, and
    # once more with the pads and pins moved as well
    variable variants
    variable move_trials
    foreach {doglegs jumpers downward search short} $variants {
        set trim [expr {$search in {choice moves} ? $step : 0}]
        set key $trim,$short
        if {![info exists placement($key)]} {
            set placement($key) [fixed $order $gates $width $uses $trim $short]
            set shapes [lindex $placement($key) 0]
            foreach s $shapes {
                if {[set c [clash [lsearch -all -inline -not -exact $shapes $s] [list $s] $width]] ne {}} {
                    error "route: placement clash [lindex $c 1] with $s"
                }
            }
        }
        lassign $placement($key) shapes terminals lines
        if {[catch {
            set moves [expr {$search eq "moves"}]
            lassign [terminals $terminals $lines $ports $jumpers {} $moves] signal terms
            lassign [place_jumpers $terms $shapes $ports $width] terms base
            if {$search in {choice moves}} {
                set pins [pins $signal $terms $ports $width 1]
                set segments [segments $signal $terms $pins $doglegs]
                set filled [choice $segments $terms [constraints $segments $terms $lines 1] $base $width \
                    $moves [expr {$moves ? $move_trials : {}}]]
                set segments [lindex $filled 2]
            } else {
                set pins [pins $signal $terms $ports $width]
                set segments [segments $signal $terms $pins $doglegs]
                set edges [constraints $segments $terms $lines]
                if {[tangled $edges [llength $segments]]} {
                    lassign [untangle $terms $terminals $lines $ports $jumpers $signal $width $doglegs] \
                        terms pins segments edges
                }
                if {[catch {left_edge $segments $terms $edges $base $width $downward} filled options]} {
                    if {[spent_stop $options]} { throw {GENTLE TRIALS} $filled }
                    if {!$downward} { error $filled }
                    set filled [backtrack $segments $terms $edges $base $width 20000]
                }
            }
            lassign $filled placed track
            # whole-cell check, then M1_d for every Metal1 piece of a net;
            # a jumper leaves its contacts' Metal1 apart from the trunk
            if {[set c [clash $placed $placed $width]] ne {}} {
                error "route: clash [lindex $c 0] with [lindex $c 1]"
            }
            if {[set e [enclosure $placed]] ne {}} {
                lassign $e via metal reason
                error "route: Via1 of [lindex $via 1] at [lrange $via 2 end], [expr {$metal eq "m1" ? "Metal1" : "Metal2"}] $reason"
            }
            foreach net $signal {
                foreach island [islands $net $placed] {
                    set placed [grow_island $net $island $placed $width]
                }
            }
            set trunks {}
            set k 0
            foreach s $segments {
                lappend trunks [list [dict get $s net] [dict get $track $k] [dict get $s pin]]
                incr k
            }
            set result [list $placed $trunks]
        } message options]} {
            if {[spent_stop $options]} { throw {GENTLE TRIALS} $message }
            lappend reasons $message
            continue
        }
        return $result
    }
    error "route: no clean route in $sites sites: [join [lsort -unique $reasons] {; }]"
}

# the first candidate that routes, cheapest first: the placements, then each
# widened by one and two sites; a dict of chosen, routed, tried, queued and
# the report lines of the candidates that failed. Stops when the cell's
# routing trials are spent, naming the cell, the count and the best density
proc gentle::route::choose {name candidates uses ports} {
    variable allowance
    set queue $candidates
    foreach extra {1 2} {
        foreach c $candidates {
            lappend queue {*}[gentle::place::widened $c $uses $extra]
        }
    }
    set queue [lsort -integer -index 1 $queue]
    set report {}
    set tried 0
    set best {}
    foreach c $queue {
        lassign $c order sites density gates
        incr tried
        if {$best eq {} || $density < [lindex $best 0]} { set best [list $density $sites] }
        if {[catch {route $order $gates $sites $ports $uses} routed options]} {
            if {[spent_stop $options]} {
                lassign $best d s
                error "gentle: $name: stopped with all $allowance routing trials spent, in try $tried of [llength $queue];\
                    best density reached $d heights (in $s sites); nothing written"
            }
            lappend report "candidate $tried: $sites sites, density $density: $routed"
            continue
        }
        return [dict create chosen $c routed $routed tried $tried queued [llength $queue] report $report]
    }
    variable spent
    error "gentle: $name: none of [llength $candidates] placements routes, widened or not ($spent routing trials)"
}

# channel demand of an ordering, from its nets alone: at each contact place
# the nets that cross it plus the links of a P and an N contact there, and at
# each gate the nets that cross it plus one for a split column, whose two
# contacts take two heights, and one height more for each pair of nets that
# must cross; and the Metal2 pieces (pins and jumpers) against one pin column
# a site
proc gentle::route::estimate {order ports uses sites} {
    variable supplies
    set n [llength $order]
    set spans [dict create]
    set links {}
    set splits {}
    for {set i 0} {$i < $n} {incr i} {
        set col [lindex $order $i]
        set p [dict get $col p]
        set q [dict get $col n]
        if {$p ne {} && $q ne {} && [dict get $p gate] ne [dict get $q gate]} { lappend splits $i }
        foreach f [list $p $q] {
            if {$f eq {}} continue
            foreach {net at} [list [dict get $f left] [expr {2 * $i}] [dict get $f right] [expr {2 * $i + 2}] \
                    [dict get $f gate] [expr {2 * $i + 1}]] {
                if {$net in $supplies || [gentle::place::internal $net $uses]} continue
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] lo hi
                    dict set spans $net [list [expr {min($lo, $at)}] [expr {max($hi, $at)}]]
                } else {
                    dict set spans $net [list $at $at]
                }
            }
        }
        # a P and an N contact of one net at one place
        if {$p ne {} && $q ne {}} {
            foreach side {left right} at [list [expr {2 * $i}] [expr {2 * $i + 2}]] {
                set net [dict get $p $side]
                if {$net eq [dict get $q $side] && $net ni $supplies && ![gentle::place::internal $net $uses]} {
                    lappend links [list $net $at]
                }
            }
        }
    }
    set ports_on [lmap port $ports { expr {$port in $supplies ? [continue] : $port} }]
    foreach port $ports_on {
        if {![dict exists $spans $port]} { dict set spans $port [list 0 0] }
    }
    set links [lsort -unique $links]

    # nets whose order in the channel must swap: at a contact place the P
    # net's strap comes down above the N net's, and at a split column the P
    # gate's contact sits above the N gate's; a pair ordered both ways
    # crosses once and needs one height more where it does
    set above [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set p [dict get [lindex $order $i] p]
        set q [dict get [lindex $order $i] n]
        if {$p eq {} || $q eq {}} continue
        foreach key {left gate right} {
            set a [dict get $p $key]
            set b [dict get $q $key]
            if {$a eq $b || $a in $supplies || $b in $supplies
                    || [gentle::place::internal $a $uses] || [gentle::place::internal $b $uses]} continue
            dict set above $a,$b 1
        }
    }
    set crossings 0
    dict for {pair -} $above {
        lassign [split $pair ,] a b
        if {$a < $b && [dict exists $above $b,$a]} { incr crossings }
    }

    set worst 0
    set where 0
    for {set at 0} {$at <= 2 * $n} {incr at} {
        set demand 0
        dict for {net span} $spans {
            lassign $span lo hi
            if {$lo < $at && $hi > $at} { incr demand }
        }
        foreach link $links {
            if {[lindex $link 1] == $at} { incr demand }
        }
        if {$at % 2 && ($at - 1) / 2 in $splits} { incr demand }
        if {$demand > $worst} { set worst $demand; set where $at }
    }
    set jumpers 0
    foreach link $links {
        lassign $link net at
        dict for {other span} $spans {
            lassign $span lo hi
            if {$other ne $net && $lo < $at && $hi > $at} { incr jumpers; break }
        }
    }
    set free [llength [gentle::slice::get tracks]]
    set worst [expr {$worst + $crossings}]
    return [dict create metal1 $worst at $where free $free pins [llength $ports_on] \
        jumpers $jumpers places $sites crossings $crossings next [expr {$worst > $free}]]
}

# the estimate as report lines
proc gentle::route::estimate_lines {estimate} {
    dict with estimate {
        set place [expr {$at % 2 ? "gate [expr {($at - 1) / 2}]" : "contact place [expr {$at / 2}]"}]
        set lines [list "estimate metal1 $metal1 of $free free tracks, worst at $place, with $crossings for net pairs that must cross" \
            "estimate metal2 [expr {$pins + $jumpers}] pieces ($pins pins, $jumpers jumpers) for $places pin columns"]
        if {$next} {
            lappend lines "estimate needs the next layer: $metal1 Metal1 heights against $free tracks"
        }
    }
    return $lines
}

# the Metal1 of a net in connected groups
proc gentle::route::islands {net shapes} {
    set own [lsearch -all -inline -regexp $shapes "^m1 [list $net] "]
    set groups {}
    foreach s $own {
        set joined [list $s]
        set rest {}
        foreach g $groups {
            set touch 0
            foreach o $g {
                lassign [gaps $s $o] dx dy
                if {($dx < 0 && $dy <= 0) || ($dx <= 0 && $dy < 0)} { set touch 1; break }
            }
            if {$touch} { lappend joined {*}$g } else { lappend rest $g }
        }
        set groups [concat $rest [list $joined]]
    }
    return $groups
}

# one group of a net's Metal1 under M1_d grows one of its shapes
proc gentle::route::grow_island {net island shapes width} {
    set short [expr {[rule M1_d] - [union_area [lmap s $island {lrange $s 2 5}]]}]
    if {$short <= 0} { return $shapes }
    foreach s $island {
        lassign $s layer - x0 y0 x1 y1
        set others [lsearch -all -inline -not -exact $shapes $s]
        set dx [expr {($short + ($y1 - $y0) - 1) / ($y1 - $y0)}]
        set dy [expr {($short + ($x1 - $x0) - 1) / ($x1 - $x0)}]
        set dx [expr {$dx + $dx % 2}]
        set dy [expr {$dy + $dy % 2}]
        foreach grown [list \
            [list m1 $net $x0 $y0 $x1 [expr {$y1 + $dy}]] \
            [list m1 $net $x0 [expr {$y0 - $dy}] $x1 $y1] \
            [list m1 $net $x0 $y0 [expr {$x1 + $dx}] $y1] \
            [list m1 $net [expr {$x0 - $dx}] $y0 $x1 $y1] \
            [list m1 $net [expr {$x0 - $dx / 2}] $y0 [expr {$x1 + $dx / 2}] $y1] \
            [list m1 $net $x0 [expr {$y0 - $dy / 2}] $x1 [expr {$y1 + $dy / 2}]]] {
            set rest [lsearch -all -inline -not -exact $island $s]
            if {[union_area [lmap r [concat $rest [list $grown]] {lrange $r 2 5}]] < [rule M1_d]} continue
            if {[clash $others [list $grown] $width] eq {}} {
                return [concat $others [list $grown]]
            }
        }
    }
    error "route: a Metal1 piece of $net is under M1_d and cannot grow"
}
