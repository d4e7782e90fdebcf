# least distance between the source and drain diffusion of two nets, from
# the shapes as drawn

namespace eval gentle::spacing {}

# diffusion pieces between the gates, each with the net of the contacts on it
proc gentle::spacing::pieces {shapes} {
    set gates [lsearch -all -inline -exact -index 0 $shapes gate]
    set result {}
    foreach layer {pdiff ndiff} contact {pdiffc ndiffc} {
        set contacts [lsearch -all -inline -exact -index 0 $shapes $contact]
        foreach s [lsearch -all -inline -exact -index 0 $shapes $layer] {
            lassign $s - - x0 y0 x1 y1
            set cuts {}
            foreach g $gates {
                lassign $g - - gx0 gy0 gx1 gy1
                if {$gx1 > $x0 && $gx0 < $x1 && $gy0 < $y1 && $gy1 > $y0} { lappend cuts [list $gx0 $gx1] }
            }
            set left $x0
            foreach cut [concat [lsort -integer -index 0 $cuts] [list [list $x1 $x1]]] {
                lassign $cut c0 c1
                if {$c0 > $left} {
                    set piece [list $left $y0 $c0 $y1]
                    foreach c $contacts {
                        lassign $c - net cx0 cy0 cx1 cy1
                        if {$cx0 >= $left && $cx1 <= $c0 && $cy0 >= $y0 && $cy1 <= $y1} {
                            lappend result [list $net {*}$piece]
                            break
                        }
                    }
                }
                set left [expr {max($left, $c1)}]
            }
        }
    }
    return $result
}

# in internal units, or {} where a net reaches no diffusion
proc gentle::spacing::least {pieces a b} {
    set best {}
    foreach p [lsearch -all -inline -exact -index 0 $pieces $a] {
        lassign $p - ax0 ay0 ax1 ay1
        foreach q [lsearch -all -inline -exact -index 0 $pieces $b] {
            lassign $q - bx0 by0 bx1 by1
            set dx [expr {max(0, max($bx0 - $ax1, $ax0 - $bx1))}]
            set dy [expr {max(0, max($by0 - $ay1, $ay0 - $by1))}]
            set d [expr {hypot($dx, $dy)}]
            if {$best eq {} || $d < $best} { set best $d }
        }
    }
    return $best
}

# report lines for every pair of the given nets that both reach diffusion
proc gentle::spacing::lines {shapes nets} {
    set pieces [pieces $shapes]
    set result {}
    set nets [lsort -dictionary $nets]
    foreach a $nets {
        foreach b [lrange $nets [expr {[lsearch -exact $nets $a] + 1}] end] {
            set d [least $pieces $a $b]
            if {$d eq {}} continue
            lappend result "diffusion spacing $a $b [format %.3f [expr {$d / 200.0}]] um"
        }
    }
    return $result
}
