# cells built from parts: each distinct part drawn once as a cell, the parts
# painted side by side in one slice, and the nets between parts joined on
# horizontal Metal3 tracks with a Via2 onto each part's pin

namespace eval gentle::parts {
    # the order search
    variable exhaustive_parts 8
    variable order_moves 20000
    variable order_seed 1
    variable kept_orders 200
    variable assign_steps 100000
}

proc gentle::parts::Rule {name} {
    return [gentle::rule $name]
}

# Metal3 track heights inside the slice, at the block's 0.42 um pitch and clear
# of both edges, where the next row's tracks are
proc gentle::parts::Tracks {} {
    set pitch [gentle::slice::get track_pitch]
    set height [gentle::slice::get height]
    set tracks {}
    for {set y $pitch} {$y < $height} {incr y $pitch} { lappend tracks $y }
    return $tracks
}

# each distinct part routed as a cell, with a stated order where the orders
# folder holds PART.order
proc gentle::parts::draw {cell options} {
    set drawn [dict create]
    foreach instance [dict get $cell parts] {
        set name [dict get $instance subckt]
        if {[dict exists $drawn $name]} continue
        set part [dict get $cell subckts $name]
        set stated [file join [dict get $options -orders] $name.order]
        set own [dict replace $options -order [expr {[file exists $stated] ? $stated : {}}]]
        lassign [gentle::logic_cell $part $own {}] shapes sites lines
        set pins [dict create]
        foreach port [dict get $part ports] {
            if {$port in $gentle::route::supplies} continue
            set pin [gentle::paint::pin_of $port $shapes]
            if {$pin eq {}} { error "parts: part $name: port $port has no Metal2 pin" }
            dict set pins $port $pin
        }
        dict set drawn $name [dict create shapes $shapes sites $sites report $lines pins $pins \
            ends [Ends $shapes] trials $gentle::route::spent stated [file exists $stated]]
    }
    return $drawn
}

# the nets of the outermost P and N diffusion contacts at each side,
# {{p n} {p n}}
proc gentle::parts::Ends {shapes} {
    set result {}
    foreach side {left right} {
        set nets {}
        foreach layer {pdiffc ndiffc} {
            set best {}
            foreach s [lsearch -all -inline -exact -index 0 $shapes $layer] {
                lassign $s - net x0 - x1 -
                set key [expr {$side eq "left" ? $x0 : -$x1}]
                if {$best eq {} || $key < [lindex $best 0]} { set best [list $key $net] }
            }
            lappend nets [lindex $best 1]
        }
        lappend result $nets
    }
    return $result
}

# a part's shapes moved right by dx, its ports on the nets they join and its
# inner nets named as a flattened schematic names them (x1_NAME)
proc gentle::parts::Placed {shapes dx joins prefix} {
    set result {}
    foreach s $shapes {
        lassign $s layer net x0 y0 x1 y1
        if {[dict exists $joins $net]} {
            set net [dict get $joins $net]
        } elseif {$net ne $layer} {
            set net ${prefix}_$net
        }
        lappend result [list $layer $net [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]
    }
    return $result
}

# sites by which the right part can move onto the left one where both end on
# the supply strips, with the shapes that join the strips; 0 where they don't
proc gentle::parts::Share {left right drawn} {
    variable shares
    if {[info exists shares($left,$right)]} { return $shares($left,$right) }
    set shares($left,$right) {0 {}}
    set a [dict get $drawn $left]
    set b [dict get $drawn $right]
    set supplies $gentle::route::supplies
    if {[lindex [dict get $a ends] 1] ne $supplies || [lindex [dict get $b ends] 0] ne $supplies} {
        return $shares($left,$right)
    }
    set site [gentle::slice::get site]
    set width [expr {[dict get $a sites] * $site}]
    set identity [dict create VDD VDD VSS VSS]
    set ashapes [Placed [dict get $a shapes] 0 $identity a]
    for {set k [expr {[dict get $b sites] - 1}]} {$k >= 1} {incr k -1} {
        set dx [expr {$width - $k * $site}]
        set bshapes [Placed [dict get $b shapes] $dx $identity b]
        set bridges [Bridges $ashapes $bshapes]
        if {$bridges eq "apart"} continue
        if {[Seam [concat $ashapes $bridges] $bshapes [expr {$dx + [dict get $b sites] * $site}]] eq {}} {
            set shares($left,$right) [list $k $bridges]
            break
        }
    }
    return $shares($left,$right)
}

# diffusion and Metal1 that join the facing supply strips, or "apart" where a
# strip pair has no common height
proc gentle::parts::Bridges {ashapes bshapes} {
    set bridges {}
    foreach {layer net} {pdiff VDD ndiff VSS} {
        set right [lindex [lsort -integer -index 4 [lsearch -all -inline -exact -index 0 $ashapes $layer]] end]
        set left [lindex [lsort -integer -index 2 [lsearch -all -inline -exact -index 0 $bshapes $layer]] 0]
        lassign $right - anet ax0 ay0 ax1 ay1
        lassign $left - bnet bx0 by0 bx1 by1
        set y0 [expr {max($ay0, $by0)}]
        set y1 [expr {min($ay1, $by1)}]
        if {$y1 <= $y0 || $bx0 <= $ax0} { return apart }
        if {$bx0 > $ax1} { lappend bridges [list $layer $layer $ax1 $y0 $bx0 $y1] }

        # the straps over the two strips' contacts
        set contact [expr {$layer eq "pdiff" ? "pdiffc" : "ndiffc"}]
        set ac [lindex [lsort -integer -index 4 [lsearch -all -inline -exact -index 0 $ashapes $contact]] end]
        set bc [lindex [lsort -integer -index 2 [lsearch -all -inline -exact -index 0 $bshapes $contact]] 0]
        if {$ac eq {} || $bc eq {}} { return apart }
        set astrap [Strap $ashapes $ac]
        set bstrap [Strap $bshapes $bc]
        if {$astrap eq {} || $bstrap eq {}} { return apart }
        lassign $astrap - - mx0 my0 mx1 my1
        lassign $bstrap - - nx0 ny0 nx1 ny1
        set y0 [expr {max($my0, $ny0)}]
        set y1 [expr {min($my1, $ny1)}]
        if {$nx0 > $mx1 && $nx0 - $mx1 < [Rule M1_b]} {
            if {$y1 <= $y0} { return apart }
            lappend bridges [list m1 $net $mx1 $y0 $nx0 $y1]
        }
    }
    return $bridges
}

# the Metal1 of the contact's net that covers it
proc gentle::parts::Strap {shapes contact} {
    lassign $contact - net cx0 cy0 cx1 cy1
    foreach s [lsearch -all -inline -exact -index 0 $shapes m1] {
        lassign $s - snet x0 y0 x1 y1
        if {$snet eq $net && $x0 <= $cx0 && $x1 >= $cx1 && $y0 <= $cy0 && $y1 >= $cy1} { return $s }
    }
    return {}
}

# first clash where the right part's shapes meet the left part's: the
# router's checks, and the diffusion, contact and gate spacings that a
# router never meets between its own columns
proc gentle::parts::Seam {left right width} {
    # the rails overlap as one
    set height [gentle::slice::get height]
    set right [lmap s $right {
        lassign $s layer net - y0 - y1
        if {$layer eq "m1" && $net in $gentle::route::supplies && ($y0 < 0 || $y1 > $height)} continue
        set s
    }]
    set lo [expr {[lindex [lsort -integer -index 2 $right] 0 2] - 2 * [gentle::slice::get site]}]
    set near {}
    foreach s $left {
        if {[lindex $s 4] >= $lo} { lappend near $s }
    }
    set c [gentle::route::Clash $near $right $width]
    if {$c ne {}} { return $c }
    set all [concat $near $right]
    set contacts {ndiffc pdiffc polycont ntapc ptapc}
    foreach s $right {
        lassign $s layer net
        foreach o $near {
            lassign $o olayer onet
            if {$layer in {ndiff pdiff} && $olayer in {ndiff pdiff}} {
                # the diffusion of a row is one net here, since the shares
                # join only strips on the same supply
                if {[gentle::route::TooClose $s $o [Rule Act_b] 1] && ![gentle::route::Bridged $s $o $all]} {
                    return [list $s $o]
                }
            } elseif {$layer in $contacts && $olayer in $contacts} {
                if {[gentle::route::TooClose $s $o [Rule Cnt_b] 0]} { return [list $s $o] }
            } elseif {($layer in $contacts && $olayer eq "gate") || ($layer eq "gate" && $olayer in $contacts)} {
                if {[gentle::route::TooClose $s $o [Rule Cnt_f] 0]} { return [list $s $o] }
            } elseif {($layer in {gate poly} && $olayer in {ndiff pdiff}) || ($layer in {ndiff pdiff} && $olayer in {gate poly})} {
                # one part's poly over the other's diffusion would be a gate
                if {[gentle::route::TooClose $s $o [Rule Gat_d] 0]} { return [list $s $o] }
            }
        }
    }
    return {}
}

# x offset of each instance and the width in sites, with the shapes that join
# shared strips
proc gentle::parts::Positions {order instances drawn} {
    set site [gentle::slice::get site]
    set offsets {}
    set bridges {}
    set x 0
    set previous {}
    foreach i $order {
        set name [dict get [lindex $instances $i] subckt]
        if {$previous ne {}} {
            lassign [Share $previous $name $drawn] k joins
            set x [expr {$x - $k * $site}]
            foreach s $joins {
                lassign $s layer net x0 y0 x1 y1
                lappend bridges [list $layer $net [expr {$x0 + $start}] $y0 [expr {$x1 + $start}] $y1]
            }
        }
        lappend offsets $x
        set start $x
        set x [expr {$x + [dict get $drawn $name sites] * $site}]
        set previous $name
    }
    return [list $offsets [expr {$x / $site}] $bridges]
}

# the pins that each net joins outside its parts, {net {{instance port} ...}},
# for every net with two or more
proc gentle::parts::Joined {cell} {
    set pins [dict create]
    set k 0
    foreach instance [dict get $cell parts] {
        dict for {port net} [dict get $instance nets] {
            if {$net in $gentle::route::supplies} continue
            dict lappend pins $net [list $k $port]
        }
        incr k
    }
    set joined [dict create]
    dict for {net list} $pins {
        if {[llength $list] > 1} { dict set joined $net $list }
    }
    return [list $joined $pins]
}

# the ends of a trunk over pins at xs
proc gentle::parts::TrunkSpan {xs} {
    set end [expr {[Rule Vn_a] / 2 + [Rule Mn_c1]}]
    set xs [lsort -integer $xs]
    return [list [expr {[lindex $xs 0] - $end}] [expr {[lindex $xs end] + $end}]]
}

# the most trunks over any point, counting a gap under the Metal3 spacing as
# an overlap
proc gentle::parts::Density {spans} {
    set space [Rule Mn_b]
    set events {}
    foreach span $spans {
        lassign $span x0 x1
        lappend events [list $x0 1] [list [expr {$x1 + $space}] -1]
    }
    set most 0
    set count 0
    foreach e [lsort -integer -index 0 [lsort -integer -index 1 $events]] {
        incr count [lindex $e 1]
        set most [max $most $count]
    }
    return $most
}

proc gentle::parts::max {a b} { expr {$a > $b ? $a : $b} }

# the cheapest score an order can reach: over the width limit, trunks over
# one point, sites
proc gentle::parts::Bound {order instances drawn joined limit} {
    set positions [Positions $order $instances $drawn]
    lassign $positions offsets sites
    set spans {}
    dict for {net list} $joined {
        set xs {}
        foreach pin $list {
            lassign $pin k port
            set i [lsearch -exact $order $k]
            set name [dict get [lindex $instances $k] subckt]
            lassign [dict get $drawn $name pins $port] - - x0 - x1 -
            lappend xs [expr {[lindex $offsets $i] + ($x0 + $x1) / 2}]
        }
        lappend spans [TrunkSpan $xs]
    }
    return [list [expr {$sites > $limit}] [Density $spans] $sites]
}

# every order of up to exhaustive_parts parts, else a bounded search with
# a fixed seed and count of moves; the best orders by bound, with the count
# of orders scored and how
proc gentle::parts::Orders {instances drawn joined limit} {
    variable exhaustive_parts
    variable order_moves
    variable order_seed
    variable kept_orders
    set n [llength $instances]
    set scored {}
    if {$n <= $exhaustive_parts} {
        foreach order [Permutations [Range $n]] {
            lappend scored [list $order [Bound $order $instances $drawn $joined $limit]]
        }
        set how "exhaustive, [llength $scored] orders of $n parts"
    } else {
        # the placer's generator, seeded here, because every part has been
        # placed by now
        set gentle::place::state $order_seed
        set current [Range $n]
        set score [Bound $current $instances $drawn $joined $limit]
        set seen [dict create $current $score]
        for {set m 0} {$m < $order_moves} {incr m} {
            set next [Move $current]
            if {![dict exists $seen $next]} {
                dict set seen $next [Bound $next $instances $drawn $joined $limit]
            }
            set s [dict get $seen $next]
            if {[Compare $s $score] <= 0} {
                set current $next
                set score $s
            }
        }
        dict for {order s} $seen { lappend scored [list $order $s] }
        set how "bounded, $order_moves moves from seed $order_seed, [dict size $seen] orders of $n parts scored"
    }
    set ranked [lsort -command gentle::parts::CompareEntry $scored]
    return [list [lrange $ranked 0 [expr {$kept_orders - 1}]] $how]
}

proc gentle::parts::Range {n} {
    set result {}
    for {set i 0} {$i < $n} {incr i} { lappend result $i }
    return $result
}

proc gentle::parts::Permutations {items} {
    if {[llength $items] <= 1} { return [list $items] }
    set result {}
    foreach item $items {
        foreach rest [Permutations [lsearch -all -inline -not -exact $items $item]] {
            lappend result [linsert $rest 0 $item]
        }
    }
    return $result
}

# two places swapped, or one part moved to another place
proc gentle::parts::Move {order} {
    set n [llength $order]
    set i [gentle::place::random $n]
    set j [gentle::place::random [expr {$n - 1}]]
    if {$j >= $i} { incr j }
    if {[gentle::place::random 2]} {
        set a [lindex $order $i]
        lset order $i [lindex $order $j]
        lset order $j $a
        return $order
    }
    set item [lindex $order $i]
    return [linsert [lreplace $order $i $i] $j $item]
}

proc gentle::parts::Compare {a b} {
    foreach x $a y $b {
        if {$x < $y} { return -1 }
        if {$x > $y} { return 1 }
    }
    return 0
}

proc gentle::parts::CompareEntry {a b} {
    set c [Compare [lindex $a 1] [lindex $b 1]]
    if {$c != 0} { return $c }
    return [Compare [lindex $a 0] [lindex $b 0]]
}

# the y range that a Metal2 pin can grow over without coming closer than
# Mn_b to other nets' Metal2, inside the slice
proc gentle::parts::Reach {pin shapes} {
    lassign $pin - net x0 y0 x1 y1
    set space [Rule Mn_b]
    set lo [expr {($space + 1) / 2}]
    set hi [expr {[gentle::slice::get height] - ($space + 1) / 2}]
    foreach s [lsearch -all -inline -exact -index 0 $shapes m2] {
        lassign $s - snet sx0 sy0 sx1 sy1
        if {$snet eq $net || $sx0 >= $x1 + $space || $sx1 <= $x0 - $space} continue
        if {$sy0 >= $y1} {
            set hi [expr {min($hi, $sy0 - $space)}]
        } elseif {$sy1 <= $y0} {
            set lo [expr {max($lo, $sy1 + $space)}]
        } else {
            error "parts: Metal2 of $net and $snet overlap at x [gentle::slice::um $x0]"
        }
    }
    return [list $lo $hi]
}

# the Metal2 that a Via2 at height y needs under it
proc gentle::parts::Landing {y} {
    set half [expr {[Rule Vn_a] / 2 + [Rule Vn_c1]}]
    return [list [expr {$y - $half}] [expr {$y - $half + [Rule Vn_a] + 2 * [Rule Vn_c1]}]]
}

# the tracks by the Metal2 that the pins must grow to reach them, least
# first, because every added piece loads the net
proc gentle::parts::Nearest {pins} {
    set costs {}
    foreach y [Tracks] {
        lassign [Landing $y] ly0 ly1
        set cost 0
        foreach pin $pins {
            lassign [dict get $pin shape] - - - y0 - y1
            incr cost [expr {max(0, $y0 - $ly0) + max(0, $ly1 - $y1)}]
        }
        lappend costs [list $y $cost]
    }
    return [lmap c [lsort -integer -index 1 [lsort -integer -index 0 $costs]] {lindex $c 0}]
}

proc gentle::parts::Reaches {range y} {
    lassign $range lo hi
    lassign [Landing $y] y0 y1
    return [expr {$y0 >= $lo && $y1 <= $hi}]
}

# one track for each joined net, fewest distinct tracks first, and a landing
# for each port on a track that no trunk uses there; {} where none fits
proc gentle::parts::Assign {nets ports} {
    variable assign_steps
    variable steps
    set tracks [Tracks]
    set spans {}
    foreach net $nets { lappend spans [dict get $net span] }
    set lower [Density $spans]
    set steps $assign_steps
    for {set most $lower} {$most <= [llength $tracks]} {incr most} {
        set found [Descend $nets $ports {} $most]
        if {$found ne {}} { return $found }
        if {$steps <= 0} { return {} }
    }
    return {}
}

proc gentle::parts::Descend {nets ports chosen most} {
    variable steps
    if {[incr steps -1] < 0} { return {} }
    set k [llength $chosen]
    if {$k == [llength $nets]} {
        set landings [Landings $nets $chosen $ports]
        if {$landings eq "none"} { return {} }
        return [list $chosen $landings]
    }
    set net [lindex $nets $k]
    set used [lsort -unique $chosen]
    set space [Rule Mn_b]
    lassign [dict get $net span] x0 x1
    foreach y [Nearest [dict get $net pins]] {
        if {$y ni $used && [llength $used] >= $most} continue
        set ok 1
        foreach pin [dict get $net pins] {
            if {![Reaches [dict get $pin reach] $y]} { set ok 0; break }
        }
        if {!$ok} continue
        foreach other [lrange $nets 0 [expr {$k - 1}]] c $chosen {
            lassign [dict get $other span] ox0 ox1
            if {$c == $y && $x0 < $ox1 + $space && $ox0 < $x1 + $space} { set ok 0; break }
        }
        if {!$ok} continue
        set found [Descend $nets $ports [concat $chosen $y] $most]
        if {$found ne {}} { return $found }
        if {$steps < 0} { return {} }
    }
    return {}
}

# for each port, its first pin with a track that no trunk comes near,
# {net {pin y}}; "none" where a port has none
proc gentle::parts::Landings {nets chosen ports} {
    set pad [expr {[Rule Vn_a] / 2 + [Rule Mn_c1] + [Rule Mn_b]}]
    set result [dict create]
    dict for {port pins} $ports {
        set found {}
        foreach pin $pins {
            set x [dict get $pin x]
            foreach y [Nearest [list $pin]] {
                if {![Reaches [dict get $pin reach] $y]} continue
                set free 1
                foreach net $nets c $chosen {
                    lassign [dict get $net span] x0 x1
                    if {$c == $y && $x0 < $x + $pad && $x1 > $x - $pad} { set free 0; break }
                }
                if {$free} { set found [list $pin $y]; break }
            }
            if {$found ne {}} break
        }
        if {$found eq {}} { return none }
        dict set result $port $found
    }
    return $result
}

# the cell's shapes for one order: the parts, the strips' joins, and each
# net's pins, reach and trunk span
proc gentle::parts::Assemble {cell order drawn} {
    set instances [dict get $cell parts]
    lassign [Positions $order $instances $drawn] offsets sites bridges
    set shapes $bridges
    set pins {}
    foreach k $order x $offsets {
        set instance [lindex $instances $k]
        set name [dict get $instance subckt]
        set joins [dict get $instance nets]
        lappend shapes {*}[Placed [dict get $drawn $name shapes] $x $joins [dict get $instance name]]
        dict for {port pin} [dict get $drawn $name pins] {
            lappend pins [list $k $port [lindex [Placed [list $pin] $x $joins -] 0]]
        }
    }
    return [list $shapes $sites $pins]
}

# the pins of each joined net and of each port, with their reach
proc gentle::parts::Terminals {cell shapes pins joined} {
    set nets {}
    set byport [dict create]
    set bynet [dict create]
    foreach entry $pins {
        lassign $entry k port pin
        lassign $pin - net x0 - x1 -
        set record [dict create instance $k port $port shape $pin x [expr {($x0 + $x1) / 2}] reach [Reach $pin $shapes]]
        dict lappend bynet $net $record
    }
    dict for {net list} $joined {
        set xs [lmap r [dict get $bynet $net] {dict get $r x}]
        lappend nets [dict create net $net pins [dict get $bynet $net] span [TrunkSpan $xs]]
    }
    set nets [lsort -command gentle::parts::CompareSpan $nets]
    foreach port [dict get $cell ports] {
        if {$port in $gentle::route::supplies} continue
        if {![dict exists $bynet $port]} {
            error "parts: port $port of [dict get $cell cell] joins no part"
        }
        dict set byport $port [lsort -integer -index 1 [lmap r [dict get $bynet $port] {list $r [dict get $r x]}]]
        dict set byport $port [lmap r [dict get $byport $port] {lindex $r 0}]
    }
    return [list $nets $byport]
}

# the first net whose trunk comes nearer a side than half the Metal3
# spacing, which a neighbour's trunk may need
proc gentle::parts::Side {nets width} {
    set margin [expr {([Rule Mn_b] + 1) / 2}]
    foreach net $nets {
        lassign [dict get $net span] x0 x1
        if {$x0 < $margin || $x1 > $width - $margin} { return [dict get $net net] }
    }
    return {}
}

proc gentle::parts::CompareSpan {a b} {
    return [Compare [dict get $a span] [dict get $b span]]
}

# Metal2 grown to the trunks and landings, the Via2 and the Metal3
proc gentle::parts::Wires {shapes nets chosen landings} {
    set grow [dict create]
    set added {}
    set va [Rule Vn_a]
    set width [Rule Mn_a]
    foreach net $nets y $chosen {
        foreach pin [dict get $net pins] {
            dict lappend grow [dict get $pin shape] $y
            lappend added [gentle::route::box via2 [dict get $net net] [dict get $pin x] $y $va $va]
        }
        lassign [dict get $net span] x0 x1
        lassign [gentle::route::Around $y $width] y0 y1
        lappend added [list m3 [dict get $net net] $x0 $y0 $x1 $y1]
    }
    dict for {port landing} $landings {
        lassign $landing pin y
        dict lappend grow [dict get $pin shape] $y
    }
    set result {}
    set labels [dict create]
    foreach s $shapes {
        if {[dict exists $grow $s]} {
            lassign $s layer net x0 y0 x1 y1
            foreach y [dict get $grow $s] {
                lassign [Landing $y] ly0 ly1
                set y0 [expr {min($y0, $ly0)}]
                set y1 [expr {max($y1, $ly1)}]
            }
            set grown [list $layer $net $x0 $y0 $x1 $y1]
            dict set labels $s $grown
            lappend result $grown
        } else {
            lappend result $s
        }
    }
    set pins [dict create]
    dict for {port landing} $landings {
        set shape [dict get [lindex $landing 0] shape]
        dict set pins $port [expr {[dict exists $labels $shape] ? [dict get $labels $shape] : $shape}]
    }
    return [list [concat $result $added] $pins]
}

# {shapes sites report pins} of a cell built from parts
proc gentle::parts::build {cell options report} {
    return [combine $cell [draw $cell $options] $report]
}

# the parts, drawn, joined in the order of fewest Metal3 tracks
proc gentle::parts::combine {cell drawn report} {
    set name [dict get $cell cell]
    set instances [dict get $cell parts]
    set limit [expr {[gentle::slice::get tap_pitch_sites] - 1}]
    set routing 0
    lappend report "parts [llength $instances]"
    foreach instance $instances {
        set part [dict get $instance subckt]
        lappend report "part [dict get $instance name] $part"
    }
    dict for {part entry} $drawn {
        incr routing [dict get $entry trials]
        set how [expr {[dict get $entry stated] ? "from $part.order" : "from its own search"}]
        lappend report "drawn $part [dict get $entry sites] sites $how, routing trials [dict get $entry trials]"
        foreach line [dict get $entry report] { lappend report "  $part: $line" }
    }

    lassign [Joined $cell] joined
    lassign [Orders $instances $drawn $joined $limit] ranked how
    lappend report "order search $how"
    set tracks [llength [Tracks]]
    set best {}
    set tried 0
    set lines {}
    foreach entry $ranked {
        lassign $entry order bound
        if {$best ne {} && [Compare $bound [lindex $best 1]] >= 0} break
        incr tried
        lassign [Assemble $cell $order $drawn] shapes sites pins
        lassign [Terminals $cell $shapes $pins $joined] nets ports
        set names [lmap k $order {dict get [lindex $instances $k] name}]
        set side [Side $nets [expr {$sites * [gentle::slice::get site]}]]
        if {$side ne {}} {
            lappend lines "order tried $names: $sites sites, the trunk of $side would reach a side of the cell"
            continue
        }
        set found [Assign $nets $ports]
        if {$found eq {}} {
            lappend lines "order tried $names: $sites sites, [lindex $bound 1] trunks over one point, no tracks"
            continue
        }
        lassign $found chosen landings
        set used [llength [lsort -unique $chosen]]
        lappend lines "order tried $names: $sites sites, $used metal3 tracks"
        set score [list [expr {$sites > $limit}] $used $sites]
        if {$best eq {} || [Compare $score [lindex $best 1]] < 0} {
            set best [list $order $score $shapes $sites $nets $chosen $landings]
        }
    }
    lappend report "orders tried $tried" {*}$lines
    if {$best eq {}} {
        set least [lindex $ranked 0 1 1]
        if {$least > $tracks} {
            error "gentle: $name: no order of its parts joins them on the $tracks Metal3 tracks of the slice;\
                the best needs $least tracks over one point; nothing written"
        }
        error "gentle: $name: no order of its parts joins them on Metal3 ([join [lrange $lines 0 3] {; }]); nothing written"
    }
    lassign $best order score shapes sites nets chosen landings
    lassign [Wires $shapes $nets $chosen $landings] shapes pins
    set clash [Clash $shapes]
    if {$clash ne {}} { error "parts: $name: [join $clash { too near }]" }
    lappend report "order chosen [lmap k $order {dict get [lindex $instances $k] name}]"
    lappend report "metal3 tracks [llength [lsort -unique $chosen]] of $tracks"
    foreach net $nets y $chosen {
        lassign [dict get $net span] x0 x1
        lappend report "net [dict get $net net] metal3 y [gentle::slice::um $y] x [gentle::slice::um $x0] to [gentle::slice::um $x1]"
    }
    dict for {port landing} $landings {
        lassign $landing pin y
        lappend report "port $port pin x [gentle::slice::um [dict get $pin x]] reaches free metal3 y [gentle::slice::um $y]"
    }
    lappend report "trials $routing routing trials of the parts, $tried orders tried on Metal3"
    lappend report "width $sites sites"
    return [list $shapes $sites $report $pins]
}

# first pair of shapes of two nets nearer than their spacing on the layers
# that joining the parts adds to: grown pins, vias and trunks
proc gentle::parts::Clash {shapes} {
    foreach {layer rule} {m2 Mn_b via2 Vn_b m3 Mn_b} {
        set own [lsearch -all -inline -exact -index 0 $shapes $layer]
        set space [Rule $rule]
        for {set i 0} {$i < [llength $own]} {incr i} {
            set a [lindex $own $i]
            foreach b [lrange $own [expr {$i + 1}] end] {
                if {[lindex $a 1] ne [lindex $b 1] && [gentle::route::TooClose $a $b $space 0]} { return [list $a $b] }
            }
        }
    }
    return {}
}

# nets that keep a label: the cell's own storage nodes, and a part's as its
# flattened name
proc gentle::parts::labelled {shapes ports} {
    set result {}
    foreach net [lsort -unique [lmap s $shapes {lindex $s 1}]] {
        if {$net in $ports} continue
        if {[regexp {^[NX][0-9]+$} $net] || [regexp {^[^_]+_[NX][0-9]+$} $net]} { lappend result $net }
    }
    return $result
}
