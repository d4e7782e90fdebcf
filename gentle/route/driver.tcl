# returns {shapes trunks}, each trunk {net y pin}
proc gentle::route::RoutePlacement {order gates sites ports uses} {
    set width [expr {$sites * [gentle::slice::get site]}]
    set step [expr {[gentle::slice::get track_pitch] / 6}]
    set reasons {}
    variable variants
    variable move_steps
    variable backtrack_steps
    foreach {doglegs jumpers downward search short} $variants {
        set trim [expr {$search in {choice moves} ? $step : 0}]
        set key $trim,$short
        if {![info exists placement($key)]} {
            set placement($key) [Fixed $order $gates $width $uses $trim $short]
            set shapes [lindex $placement($key) 0]
            foreach s $shapes {
                if {[set c [Clash [lsearch -all -inline -not -exact $shapes $s] [list $s] $width]] ne {}} {
                    error "route: placement clash [lindex $c 1] with $s"
                }
            }
        }
        lassign $placement($key) shapes terminals lines
        if {[catch {
            set moves [expr {$search eq "moves"}]
            lassign [Terminals $terminals $lines $ports $jumpers {} $moves] signal terms
            lassign [PlaceJumpers $terms $shapes $ports $width] terms base
            if {$search in {choice moves}} {
                set pins [Pins $signal $terms $ports $width 1]
                set segments [Segments $signal $terms $pins $doglegs]
                set filled [AssignTracks $segments $terms [Constraints $segments $terms $lines 1] $base $width \
                    $moves [expr {$moves ? $move_steps : {}}]]
                set segments [lindex $filled 2]
            } else {
                set pins [Pins $signal $terms $ports $width]
                set segments [Segments $signal $terms $pins $doglegs]
                set edges [Constraints $segments $terms $lines]
                if {[Tangled $edges [llength $segments]]} {
                    lassign [Untangle $terms $terminals $lines $ports $jumpers $signal $width $doglegs] \
                        terms pins segments edges
                }
                if {[catch {LeftEdge $segments $terms $edges $base $width $downward} filled options]} {
                    if {[SpentStop $options]} { throw {GENTLE TRIALS} $filled }
                    if {!$downward} { error $filled }
                    set filled [Backtrack $segments $terms $edges $base $width $backtrack_steps]
                }
            }
            lassign $filled placed track
            # whole-cell checks, then M1_d for each Metal1 piece, since a
            # jumper leaves its contacts' Metal1 apart from the trunk
            if {[set c [Clash $placed $placed $width]] ne {}} {
                error "route: clash [lindex $c 0] with [lindex $c 1]"
            }
            if {[set e [Enclosure $placed]] ne {}} {
                lassign $e via metal reason
                error "route: Via1 of [lindex $via 1] at [lrange $via 2 end], [expr {$metal eq "m1" ? "Metal1" : "Metal2"}] $reason"
            }
            foreach net $signal {
                foreach island [Islands $net $placed] {
                    set placed [GrowIsland $net $island $placed $width]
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
            if {[SpentStop $options]} { throw {GENTLE TRIALS} $message }
            lappend reasons $message
            continue
        }
        return $result
    }
    error "route: no clean route in $sites sites: [join [lsort -unique $reasons] {; }]"
}

# the candidates and their widenings by one and two sites, cheapest first
proc gentle::route::route_candidates {name candidates uses ports} {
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
        if {[catch {RoutePlacement $order $gates $sites $ports $uses} routed options]} {
            if {[SpentStop $options]} {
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

# connected Metal1 of a net
proc gentle::route::Islands {net shapes} {
    set own [lsearch -all -inline -regexp $shapes "^m1 [list $net] "]
    set groups {}
    foreach s $own {
        set joined [list $s]
        set rest {}
        foreach g $groups {
            set touch 0
            foreach o $g {
                lassign [Gaps $s $o] dx dy
                if {($dx < 0 && $dy <= 0) || ($dx <= 0 && $dy < 0)} { set touch 1; break }
            }
            if {$touch} { lappend joined {*}$g } else { lappend rest $g }
        }
        set groups [concat $rest [list $joined]]
    }
    return $groups
}

proc gentle::route::GrowIsland {net island shapes width} {
    set short [expr {[Rule M1_d] - [UnionArea [lmap s $island {lrange $s 2 5}]]}]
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
            if {[UnionArea [lmap r [concat $rest [list $grown]] {lrange $r 2 5}]] < [Rule M1_d]} continue
            if {[Clash $others [list $grown] $width] eq {}} {
                return [concat $others [list $grown]]
            }
        }
    }
    error "route: a Metal1 piece of $net is under M1_d and cannot grow"
}
