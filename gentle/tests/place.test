package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set repo    [file dirname [file dirname $testDir]]
set cases   [file join $repo tests cases place]
foreach part {rules netlist place} {
    source [file join $repo gentle $part.tcl]
}
source [file join $repo tech slice.tcl]

# fail rather than skip without the kit rule file
set kitFailed [catch {gentle::rules::load; gentle::slice::derive} kitMessage]

# devices of one cell given as M cards
proc devices {cards} {
    dict get [gentle::netlist::parse ".subckt t A B Y VDD VSS\n$cards\n.ends"] devices
}

# cell, fingers, uses and columns of a case netlist
proc prep {name} {
    set cell [gentle::netlist::read [file join $::cases $name.spice]]
    set fingers [gentle::place::fingers [dict get $cell devices]]
    set uses [gentle::place::net_uses $fingers [dict get $cell ports]]
    return [list $cell $fingers $uses [gentle::place::columns $fingers]]
}

# a hand-made finger
proc fg {type gate left right} {
    dict create type $type gate $gate left $left right $right w 148 l 26 device M$gate index 0
}
proc col {p n} { dict create p $p n $n }

# gate nets of each column, "-" for an empty row
proc gatesOf {columns} {
    lmap c $columns {
        lmap r {p n} { expr {[dict get $c $r] eq {} ? "-" : [dict get $c $r gate]} }
    }
}

# P and N finger of each column as device/index, "-" for an empty row
proc pairsOf {columns} {
    lmap c $columns {
        lmap r {p n} {
            set f [dict get $c $r]
            expr {$f eq {} ? "-" : "[dict get $f device]/[dict get $f index]"}
        }
    }
}

# width, density and signature of each candidate
proc scoresOf {candidates} {
    lmap c $candidates { list [lindex $c 1] [lindex $c 2] [gentle::place::signature [lindex $c 0]] }
}

# the DICE case and its bounded search, run once for the tests that read it
proc dice {} {
    if {![info exists ::diceRun]} {
        lassign [prep dice] cell fs uses cols
        set ::diceRun [list $fs $uses $cols [gentle::place::candidates $cols $uses 8] \
            $gentle::place::last_search]
    }
    return $::diceRun
}

proc R {name} { gentle::rule $name }
proc endMargin {} { expr {[R Act_b] / 2 + [R Cnt_c] + [R Cnt_a] + [R Cnt_f]} }

test place-0.1 {the kit's rule file loads and the template derives} -body {
    if {$kitFailed} { error $kitMessage }
    gentle::slice::get height
} -result 756

# fingers

test place-1.1 {a device wider than its row folds into equal fingers} -body {
    set w [gentle::netlist::size 2.00u]
    lassign [gentle::slice::get nrow] nb nt
    # the smallest fold on the grid that fits the row
    for {set nf 1} {$w % $nf || $w / $nf > $nt - $nb} {incr nf} {}
    set fs [gentle::place::fingers [devices "MM1 Y A VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1"]]
    list $nf [llength $fs] [lsort -unique [lmap f $fs {dict get $f w}]] \
        [lmap f $fs {dict get $f left}]
} -result {4 4 100 {VSS Y VSS Y}}

test place-1.2 {a width that cannot fold on the grid fails} -body {
    # 0.965 um is 193 steps, a prime over the 192-step N row
    gentle::place::fingers [devices "MM1 Y A VSS VSS sg13_lv_nmos w=0.965u l=0.13u"]
} -returnCodes error -match glob -result {place: MM1: *}

# m copies the whole device (twice w for m=2) rather than spreading w over
# ng*m fingers
test place-1.3 {m=2 draws twice the width} -body {
    set fs [gentle::place::fingers [devices "MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=2"]]
    tcl::mathop::+ {*}[lmap f $fs {dict get $f w}]
} -result 296

# columns

test place-2.1 {P and N fingers pair by gate; an unpaired finger stands alone} -body {
    gatesOf [gentle::place::columns [gentle::place::fingers [devices "
        MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
        MM2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
        MM3 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
        MM4 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
        MM5 Y Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u"]]]
} -result {{B B} {A A} {- Y}}

test place-2.2 {equal gate and diffusion beats equal diffusion, which beats equal gate} -body {
    # the rails count as one net, so VDD-Y and Y-VSS are equal diffusion
    set cols [gentle::place::columns [list \
        [fg pmos A VDD Y] [fg pmos C VDD Z] \
        [fg nmos A VSS W] [fg nmos B Y VSS] [fg nmos A Y VSS] [fg nmos D VSS Z]]]
    lmap c $cols {
        lmap r {p n} { expr {[dict get $c $r] eq {} ? "-" : "[dict get $c $r gate]/[dict get $c $r left]"} }
    }
} -result {{A/VDD A/Y} {C/VDD D/VSS} {- A/VSS} {- B/Y}}

test place-2.3 {leftover P and N fingers pair as split-gate columns} -body {
    gatesOf [gentle::place::columns [list \
        [fg pmos A VDD p] [fg pmos B p Y] [fg nmos C VSS n] [fg nmos D n Y] [fg nmos E Y VSS]]]
} -result {{A C} {B D} {- E}}

test place-2.4 {the first cells keep their pairing by gate} -body {
    lmap name {inv buf c2} { pairsOf [lindex [prep $name] 3] }
} -result {{{MM2/0 MM1/0}} {{MM2/0 MM1/0} {MM4/0 MM3/0} {MM4/1 MM3/1}} {{MM3/0 MM1/0} {MM4/0 MM2/0}}}

test place-2.5 {DICE: each input-split inverter, write gate and the output inverter is one column} -body {
    lassign [dice] fs uses cols
    list [llength $fs] [pairsOf $cols] [gatesOf $cols] \
        [expr {[pairsOf $cols] eq [pairsOf [gentle::place::columns $fs]]}]
} -result {14 {{MP1/0 MN1/0} {MP2/0 MN2/0} {MP3/0 MN3/0} {MP4/0 MN4/0} {MP5/0 MN5/0} {MP6/0 MN6/0} {MP7/0 MN7/0}} {{N4 N2} {N1 N3} {N2 N4} {N3 N1} {NCK CLK} {NCK CLK} {N1 N1}} 1}

# measure

test place-3.1 {an inverter is 3 sites} -body {
    lassign [prep inv] cell fs uses cols
    gentle::place::measure $cols $uses
} -result {89 3}

test place-3.2 {stacked gates on an uncontacted node are Gat_b apart} -body {
    # c2: P VDD-A-pm-B-Y over N VSS-A-nm-B-Y, natural order
    lassign [prep c2] cell fs uses cols
    set m [endMargin]
    list [expr {[gentle::place::measure $cols $uses] eq
        [list [list $m [expr {$m + 26 + [R Gat_b]}]] 3]}] [gentle::place::measure $cols $uses]
} -result {1 {{89 151} 3}}

test place-3.3 {a contacted shared node takes 2*Cnt_f+Cnt_a, the wider row wins} -body {
    # nand2: N VSS-B-nm-A-Y shares nm (Gat_b), P VDD-B-Y-A-VDD shares Y
    lassign [prep nand2] cell fs uses cols
    lassign $cols a b
    dict set a p [gentle::place::flip [dict get $a p]]
    set m [endMargin]
    set got [gentle::place::measure [list $b $a] $uses]
    list [expr {$got eq [list [list $m [expr {$m + 26 + 2 * [R Cnt_f] + [R Cnt_a]}]] 4]}] $got
} -result {1 {{89 191} 4}}

# density

test place-4.1 {one net over three columns gives density at least 1} -body {
    gentle::place::density [list [col [fg pmos n VDD a] {}] [col [fg pmos n b c] {}] \
        [col [fg pmos n d VDD] {}]]
} -result 1

test place-4.2 {the worst gap is found first or last} -body {
    # a and b join columns 0-1, c joins 1-2
    set order [list [col [fg pmos VDD a b] {}] [col [fg pmos VDD a c] [fg nmos VSS b VSS]] \
        [col [fg pmos VDD c VDD] {}]]
    list [gentle::place::density $order] [gentle::place::density [lreverse $order]]
} -result {2 2}

# candidates

test place-5.1 {buffer: least width 5, sorted by width then density} -body {
    lassign [prep buf] cell fs uses cols
    set cs [gentle::place::candidates $cols $uses 8]
    set keys [lmap c $cs { list [lindex $c 1] [lindex $c 2] }]
    set sorted [expr {$keys eq [lsort -index 0 -integer [lsort -index 1 -integer $keys]]}]
    list [lindex $cs 0 1] $sorted
} -result {5 1}

test place-5.2 {compare puts the narrower first in either order} -body {
    lassign [prep buf] cell fs uses cols
    set cs [gentle::place::candidates $cols $uses 8]
    set a [lindex $cs 0]
    set b [lindex $cs end]
    list [lindex $a 1] [lindex $b 1] \
        [expr {[gentle::place::compare $a $b] < 0}] [expr {[gentle::place::compare $b $a] > 0}] \
        [expr {[lindex [lsort -command gentle::place::compare [list $a $b]] 0] eq $a}] \
        [expr {[lindex [lsort -command gentle::place::compare [list $b $a]] 0] eq $a}]
} -match glob -result {5 * 1 1 1 1}

test place-5.3 {8 fingers take the exhaustive path, 9 the bounded one} -body {
    set paths {}
    foreach name {inv_ng4 inv_ng4_plus} {
        lassign [prep $name] cell fs uses cols
        set cs [gentle::place::candidates $cols $uses 8]
        lappend paths [llength $fs] [dict get $gentle::place::last_search path] \
            [expr {[llength $cs] > 0 && [llength [lindex $cs 0]] == 4}] \
            [expr {$cs eq [lsort -command gentle::place::compare $cs]}]
    }
    set paths
} -result {8 exhaustive 1 1 9 bounded 1 1}

test place-5.4 {8 fingers are within the limit of 8} -body {
    lassign [prep inv_ng4] cell fs uses cols
    set cs [gentle::place::candidates $cols $uses 8]
    list [llength $fs] [expr {[llength $cs] > 0}]
} -result {8 1}

# bounded search

test place-6.1 {the bounded search gives the same candidates in two runs} -body {
    lassign [dice] fs uses cols first search
    set again [gentle::place::candidates $cols $uses 8]
    list [expr {[scoresOf $again] eq [scoresOf $first]}] [expr {$again eq $first}] \
        [dict get $search seed] [dict get $search moves] [expr {[llength $first] <= $gentle::place::keep}]
} -result {1 1 20261220 40000 1}

test place-6.2 {on cells within the limit the bounded search finds the least width} -body {
    lmap name {buf c2} {
        lassign [prep $name] cell fs uses cols
        list [lindex [gentle::place::candidates $cols $uses 8] 0 1] \
            [lindex [gentle::place::bounded $cols $uses] 0 1]
    }
} -result {{5 5} {3 3}}

test place-6.3 {a P trail start of the DICE has the one break its four odd vertices force} -body {
    lassign [dice] fs uses cols
    gentle::place::breaks [gentle::place::trail_order $cols p]
} -result 1

test place-6.4 {DICE: the best candidate is 10 sites with one break} -body {
    lassign [dice] fs uses cols cs
    set best [lindex $cs 0]
    list [lindex $best 1] [gentle::place::breaks [lindex $best 0]] [lindex $best 2]
} -result {10 1 6}

test place-6.5 {the pool ranks unequal candidates the same in either order} -body {
    lassign [dice] fs uses cols cs
    set narrow [lrange [lindex $cs 0] 0 2]
    set order [lindex $narrow 0]

    # the paired order is wider; a reversed run of the best one is as narrow but denser
    set wide [list $cols [lindex [gentle::place::measure $cols $uses] 1] [gentle::place::density $cols]]
    set dense {}
    for {set i 0} {$i < 6 && $dense eq {}} {incr i} {
        for {set j [expr {$i + 1}]} {$j < 7 && $dense eq {}} {incr j} {
            set o [lreplace $order $i $j {*}[gentle::place::mirror [lrange $order $i $j]]]
            set c [list $o [lindex [gentle::place::measure $o $uses] 1] [gentle::place::density $o]]
            if {[lindex $c 1] == [lindex $narrow 1] && [lindex $c 2] > [lindex $narrow 2]} { set dense $c }
        }
    }

    set picks [list [lindex $wide 1] [lindex $dense 1] [lindex $dense 2]]
    foreach pair [list [list $narrow $wide] [list $wide $narrow] \
                       [list $narrow $dense] [list $dense $narrow]] {
        set gentle::place::pool {}
        foreach c $pair { gentle::place::remember {*}$c }
        lappend picks [expr {[lindex [gentle::place::ranked] 0 3] eq $order}]
    }
    set picks
} -match glob -result {1[1-9] 10 [7-9] 1 1 1 1}

test place-6.6 {QNUTL: the bounded search reaches the Euler bound of five breaks} -body {
    lassign [prep qnutl] cell fs uses cols
    set best [lindex [gentle::place::candidates $cols $uses 8] 0]
    list [llength $fs] [lindex $best 1] [gentle::place::breaks [lindex $best 0]]
} -result {64 38 5}

# a stated column order

proc statedOf {file} {
    lassign [prep buf] cell fs uses cols
    lindex [gentle::place::stated $fs [file join $::cases order $file]] 0
}

test place-7.1 {a stated order reads into its columns, each finger turned to its left net} -body {
    set order [statedOf buf.order]
    list [pairsOf $order] [lmap c $order { list [dict get $c p left] [dict get $c n left] }]
} -result {{{MM2/0 MM1/0} {MM4/0 MM3/0} {MM4/1 MM3/1}} {{VDD VSS} {Y Y} {VDD VSS}}}

test place-7.2 {every garbled or incomplete order fails, naming its line or finger} -body {
    lmap file {short_line unknown_finger twice wrong_row wrong_net left_out empty_column missing} {
        list $file [catch {statedOf $file.order} message] [lindex [regexp -inline {line [0-9]+|finger [A-Z0-9.]+|cannot read} $message] 0]
    }
} -result {{short_line 1 {line 2}} {unknown_finger 1 {line 4}} {twice 1 {line 4}} {wrong_row 1 {line 2}} {wrong_net 1 {line 3}} {left_out 1 {finger MM4.1}} {empty_column 1 {line 3}} {missing 1 {cannot read}}}

test place-7.3 {widening puts the room in each gap, then before the first column and after the last} -body {
    lassign [prep buf] cell fs uses cols
    set order [statedOf buf.order]
    lassign [gentle::place::measure $order $uses] gates sites
    set wide [gentle::place::widened [list $order $sites 0 $gates] $uses 2]
    set site [gentle::slice::get site]
    lassign [lrange $wide end-1 end] first last
    list [llength $wide] [expr {[lindex $first 1] - $sites}] \
        [expr {[lindex $first 3] eq [lmap g $gates {expr {$g + 2 * $site}}]}] \
        [expr {[lindex $last 1] - $sites}] [expr {[lindex $last 3] eq $gates}]
} -result {4 2 1 2 1}

test place-7.4 {room between two columns widens that gap only, and widening keeps it} -body {
    lassign [prep buf] cell fs uses cols
    lassign [gentle::place::stated $fs [file join $::cases order room.order]] order slack
    lassign [gentle::place::measure $order $uses] plain narrow
    lassign [gentle::place::measure $order $uses $slack] roomy wide
    set site [gentle::slice::get site]
    set widened [lindex [gentle::place::widened [list $order $wide 0 $roomy $slack] $uses 1] end]
    list $slack [expr {$wide - $narrow}] [expr {[lindex $roomy 0] == [lindex $plain 0]}] \
        [expr {[lindex $roomy 1] - [lindex $plain 1] == 2 * $site}] [expr {[lindex $widened 3] eq $roomy}] \
        [expr {[lindex $widened 1] == $wide + 1}]
} -result [list [list [expr {2 * 96}] 0] 2 1 1 1 1]

test place-7.5 {room at either end, of no sites or not in sites fails, naming its line} -body {
    lmap file {room_first room_last room_zero room_garbled} {
        list $file [catch {statedOf $file.order} message] [lindex [regexp -inline {line [0-9]+|after the last column} $message] 0]
    }
} -result {{room_first 1 {line 2}} {room_last 1 {after the last column}} {room_zero 1 {line 3}} {room_garbled 1 {line 3}}}

cleanupTests
