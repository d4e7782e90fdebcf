namespace eval gentle::place {
    variable supplies {VDD VSS}

    # bounded search: seed, moves shared by the starts, candidates kept
    variable seed 20261220
    variable moves 40000
    variable keep 12
    variable state 0
    variable last_search {}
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

# pairing keys, strictest first: the rails count as one net
proc gentle::place::pairing_key {finger rule} {
    variable supplies
    set diffusion [lsort [lmap side {left right} {
        set net [dict get $finger $side]
        expr {$net in $supplies ? [lindex $supplies 0] : $net}
    }]]
    switch -- $rule {
        both      { return [list [dict get $finger gate] $diffusion] }
        diffusion { return $diffusion }
        gate      { return [dict get $finger gate] }
        any       { return {} }
    }
}

proc gentle::place::columns {fingers} {
    set ps {}
    set ns {}
    foreach f $fingers {
        if {[dict get $f type] eq "pmos"} { lappend ps $f } else { lappend ns $f }
    }
    set partner [lrepeat [llength $ps] -1]
    set taken [lrepeat [llength $ns] 0]

    # each pass pairs what the stricter passes left
    foreach rule {both diffusion gate any} {
        set nkeys [lmap n $ns { pairing_key $n $rule }]
        for {set i 0} {$i < [llength $ps]} {incr i} {
            if {[lindex $partner $i] >= 0} continue
            set key [pairing_key [lindex $ps $i] $rule]
            for {set j 0} {$j < [llength $ns]} {incr j} {
                if {![lindex $taken $j] && [lindex $nkeys $j] eq $key} {
                    lset partner $i $j
                    lset taken $j 1
                    break
                }
            }
        }
    }

    set columns {}
    foreach p $ps j $partner {
        lappend columns [dict create p $p n [expr {$j < 0 ? {} : [lindex $ns $j]}]]
    }
    foreach n $ns t $taken {
        if {!$t} { lappend columns [dict create p {} n $n] }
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

# diffusion from the cell side to the first gate edge
proc gentle::place::end_margin {} {
    return [expr {[rule Act_b] / 2 + [rule Cnt_c] + [rule Cnt_a] + [rule Cnt_f]}]
}

# gap widths for shared, stacked and broken diffusion
proc gentle::place::spacings {} {
    return [list [expr {2 * [rule Cnt_f] + [rule Cnt_a]}] [rule Gat_b] \
        [expr {2 * ([rule Cnt_f] + [rule Cnt_a] + [rule Cnt_c]) + [rule Act_b]}]]
}

# gap between the gate edges of two neighbouring columns
proc gentle::place::gap {left right uses spacings} {
    lassign $spacings shared stacked broken
    set gap 0
    foreach row {p n} {
        set a [dict get $left $row]
        set b [dict get $right $row]
        if {$a eq {} || $b eq {}} continue
        set net [dict get $a right]
        if {$net ne [dict get $b left]} {
            return $broken
        } elseif {[internal $net $uses]} {
            set gap [expr {max($gap, $stacked)}]
        } else {
            set gap [expr {max($gap, $shared)}]
        }
    }
    # neighbours in different rows only still keep their poly a break apart
    if {$gap == 0} { return $broken }
    return $gap
}

proc gentle::place::column_length {col} {
    return [expr {max([lengthof [dict get $col p]], [lengthof [dict get $col n]])}]
}

# x of every gate's left edge and the cell width in sites
proc gentle::place::measure {order uses {slack {}}} {
    set site [gentle::slice::get site]
    set spacings [spacings]
    set x [end_margin]
    set k 0
    set gates {}
    set prev {}
    foreach col $order {
        if {$k} {
            incr x [gap $prev $col $uses $spacings]
            if {[llength $slack]} { incr x [lindex $slack $k-1] }
        }
        lappend gates $x
        incr x [column_length $col]
        set prev $col
        incr k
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
    set first [dict create]
    set last [dict create]
    set i 0
    foreach col $order {
        foreach row {p n} {
            set f [dict get $col $row]
            if {$f eq {}} continue
            foreach net [list [dict get $f gate] [dict get $f left] [dict get $f right]] {
                if {$net in $supplies} continue
                if {![dict exists $first $net]} { dict set first $net $i }
                dict set last $net $i
            }
        }
        incr i
    }

    # a net adds one at its first column and takes it off at its last
    set step [lrepeat [expr {$i + 1}] 0]
    dict for {net lo} $first {
        set hi [dict get $last $net]
        lset step $lo [expr {[lindex $step $lo] + 1}]
        lset step $hi [expr {[lindex $step $hi] - 1}]
    }
    set worst 0
    set n 0
    foreach d [lrange $step 0 end-2] {
        incr n $d
        if {$n > $worst} { set worst $n }
    }
    return $worst
}

# exhaustive up to limit fingers, the bounded search above it
proc gentle::place::candidates {columns uses limit} {
    variable found
    variable last_search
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
        set result [bounded $columns $uses]
        dict set last_search fingers $fingers
        dict set last_search limit $limit
        return $result
    }
    walk {} $columns $uses
    set unique [lsort -command gentle::place::compare [distinct $found]]
    set last_search [dict create path exhaustive fingers $fingers limit $limit \
        orderings [llength $found] candidates [llength $unique]]
    return $unique
}

# a mirrored sequence is the same layout
proc gentle::place::distinct {candidates} {
    set seen [dict create]
    set unique {}
    foreach c $candidates {
        set key [layout [lindex $c 0]]
        set mirror [layout [mirror [lindex $c 0]]]
        if {[dict exists $seen $key] || [dict exists $seen $mirror]} continue
        dict set seen $key 1
        lappend unique $c
    }
    return $unique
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

# the signature without finger numbers: fingers of one device are alike, so
# orders that only exchange them draw the same layout
proc gentle::place::layout {order} {
    return [regsub -all {/[0-9]+/} [signature $order] {/}]
}

proc gentle::place::compare {a b} {
    foreach k {1 2} {
        set d [expr {[lindex $a $k] - [lindex $b $k]}]
        if {$d != 0} { return $d }
    }
    return [string compare [signature [lindex $a 0]] [signature [lindex $b 0]]]
}

# the same ordering wider by extra sites, with the room put in each gap in
# turn, then at either end, where it gives pins a column beside the devices
proc gentle::place::widened {candidate uses extra} {
    lassign $candidate order sites density - base
    set n [llength $order]
    if {$n < 2} { return {} }
    if {![llength $base]} { set base [lrepeat [expr {$n - 1}] 0] }
    set site [gentle::slice::get site]
    lassign [measure $order $uses $base] gates natural
    set room [expr {$extra * $site}]
    set ends [list [list $order [expr {$natural + $extra}] $density [lmap g $gates {expr {$g + $room}}]] \
        [list $order [expr {$natural + $extra}] $density $gates]]
    set result {}
    for {set g 0} {$g < $n - 1} {incr g} {
        set slack $base
        lset slack $g [expr {[lindex $base $g] + $room}]
        lassign [measure $order $uses $slack] gates wide
        if {$wide == $natural + $extra} {
            lappend result [list $order $wide $density $gates]
        }
    }
    return [concat $result $ends]
}

# gaps between neighbouring columns where the diffusion is broken
proc gentle::place::breaks {order} {
    set count 0
    set prev {}
    foreach col $order {
        if {$prev ne {}} {
            set shared 0
            set broken 0
            foreach row {p n} {
                set a [dict get $prev $row]
                set b [dict get $col $row]
                if {$a eq {} || $b eq {}} continue
                if {[dict get $a right] eq [dict get $b left]} { incr shared } else { incr broken }
            }
            if {$broken || !$shared} { incr count }
        }
        set prev $col
    }
    return $count
}

# an integer in 0 .. range-1 from a linear congruential generator (Numerical
# Recipes constants), kept here so that every Tcl build gives the same sequence
proc gentle::place::random {range} {
    variable state
    set state [expr {(1664525 * $state + 1013904223) & 0xFFFFFFFF}]
    return [expr {($state * $range) >> 32}]
}

# Euler trails through one row's diffusion graph, as {column from to} steps
proc gentle::place::trails {columns row} {
    set adjacency [dict create]
    set ends [dict create]
    set k 0
    foreach col $columns {
        set f [dict get $col $row]
        if {$f ne {}} {
            set a [dict get $f left]
            set b [dict get $f right]
            dict set ends $k [list $a $b]
            dict lappend adjacency $a $k
            if {$b ne $a} { dict lappend adjacency $b $k }
        }
        incr k
    }

    # odd vertices are joined to an extra vertex named {}, which no net can be
    set odd 0
    dict for {net edges} $adjacency {
        set degree 0
        foreach e $edges {
            incr degree [expr {[llength [lsort -unique [dict get $ends $e]]] == 1 ? 2 : 1}]
        }
        if {$degree % 2} {
            dict set ends v$odd [list {} $net]
            dict lappend adjacency {} v$odd
            dict lappend adjacency $net v$odd
            incr odd
        }
    }

    set used [dict create]
    set next [dict map {net edges} $adjacency { expr 0 }]
    set result {}
    set starts [dict keys $adjacency]
    if {$odd} { set starts [linsert $starts 0 {}] }
    foreach start $starts {
        # Hierholzer, iterative
        set stack [list [list $start {}]]
        set circuit {}
        while {[llength $stack]} {
            lassign [lindex $stack end] vertex arrival
            set edges [dict get $adjacency $vertex]
            set i [dict get $next $vertex]
            while {$i < [llength $edges] && [dict exists $used [lindex $edges $i]]} { incr i }
            dict set next $vertex $i
            if {$i < [llength $edges]} {
                set e [lindex $edges $i]
                dict set used $e 1
                lassign [dict get $ends $e] a b
                lappend stack [list [expr {$a eq $vertex ? $b : $a}] $e]
            } else {
                lappend circuit [list $vertex $arrival]
                set stack [lrange $stack 0 end-1]
            }
        }

        # split at the extra vertex into trails
        set trail {}
        for {set i 0} {$i < [llength $circuit] - 1} {incr i} {
            lassign [lindex $circuit $i] from e
            set to [lindex $circuit $i+1 0]
            if {[string match v* $e]} {
                if {[llength $trail]} { lappend result $trail }
                set trail {}
            } else {
                lappend trail [list $e $from $to]
            }
        }
        if {[llength $trail]} { lappend result $trail }
    }
    return $result
}

# columns along the trails of one row, then the columns that row leaves empty
proc gentle::place::trail_order {columns row} {
    set order {}
    set placed [dict create]
    foreach trail [trails $columns $row] {
        foreach step $trail {
            lassign $step k from to
            set col [lindex $columns $k]
            if {[dict get $col $row left] ne $from} {
                dict set col $row [flip [dict get $col $row]]
            }
            lappend order $col
            dict set placed $k 1
        }
    }
    set k 0
    foreach col $columns {
        if {![dict exists $placed $k]} { lappend order $col }
        incr k
    }
    return [orient $order [expr {$row eq "p" ? "n" : "p"}]]
}

# turn each finger of one row to share with its left neighbour, else its right
proc gentle::place::orient {order row} {
    set previous {}
    for {set k 0} {$k < [llength $order]} {incr k} {
        set f [dict get [lindex $order $k] $row]
        if {$f eq {}} {
            set previous {}
            continue
        }
        set turn 0
        if {[dict get $f left] eq $previous} {
            set turn 0
        } elseif {[dict get $f right] eq $previous} {
            set turn 1
        } elseif {$k + 1 < [llength $order]} {
            set g [dict get [lindex $order $k+1] $row]
            if {$g ne {} && [dict get $f right] ni [list [dict get $g left] [dict get $g right]]
                    && [dict get $f left] in [list [dict get $g left] [dict get $g right]]} {
                set turn 1
            }
        }
        if {$turn} {
            set f [flip $f]
            lset order $k [dict replace [lindex $order $k] $row $f]
        }
        set previous [dict get $f right]
    }
    return $order
}

# one random move as {order gaps columns run}: the gaps and column lengths it
# can change and the run it reverses, or {} where it changes nothing or leaves
# a column empty
proc gentle::place::move {order kind} {
    set n [llength $order]
    set i [random $n]
    set j [random [expr {$n - 1}]]
    if {$j >= $i} { incr j }
    set lengths {}
    switch -- $kind {
        swap {
            set a [lindex $order $i]
            lset order $i [lindex $order $j]
            lset order $j $a
        }
        reverse {
            # prefer a run that starts and ends on one net of a row, because
            # its reversal keeps the diffusion shared at both ends
            set row [expr {[random 2] ? "p" : "n"}]
            set f [dict get [lindex $order $i] $row]
            if {$f ne {}} {
                set closed {}
                for {set k 0} {$k < $n} {incr k} {
                    set g [dict get [lindex $order $k] $row]
                    if {$k == $i || $g eq {}} continue
                    if {$k > $i && [dict get $g right] eq [dict get $f left]} { lappend closed $k }
                    if {$k < $i && [dict get $g left] eq [dict get $f right]} { lappend closed $k }
                }
                if {[llength $closed]} { set j [lindex $closed [random [llength $closed]]] }
            }
            if {$i > $j} { lassign [list $j $i] i j }
            set order [lreplace $order $i $j {*}[mirror [lrange $order $i $j]]]
            return [list $order [list [expr {$i - 1}] $j] {} [list $i $j]]
        }
        flip {
            set col [lindex $order $i]
            set row [expr {[random 2] ? "p" : "n"}]
            if {[dict get $col $row] eq {}} { set row [expr {$row eq "p" ? "n" : "p"}] }
            dict set col $row [flip [dict get $col $row]]
            lset order $i $col
            set j $i
        }
        repair {
            set a [lindex $order $i]
            set b [lindex $order $j]
            if {[dict get $a n] eq [dict get $b n]} { return {} }
            set na [dict get $a n]
            dict set a n [dict get $b n]
            dict set b n $na
            foreach col [list $a $b] {
                if {[dict get $col p] eq {} && [dict get $col n] eq {}} { return {} }
            }
            lset order $i $a
            lset order $j $b
            set lengths [list $i $j]
        }
    }
    set gaps [lsort -integer -unique [list [expr {$i - 1}] $i [expr {$j - 1}] $j]]
    return [list $order $gaps $lengths {}]
}

# Euler trail starts improved by a fixed count of seeded local moves
proc gentle::place::bounded {columns uses} {
    variable seed
    variable moves
    variable keep
    variable state
    variable pool
    variable last_search
    set state $seed
    set pool [dict create]
    set site [gentle::slice::get site]
    set spacings [spacings]

    set starts {}
    foreach row {p n} {
        set order [trail_order $columns $row]
        if {$order ni $starts && [mirror $order] ni $starts} { lappend starts $order }
    }

    # the starts share the moves equally
    set kept 0
    set start_scores {}
    set share [expr {$moves / [llength $starts]}]
    foreach start $starts {
        set order $start
        set n [llength $order]
        set gaps [gaps $order $uses $spacings]
        set extent [extent $order $gaps]
        set sites [expr {($extent + $site - 1) / $site}]
        set density [density $order]
        lappend start_scores [list $sites $density]
        remember $order $sites $density
        if {$n < 2} continue

        for {set m 0} {$m < $share} {incr m} {
            set kind [lindex {swap reverse flip repair} [random 4]]
            set proposal [move $order $kind]
            if {$proposal eq {}} continue
            lassign $proposal next changed lengths run

            # width from the changed gaps alone, so that most rejections are cheap
            set width $extent
            set renewed {}
            foreach g $changed {
                if {$g < 0 || $g > $n - 2} continue
                set value [gap [lindex $next $g] [lindex $next $g+1] $uses $spacings]
                incr width [expr {$value - [lindex $gaps $g]}]
                lappend renewed $g $value
            }
            foreach k $lengths {
                incr width [expr {[column_length [lindex $next $k]] - [column_length [lindex $order $k]]}]
            }
            set wide [expr {($width + $site - 1) / $site}]
            if {$wide > $sites} continue
            set crossing [density $next]
            if {$wide == $sites && $crossing > $density} continue

            # a re-pairing stays only if it gains, because it can split a
            # shared gate and the score does not count channel contacts
            if {$kind eq "repair" && $wide == $sites && $crossing == $density} continue

            set order $next
            if {[llength $run]} {
                lassign $run i j
                set gaps [lreplace $gaps $i $j-1 {*}[lreverse [lrange $gaps $i $j-1]]]
            }
            foreach {g value} $renewed { lset gaps $g $value }
            set extent $width
            set sites $wide
            set density $crossing
            incr kept
            remember $order $sites $density
        }
    }

    set result {}
    foreach entry [ranked] {
        lassign $entry sites density - order
        lassign [measure $order $uses] gates
        lappend result [list $order $sites $density $gates]
    }
    set last_search [dict create path bounded seed $seed moves [expr {$share * [llength $starts]}] \
        starts [llength $starts] start_scores $start_scores kept $kept candidates [llength $result]]
    return $result
}

proc gentle::place::gaps {order uses spacings} {
    set result {}
    for {set k 1} {$k < [llength $order]} {incr k} {
        lappend result [gap [lindex $order $k-1] [lindex $order $k] $uses $spacings]
    }
    return $result
}

# raw width before rounding to sites
proc gentle::place::extent {order gaps} {
    set x [expr {2 * [end_margin] + [tcl::mathop::+ 0 {*}$gaps]}]
    foreach col $order { incr x [column_length $col] }
    return $x
}

# keep an order in the pool, once with its mirror image; the pool is cut back
# to the best keep entries whenever it holds four times as many
proc gentle::place::remember {order sites density} {
    variable pool
    variable keep
    if {[dict size $pool] >= $keep} {
        lassign [lindex [ranked] end] worst_sites worst_density
        if {$sites > $worst_sites || ($sites == $worst_sites && $density > $worst_density)} return
    }
    lassign [signatures $order] own key
    if {[dict exists $pool $key]} return
    dict set pool $key [list $sites $density $own $order]
    if {[dict size $pool] > 4 * $keep} {
        set trimmed [dict create]
        foreach entry [ranked] {
            dict set trimmed [lindex [signatures [lindex $entry 3]] 1] $entry
        }
        set pool $trimmed
    }
}

# the signature of an order, and the pool's key: the lesser of its layout
# and its mirror image's
proc gentle::place::signatures {order} {
    set own [signature $order]
    set mine [layout $order]
    set other [layout [mirror $order]]
    return [list $own [expr {[string compare $other $mine] < 0 ? $other : $mine}]]
}

# the best keep entries of the pool, in compare order
proc gentle::place::ranked {} {
    variable pool
    variable keep
    set entries [lsort -index 2 [dict values $pool]]
    set entries [lsort -integer -index 1 $entries]
    return [lrange [lsort -integer -index 0 $entries] 0 $keep-1]
}

# a column order stated for a cell: one column a line, "P LEFT N LEFT", each
# half a finger named DEVICE or DEVICE.INDEX with the net on its left, or
# "- -" for a half left empty, and "room N" between two columns for N sites
# more between them; '#' starts a comment. Every finger is used exactly once,
# and an error names the line that breaks this. Returns the order and the
# room of each gap
proc gentle::place::stated {fingers path} {
    if {[catch {open $path r} channel]} {
        error "place: cannot read the stated order $path"
    }
    set text [read $channel]
    close $channel
    set used [dict create]
    set order {}
    set slack {}
    set room 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq {}} continue
        if {[lindex $line 0] eq "room"} {
            if {[llength $line] != 2 || ![string is integer -strict [lindex $line 1]] || [lindex $line 1] < 1} {
                error "place: $path line $number: room is \"room N\" with N a whole number of sites"
            }
            if {![llength $order] || $room} {
                error "place: $path line $number: room stands between two columns"
            }
            set room [expr {[lindex $line 1] * [gentle::slice::get site]}]
            continue
        }
        if {[catch {llength $line} count] || $count != 4} {
            error "place: $path line $number: a column is four words, P LEFT N LEFT: $line"
        }
        set col [dict create]
        foreach {name left} $line row {p n} {
            if {$name eq "-"} {
                if {$left ne "-"} { error "place: $path line $number: an empty half is \"- -\"" }
                dict set col $row {}
                continue
            }
            set index 0
            set device $name
            regexp {^(.+)\.([0-9]+)$} $name -> device index
            set found {}
            foreach f $fingers {
                if {[dict get $f device] eq $device && [dict get $f index] == $index} { set found $f }
            }
            if {$found eq {}} {
                error "place: $path line $number: no finger $name in the netlist"
            }
            set type [expr {$row eq "p" ? "pmos" : "nmos"}]
            if {[dict get $found type] ne $type} {
                error "place: $path line $number: $name is not a [expr {$row eq "p" ? "P" : "N"}] finger"
            }
            if {[dict exists $used $name]} {
                error "place: $path line $number: $name is stated twice"
            }
            dict set used $name 1
            if {[dict get $found left] ne $left} { set found [flip $found] }
            if {[dict get $found left] ne $left} {
                error "place: $path line $number: $name has no diffusion on net $left"
            }
            dict set col $row $found
        }
        if {[dict get $col p] eq {} && [dict get $col n] eq {}} {
            error "place: $path line $number: a column with neither half"
        }
        if {[llength $order]} { lappend slack $room }
        set room 0
        lappend order $col
    }
    if {$room} {
        error "place: $path: room after the last column"
    }
    foreach f $fingers {
        set name [dict get $f device]
        if {[dict get $f index] != 0} { append name .[dict get $f index] }
        if {![dict exists $used $name]} {
            error "place: $path: finger $name is not in the stated order"
        }
    }
    return [list $order $slack]
}
