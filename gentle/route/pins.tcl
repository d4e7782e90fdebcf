proc gentle::route::Reach {term} {
    return [list [dict get $term x0] [dict get $term x1]]
}

# contacts, row links and gate runs of the signal nets
proc gentle::route::Terminals {terminals lines ports jumpers_everywhere {picks {}} {every 0}} {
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
        foreach run [Runs $lines $net] {
            set spots [PadSites $run $lines $terminals $every]
            if {![llength $spots]} {
                error "route: no room for a gate contact on $net"
            }
            set key [list $net [lindex $run 0 0] [lindex $run 0 6]]
            set pick [expr {[dict exists $picks $key] ? [dict get $picks $key] : 0}]
            lassign [lindex $spots $pick] line centre across
            set landing [expr {$across ? [Rule Cnt_a] : [Rule Cnt_a] + 2 * [Rule M1_c1]}]
            lassign [Around $centre $landing] x0 x1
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
        lassign [Reach $term] x0 x1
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

# a jumper off its column reaches it with a Metal2 stub from each via
proc gentle::route::JumperShapes {net x ty by {column {}}} {
    if {$column eq {}} { set column $x }
    set va [Rule V1_a]
    set shapes {}
    foreach y [list $ty $by] {
        lappend shapes [box via1 $net $x $y $va $va]
        lappend shapes [box m1 $net $x $y [expr {$va + 2 * [Rule V1_c]}] [expr {$va + 2 * [Rule V1_c1]}]]
    }
    set mw [expr {max([Rule Mn_a], $va + 2 * [Rule Mn_c])}]
    lassign [Around $by $va] ylo -
    lassign [Around $ty $va] - yhi
    set ylo [expr {$ylo - [Rule Mn_c1]}]
    set yhi [expr {$yhi + [Rule Mn_c1]}]
    lassign [Around $column $mw] x0 x1
    lappend shapes [list m2 $net $x0 $ylo $x1 $yhi]
    if {$column != $x} {
        lassign [Around $x [expr {$va + 2 * [Rule Mn_c1]}]] vx0 vx1
        set sx0 [expr {min($x0, $vx0)}]
        set sx1 [expr {max($x1, $vx1)}]
        set tall [expr {$va + 2 * [Rule Mn_c]}]
        lassign [Around $by $tall] b0 b1
        lassign [Around $ty $tall] t0 t1
        lappend shapes [list m2 $net $sx0 [expr {min($b0, $ylo)}] $sx1 $b1]
        lappend shapes [list m2 $net $sx0 $t0 $sx1 [expr {max($t1, $yhi)}]]
    }
    return $shapes
}

# a jumper on a pin column takes one Metal2 column, and a port's jumper there
# is its pin
proc gentle::route::PlaceJumpers {terms base ports width} {
    set va [Rule V1_a]
    set land [expr {$va + 2 * [Rule V1_c]}]
    set tall [expr {$va + 2 * [Rule V1_c1]}]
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
            lassign [Around $x $land] lx0 lx1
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
        set tys [lsort -unique -integer [list [expr {($ty0 + $ty1) / 2}] [expr {$ty1 + [Rule M1_c1] - $tall / 2}] \
            [expr {$ty0 - [Rule M1_c1] + $tall / 2}]]]
        set bys [lsort -unique -integer [list [expr {($by0 + $by1) / 2}] [expr {$by0 - [Rule M1_c1] + $tall / 2}] \
            [expr {$by1 + [Rule M1_c1] - $tall / 2}]]]
        set options {}
        set heights {}
        foreach ty $tys { foreach by $bys { lappend heights [list $ty $by [expr {abs($ty - ($ty0 + $ty1) / 2) + abs($by - ($by0 + $by1) / 2)}]] } }
        set heights [lsort -integer -index 2 $heights]
        foreach option $xs {
            lassign $option x pin column
            foreach pair $heights {
                lassign $pair ty by
                Trial
                set fresh [JumperShapes $net $x $ty $by $column]
                if {[Clash $base $fresh $width] ne {}} continue
                # reach of both the vias and the column
                set reach [expr {$va + 2 * [Rule V1_c1]}]
                lassign [Around $x $reach] x0 x1
                if {$column ne {}} {
                    lassign [Around $column $reach] c0 c1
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
    variable jumper_steps
    variable steps_left $jumper_steps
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
    variable steps_left
    if {![llength $choices]} { return $chosen }
    lassign [lindex $choices 0] index options
    set taken {}
    foreach pick $chosen { lappend taken {*}[lindex $pick 2] }
    foreach option $options {
        if {[incr steps_left -1] < 0} { return {} }
        Trial
        lassign $option placed fresh
        if {[llength $taken] && [Clash $taken $fresh $width] ne {}} continue
        set result [JumperSearch [lrange $choices 1 end] [concat $chosen [list [list $index $placed $fresh]]] $width]
        if {$result ne {}} { return $result }
    }
    return {}
}

# a drop joins a contact to its trunk through Metal2, so the trunks between
# pass under it. A trunk within a via's reach of the contact takes a Metal1
# strap instead, because the two vias would be too close.
proc gentle::route::DropShapes {net row box y} {
    lassign $box x0 y0 x1 y1
    set va [Rule V1_a]
    set land [expr {$va + 2 * [Rule V1_c]}]
    set tall [expr {$va + 2 * [Rule V1_c1]}]
    set cx [expr {($x0 + $x1) / 2}]
    set top [expr {$y1 + [Rule M1_c1]}]
    set bottom [expr {$y0 - [Rule M1_c1]}]
    if {$row eq "p"} {
        set vy [expr {$bottom + $tall / 2}]
    } else {
        set vy [expr {$top - $tall + $tall / 2}]
    }
    set near [expr {$va + [Rule V1_b]}]
    if {$row eq "p" && $y > $vy - $near || $row eq "n" && $y < $vy + $near} {
        lassign [Around $y [Rule M1_a]] lo hi
        return [list [list m1 $net $x0 [expr {min($bottom, $lo)}] $x1 [expr {max($top, $hi)}]]]
    }
    set mw [expr {max([Rule Mn_a], $va + 2 * [Rule Mn_c])}]
    lassign [Around [expr {min($y, $vy)}] $va] ylo -
    lassign [Around [expr {max($y, $vy)}] $va] - yhi
    set ylo [expr {$ylo - [Rule Mn_c1]}]
    set yhi [expr {$yhi + [Rule Mn_c1]}]
    set least [expr {([Rule Mn_d] + $mw - 1) / $mw}]
    if {$yhi - $ylo < $least} {
        if {$row eq "p"} { set ylo [expr {$yhi - $least}] } else { set yhi [expr {$ylo + $least}] }
    }
    lassign [Around $cx $mw] mx0 mx1
    return [list [box via1 $net $cx $vy $va $va] [box m1 $net $cx $vy $land $tall] \
        [list m2 $net $mx0 $ylo $mx1 $yhi] {*}[TrunkVia $net $cx $y]]
}

proc gentle::route::TrunkVia {net x y} {
    set va [Rule V1_a]
    return [list [box via1 $net $x $y $va $va] \
        [box m1 $net $x $y [expr {$va + 2 * [Rule V1_c1]}] [expr {$va + 2 * [Rule V1_c]}]]]
}

# long enough for Mn_d and two tracks
proc gentle::route::PinShape {net x y} {
    set height [gentle::slice::get height]
    set va [Rule V1_a]
    set w [expr {max([Rule Mn_a], $va + 2 * [Rule Mn_c])}]
    set length [expr {max(([Rule Mn_d] + $w - 1) / $w, $va + 2 * [Rule Mn_c1])}]
    set length [expr {max($length, [gentle::slice::get track_pitch] * 2)}]
    set margin [expr {([Rule Mn_b] + 1) / 2}]
    lassign [Around $y $length] y0 y1
    if {$y0 < $margin} { set y1 [expr {$y1 + $margin - $y0}]; set y0 $margin }
    if {$y1 > $height - $margin} { set y0 [expr {$y0 - ($y1 - $height + $margin)}]; set y1 [expr {$height - $margin}] }
    lassign [Around $x $w] x0 x1
    return [list m2 $net $x0 $y0 $x1 $y1]
}

# with drops, a column clear of the contacts comes before a nearer one over them
proc gentle::route::Pins {signal terms ports width {drops 0}} {
    set site [gentle::slice::get site]
    set offset [gentle::slice::get pin_offset]
    set mw [expr {max([Rule Mn_a], [Rule V1_a] + 2 * [Rule Mn_c])}]
    set clear [expr {$mw + [Rule Mn_b]}]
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
    set reach [expr {[Rule V1_a] / 2 + [Rule V1_c1] + [Rule M1_b]}]
    set result [dict create]
    set taken {}
    foreach term $terms {
        if {[dict get $term kind] eq "jump" && [dict get $term pin]} {
            dict set result [dict get $term net] [dict get $term column]
            lappend taken [dict get $term column]
        }
    }
    # fewest free columns first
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
            # no crossing of another net's link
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
