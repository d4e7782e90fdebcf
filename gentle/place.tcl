namespace eval gentle::place {
    variable supplies {VDD VSS}
}

proc gentle::place::rule {name} {
    return [gentle::rule $name]
}

# split each device into equal fingers that fit its row
proc gentle::place::fingers {devices} {
    set result {}
    lassign [gentle::slice::get nrow] nb nt
    lassign [gentle::slice::get prow] pb pt
    set room [dict create nmos [expr {$nt - $nb}] pmos [expr {$pt - $pb}]]
    foreach d $devices {
        set type [dict get $d type]
        set w [dict get $d w]
        # each of the m copies folds its width w into equal fingers
        set nf [dict get $d nf]
        while {$w % $nf || $w / $nf > [dict get $room $type]} {
            incr nf
            if {$w / $nf < [rule Act_a]} {
                error "place: [dict get $d name]: width [gentle::slice::um $w] has no fold into equal fingers of Act_a or more that fit the $type row"
            }
        }
        set fw [expr {$w / $nf}]
        if {$fw < [rule Act_a]} {
            error "place: [dict get $d name]: finger width [gentle::slice::um $fw] is under Act_a"
        }
        set nf [expr {$nf * [dict get $d m]}]
        for {set i 0} {$i < $nf} {incr i} {
            # alternate fingers swap source and drain so that neighbours share
            if {$i % 2} {
                set a [dict get $d drain]; set b [dict get $d source]
            } else {
                set a [dict get $d source]; set b [dict get $d drain]
            }
            lappend result [dict create type $type gate [dict get $d gate] \
                left $a right $b w $fw l [dict get $d l] device [dict get $d name] index $i]
        }
    }
    return $result
}

# pair P and N fingers with the same gate net into columns
proc gentle::place::columns {fingers} {
    set ps {}
    set ns {}
    foreach f $fingers {
        if {[dict get $f type] eq "pmos"} { lappend ps $f } else { lappend ns $f }
    }
    set columns {}
    foreach p $ps {
        set match -1
        for {set i 0} {$i < [llength $ns]} {incr i} {
            if {[dict get [lindex $ns $i] gate] eq [dict get $p gate]} {
                set match $i
                break
            }
        }
        if {$match >= 0} {
            lappend columns [dict create p $p n [lindex $ns $match]]
            set ns [lreplace $ns $match $match]
        } else {
            lappend columns [dict create p $p n {}]
        }
    }
    foreach n $ns {
        lappend columns [dict create p {} n $n]
    }
    return $columns
}

proc gentle::place::flip {finger} {
    if {$finger eq {}} { return {} }
    set a [dict get $finger left]
    dict set finger left [dict get $finger right]
    dict set finger right $a
    return $finger
}

# every net with its diffusion and gate uses, to find uncontacted stack nodes
proc gentle::place::net_uses {fingers ports} {
    set uses [dict create]
    foreach f $fingers {
        foreach side {left right} {
            dict lappend uses [dict get $f $side] diff
        }
        dict lappend uses [dict get $f gate] gate
    }
    foreach p $ports {
        dict lappend uses $p port
    }
    return $uses
}

# a net between two fingers of one row that touches nothing else needs no contact
proc gentle::place::internal {net uses} {
    variable supplies
    if {$net in $supplies} { return 0 }
    set u [dict get $uses $net]
    return [expr {$u eq {diff diff}}]
}

# gap between the gate edges of two neighbouring fingers in one row
proc gentle::place::row_gap {left right uses} {
    if {$left eq {} || $right eq {}} { return 0 }
    set net [dict get $left right]
    if {$net eq [dict get $right left]} {
        if {[internal $net $uses]} {
            return [rule Gat_b]
        }
        return [expr {2 * [rule Cnt_f] + [rule Cnt_a]}]
    }
    return [expr {2 * ([rule Cnt_f] + [rule Cnt_a] + [rule Cnt_c]) + [rule Act_b]}]
}

# diffusion from the cell side to the first gate edge
proc gentle::place::end_margin {} {
    return [expr {[rule Act_b] / 2 + [rule Cnt_c] + [rule Cnt_a] + [rule Cnt_f]}]
}

# x of every gate's left edge and the cell width in sites
proc gentle::place::measure {order uses {slack {}}} {
    set site [gentle::slice::get site]
    set x [end_margin]
    set k 0
    set gates {}
    set prev {}
    foreach col $order {
        if {$prev ne {}} {
            set gap [expr {max([row_gap [dict get $prev p] [dict get $col p] $uses],
                               [row_gap [dict get $prev n] [dict get $col n] $uses])}]
            if {$gap == 0} {
                # neighbours in different rows only: keep their poly apart
                set gap [expr {2 * ([rule Cnt_f] + [rule Cnt_a] + [rule Cnt_c]) + [rule Act_b]}]
            }
            incr x $gap
            if {[llength $slack]} { incr x [lindex $slack $k] }
            incr k
        }
        lappend gates $x
        set l [expr {max([lengthof [dict get $col p]], [lengthof [dict get $col n]])}]
        incr x $l
        set prev $col
    }
    incr x [end_margin]
    set sites [expr {($x + $site - 1) / $site}]
    return [list $gates $sites]
}

proc gentle::place::lengthof {finger} {
    if {$finger eq {}} { return 0 }
    return [dict get $finger l]
}

# nets crossing each gap between columns: the density the channel must carry
proc gentle::place::density {order} {
    variable supplies
    set spans [dict create]
    set i 0
    foreach col $order {
        foreach row {p n} {
            set f [dict get $col $row]
            if {$f eq {}} continue
            foreach net [list [dict get $f gate] [dict get $f left] [dict get $f right]] {
                if {$net in $supplies} continue
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] lo hi
                    dict set spans $net [list [expr {min($lo, $i)}] [expr {max($hi, $i)}]]
                } else {
                    dict set spans $net [list $i $i]
                }
            }
        }
        incr i
    }
    set worst 0
    for {set g 0} {$g < [llength $order] - 1} {incr g} {
        set n 0
        dict for {net span} $spans {
            lassign $span lo hi
            if {$lo <= $g && $hi > $g} { incr n }
        }
        set worst [expr {max($worst, $n)}]
    }
    return $worst
}

# all orderings and flips of the columns, exhaustively for small cells
proc gentle::place::candidates {columns uses limit} {
    variable found
    set found {}
    set n [llength $columns]
    if {$n == 0} { return {} }
    set fingers 0
    foreach c $columns {
        foreach row {p n} {
            if {[dict get $c $row] ne {}} { incr fingers }
        }
    }
    if {$fingers > $limit} {
        error "place: $fingers fingers, over the exhaustive limit of $limit; the bounded search is not built yet"
    }
    walk {} $columns $uses
    # a mirrored sequence is the same layout
    set seen [dict create]
    set unique {}
    foreach c $found {
        set key [signature [lindex $c 0]]
        set mirror [signature [mirror [lindex $c 0]]]
        if {[dict exists $seen $key] || [dict exists $seen $mirror]} continue
        dict set seen $key 1
        lappend unique $c
    }
    return [lsort -command gentle::place::compare $unique]
}

proc gentle::place::walk {order rest uses} {
    variable found
    if {[llength $rest] == 0} {
        lassign [measure $order $uses] gates sites
        lappend found [list $order $sites [density $order] $gates]
        return
    }
    for {set i 0} {$i < [llength $rest]} {incr i} {
        set col [lindex $rest $i]
        set others [lreplace $rest $i $i]
        foreach fp {0 1} {
            if {$fp && [dict get $col p] eq {}} continue
            foreach fn {0 1} {
                if {$fn && [dict get $col n] eq {}} continue
                set c $col
                if {$fp} { dict set c p [flip [dict get $c p]] }
                if {$fn} { dict set c n [flip [dict get $c n]] }
                walk [concat $order [list $c]] $others $uses
            }
        }
    }
}

proc gentle::place::mirror {order} {
    set result {}
    foreach col [lreverse $order] {
        lappend result [dict create p [flip [dict get $col p]] n [flip [dict get $col n]]]
    }
    return $result
}

proc gentle::place::signature {order} {
    set s {}
    foreach col $order {
        foreach row {p n} {
            set f [dict get $col $row]
            if {$f eq {}} {
                lappend s -
            } else {
                lappend s [dict get $f device]/[dict get $f index]/[dict get $f left]
            }
        }
    }
    return $s
}

proc gentle::place::compare {a b} {
    foreach k {1 2} {
        set d [expr {[lindex $a $k] - [lindex $b $k]}]
        if {$d != 0} { return $d }
    }
    return [string compare [signature [lindex $a 0]] [signature [lindex $b 0]]]
}

# the same ordering one site wider, with the room put in each gap in turn
proc gentle::place::widened {candidate uses extra} {
    lassign $candidate order sites density
    set n [llength $order]
    if {$n < 2} { return {} }
    set site [gentle::slice::get site]
    lassign [measure $order $uses] gates natural
    set room [expr {$extra * $site}]
    set result {}
    for {set g 0} {$g < $n - 1} {incr g} {
        set slack [lrepeat [expr {$n - 1}] 0]
        lset slack $g $room
        lassign [measure $order $uses $slack] gates wide
        if {$wide == $natural + $extra} {
            lappend result [list $order $wide $density $gates]
        }
    }
    return $result
}
