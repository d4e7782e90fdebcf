# a trim shortens each signal contact that keeps Cnt_a at its channel end, so
# a gate pad beside it can sit one height further out. Short supplies keep only
# Cnt_a of each supply contact at its rail end, so trunks can run in the row
# as they do in the kit's cells.
proc gentle::route::Fixed {order gates width uses {trim 0} {short 0}} {
    variable supplies
    lassign [gentle::slice::get nrow] nb nt
    lassign [gentle::slice::get prow] pb pt
    set height [gentle::slice::get height]
    set rail [gentle::slice::get rail_width]
    set shapes [list \
        [box m1 VSS [expr {$width / 2}] 0 $width $rail] \
        [box m1 VDD [expr {$width / 2}] $height $width $rail]]
    set ca [Rule Cnt_a]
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
                # the diffusion runs past the shared contact so that a narrower
                # neighbour keeps its full width up to the contact (Act.c)
                set gp [expr {[lindex $gates [expr {$i - 1}]] + [dict get $prev l]}]
                set xl [expr {($gp + $gx) / 2}]
                if {![gentle::place::internal [dict get $f left] $uses]} {
                    lassign [Around [expr {($gp + $gx) / 2}] $ca] cx0 cx1
                    set xl [expr {max($gp + [Rule Gat_d], $cx0 - [Rule Cnt_c])}]
                }
            } else {
                set cx1 [expr {$gx - [Rule Cnt_f]}]
                set cx0 [expr {$cx1 - $ca}]
                set xl [expr {$cx0 - [Rule Cnt_c]}]
                lappend terminals [list $row [dict get $f left] $cx0 [expr {$y0 + [Rule Cnt_c]}] $cx1 [expr {$y1 - [Rule Cnt_c]}] $cont]
            }
            # right end
            set next [expr {$i < $n - 1 ? [dict get [lindex $order [expr {$i + 1}]] $row] : {}}]
            if {$next ne {} && [dict get $next left] eq [dict get $f right]} {
                set gn [lindex $gates [expr {$i + 1}]]
                set xr [expr {($gx + $l + $gn) / 2}]
                if {![gentle::place::internal [dict get $f right] $uses]} {
                    lassign [Around $xr $ca] cx0 cx1
                    set xr [expr {min($gn - [Rule Gat_d], $cx1 + [Rule Cnt_c])}]
                    set w2 [dict get $next w]
                    if {$row eq "p"} {
                        set ty0 [expr {$pt - min($w, $w2) + [Rule Cnt_c]}]; set ty1 [expr {$pt - [Rule Cnt_c]}]
                    } else {
                        set ty0 [expr {$nb + [Rule Cnt_c]}]; set ty1 [expr {$nb + min($w, $w2) - [Rule Cnt_c]}]
                    }
                    lappend terminals [list $row [dict get $f right] $cx0 $ty0 $cx1 $ty1 $cont]
                }
            } else {
                set cx0 [expr {$gx + $l + [Rule Cnt_f]}]
                set cx1 [expr {$cx0 + $ca}]
                set xr [expr {$cx1 + [Rule Cnt_c]}]
                lappend terminals [list $row [dict get $f right] $cx0 [expr {$y0 + [Rule Cnt_c]}] $cx1 [expr {$y1 - [Rule Cnt_c]}] $cont]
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

    # contacts and straps
    foreach t $terminals {
        lassign $t row net x0 y0 x1 y1 cont
        if {$y1 - $y0 < $ca} {
            error "route: contact on $net is [gentle::slice::um [expr {$y1 - $y0}]] um tall, under Cnt_a"
        }
        lappend shapes [list $cont $net $x0 $y0 $x1 $y1]
        set sy0 [expr {$y0 - [Rule M1_c1]}]
        set sy1 [expr {$y1 + [Rule M1_c1]}]
        if {$net eq "VDD"} { set sy1 $height }
        if {$net eq "VSS"} { set sy0 0 }
        if {$net eq "VDD" && $row eq "n" || $net eq "VSS" && $row eq "p"} {
            error "route: $net reaches the [expr {$row eq "p" ? "P" : "N"}] row; a crossed supply is not built"
        }
        lappend shapes [list m1 $net $x0 $sy0 $x1 $sy1]
    }

    # gate lines, cut in two where the rows' gates differ
    for {set i 0} {$i < $n} {incr i} {
        set col [lindex $order $i]
        set gx [lindex $gates $i]
        set p [dict get $col p]
        set q [dict get $col n]
        set segments {}
        if {$p ne {} && $q ne {} && [dict get $p gate] eq [dict get $q gate]} {
            lappend segments [list both $p [expr {$nb - [Rule Gat_c]}] [expr {$pt + [Rule Gat_c]}]]
        } else {
            if {$p ne {}} {
                lappend segments [list p $p [expr {$pt - [dict get $p w] - [Rule Gat_c]}] [expr {$pt + [Rule Gat_c]}]]
            }
            if {$q ne {}} {
                lappend segments [list n $q [expr {$nb - [Rule Gat_c]}] [expr {$nb + [dict get $q w] + [Rule Gat_c]}]]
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

# gate runs of adjacent columns
proc gentle::route::Runs {lines net} {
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

# pad places of a gate run, each {line centre across}. Where no place clears
# the other nets' contacts in both rows, the places that clear one row follow
# the first, because a trunk that passes the other row's straps can still
# take that side of them.
proc gentle::route::PadSites {run lines terminals {every 0}} {
    variable supplies
    set pad [expr {[Rule Cnt_a] + 2 * [Rule Cnt_d]}]
    set landing [expr {[Rule Cnt_a] + 2 * [Rule M1_c1]}]
    set space [Rule Gat_b]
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
        # centred, flush, or out to the centre line
        set flush [expr {$pad / 2 - ($gx1 - $gx0) / 2}]
        set half [expr {$pad / 2}]
        foreach shift [list 0 [expr {-$flush}] $flush [expr {-$half}] $half] {
            set cx [expr {$centre + $shift}]
            lassign [Around $cx $pad] px0 px1
            if {$gx0 - $px0 + $space > $room_left || $px1 - $gx1 + $space > $room_right} continue
            # landing along or across the trunk
            foreach across {0 1} {
                lassign [Around $cx [expr {$across ? [Rule Cnt_a] : $landing}]] lx0 lx1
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

    # clear of both rows, else the widest clearance
    set clear [Rule M1_b]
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
