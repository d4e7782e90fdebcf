# channel demand of an ordering from its nets alone. A split column counts one
# more at its gate, because its two pads take two heights.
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
        # row links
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

    # a pair of nets ordered both ways must cross once, which takes one
    # height more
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
