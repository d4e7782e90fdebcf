package require tcltest 2.2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
set probe [file join $root tests gds_probe.py]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set work [makeDirectory layout-run]

exec [file join $root cells export.sh] gentle_inv_1 [file join $work netlist]
set inverter [file join $work netlist gentle_inv_1.spice]
set tgate [file join $root tests cases place tgate.spice]

set f [open $kit]
set kittext [read $f]
close $f
regexp {"Gat_b": ([0-9.]+)} $kittext -> gat_b

proc run {args} {
    global root
    set status [catch {exec [file join $root gentle gentle.sh] {*}$args 2>@1} output]
    return [list $status $output]
}

proc listing {dir} {
    if {![file isdirectory $dir]} { return {} }
    return [lsort [glob -nocomplain -tails -directory $dir *]]
}

# the kit deck with one value changed, written next to the runs
proc deck {key value} {
    global kittext work
    set count [regsub "\"$key\": \[0-9.\]+" $kittext "\"$key\": $value" text]
    if {$count != 1} { error "test setup: $key matched $count times in the kit deck" }
    return [makeFile $text deck_$key.json $work]
}

# one build per netlist and deck, kept for later cases
proc build {netlist {key {}} {value {}}} {
    global work built kit
    set name [file rootname [file tail $netlist]]
    set tag $name[expr {$key eq {} ? {} : "_$key"}]
    if {[info exists built($tag)]} { return $built($tag) }
    set rules [expr {$key eq {} ? $kit : [deck $key $value]}]
    set out [file join $work out_$tag]
    lassign [run $netlist [file join $work run_$tag] -out $out -rules $rules] status output
    if {$status} { error "gentle.sh on $tag failed: $output" }
    set built($tag) [list $out $name]
    return $built($tag)
}

# one {x0 y0 x1 y1} in um per merged polygon, or per strip with -strips
proc shapes {build layer args} {
    global python probe
    lassign $build out name
    set boxes {}
    foreach line [split [exec $python $probe [file join $out gds $name.gds] $name $layer {*}$args] \n] {
        if {$line ne {}} { lappend boxes $line }
    }
    return $boxes
}

proc um {value} {
    return [format %.3f $value]
}

proc overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {min($ax1, $bx1) > max($ax0, $bx0) && min($ay1, $by1) > max($ay0, $by0)}]
}

# Activ polygons inside the NWell are the P diffusion
proc diffusions {build} {
    set wells [shapes $build 31/0]
    set p {}
    set n {}
    foreach a [shapes $build 1/0] {
        set inside 0
        foreach w $wells {
            if {[overlaps $a $w]} { set inside 1 }
        }
        if {$inside} { lappend p $a } else { lappend n $a }
    }
    return [list $p $n]
}

proc over {box boxes} {
    foreach b $boxes {
        if {[overlaps $box $b]} { return 1 }
    }
    return 0
}

# Metal1 strip heights along each trunk the report lists. A trunk is the
# widest strip wider than tall that the trunk's centre line runs through.
proc trunk_heights {build} {
    lassign $build out name
    set f [open [file join $out gentle $name.txt]]
    set report [read $f]
    close $f
    set strips [shapes $build 8/0 --strips]
    set heights {}
    foreach {- net y} [regexp -all -inline -line {^net (\S+) trunk y ([0-9.]+)} $report] {
        set best {}
        set widest 0
        foreach s $strips {
            lassign $s x0 y0 x1 y1
            if {$y0 < $y && $y < $y1 && $x1 - $x0 > $y1 - $y0 && $x1 - $x0 > $widest} {
                set best [um [expr {$y1 - $y0}]]
                set widest [expr {$x1 - $x0}]
            }
        }
        if {$best eq {}} { set best none }
        lappend heights $net $best
    }
    return $heights
}

proc unique_heights {heights} {
    return [lsort -unique [dict values $heights]]
}

test layout-1.1 {a transmission gate column has separate P and N gates, a poly space apart} -body {
    set b [build $tgate]
    set polys [shapes $b 5/0]
    set pairs {}
    foreach a $polys {
        foreach c $polys {
            lassign $a ax0 ay0 ax1 ay1
            lassign $c cx0 cy0 cx1 cy1
            if {min($ax1, $cx1) > max($ax0, $cx0) && $ay1 < $cy0} { lappend pairs [list $a $c] }
        }
    }
    lassign [diffusions $b] p n
    set seen [list pairs [llength $pairs]]
    if {[llength $pairs] == 1} {
        lassign [lindex $pairs 0] lower upper
        set gap [expr {[lindex $upper 1] - [lindex $lower 3]}]
        lappend seen upper_on_p [over $upper $p] upper_on_n [over $upper $n] \
            lower_on_n [over $lower $n] lower_on_p [over $lower $p] \
            gap_at_least_gat_b [expr {$gap >= $gat_b - 1e-9}]
    }
    set seen
} -result {pairs 1 upper_on_p 1 upper_on_n 0 lower_on_n 1 lower_on_p 0 gap_at_least_gat_b 1}

test layout-2.1 {Metal2 pins are exactly Mn_a wide, for an odd step count and for the kit} -body {
    set result {}
    foreach b [list [build $inverter Mn_a 0.205] [build $inverter]] {
        set widths {}
        foreach s [shapes $b 10/0] {
            lassign $s x0 - x1 -
            lappend widths [um [expr {$x1 - $x0}]]
        }
        lappend result [lsort -unique $widths]
    }
    set result
} -result {0.205 0.200}

# a listed miss, run by make misses: the inverter's trunks lie wholly inside
# their Via1 landings, so its GDS cannot show M1_a (signoff/pending)
test layout-3.1 {the inverter's Metal1 trunks are exactly M1_a tall} -constraints listedMiss -body {
    list [unique_heights [trunk_heights [build $inverter M1_a 0.155]]] \
        [unique_heights [trunk_heights [build $inverter]]]
} -result {0.155 0.160}

test layout-3.2 {the transmission gate's Metal1 trunks are exactly M1_a tall} -body {
    list [unique_heights [trunk_heights [build $tgate M1_a 0.155]]] \
        [unique_heights [trunk_heights [build $tgate]]]
} -result {0.155 0.160}

test layout-4.1 {a V1_a under Magic's Via1 cut stops the build and writes nothing} -body {
    set out [file join $work stopped_v1]
    file mkdir $out
    makeFile keep marker $out
    lassign [run $inverter [file join $work run_v1] -out $out -rules [deck V1_a 0.185]] status output
    list $status [regexp {cuts: V1_a: } $output] [listing $out]
} -result {1 1 marker}

test layout-4.2 {a Cnt_a under Magic's Cont cut stops the build and writes nothing} -body {
    set out [file join $work stopped_cnt]
    file mkdir $out
    makeFile keep marker $out
    lassign [run $inverter [file join $work run_cnt] -out $out -rules [deck Cnt_a 0.155]] status output
    list $status [regexp {cuts: Cnt_a: } $output] [listing $out]
} -result {1 1 marker}

# status, painted equals cut count, one cut in every painted via, vias found
proc cut_count {build} {
    global python probe
    lassign $build out name
    set status [catch {exec $python $probe --count [file join $out mag $name.mag] \
        [file join $out gds $name.gds] $name 2>@1} output]
    set lines [split $output \n]
    set per {}
    foreach line $lines {
        if {[regexp {^via1 .* cuts ([0-9]+)$} $line -> n]} { lappend per $n }
    }
    set balanced [regexp -line {^painted ([0-9]+) cuts \1$} $output]
    set ones [expr {[llength $per] > 0 && [lsort -unique $per] eq "1"}]
    return [list $status $balanced $ones [expr {[llength $per] > 0}]]
}

test layout-4.3 {the inverter's GDS has one Via1 cut for every via1 in its .mag} -body {
    cut_count [build $inverter]
} -result {0 1 1 1}

test layout-4.4 {the transmission gate's GDS has one Via1 cut for every via1 in its .mag} -body {
    cut_count [build $tgate]
} -result {0 1 1 1}

# X reaches its trunk from one contact through a Metal2 drop that is drawn
# before the pin, off the pin grid
test layout-5.1 {the 4-drive buffer's port X is its Metal2 pin on a pin column, not a contact's drop} -body {
    lassign [build [file join $root tests cases place buf4.spice]] out name
    set f [open [file join $out lef $name.lef]]
    set text [read $f]
    close $f
    regexp {PIN X\s.*?RECT ([0-9.]+) [0-9.]+ ([0-9.]+) } $text -> x0 x1
    set centre [expr {round(($x0 + $x1) * 100)}]
    # pin columns sit at 0.24 um and every 0.48 um on
    list [expr {($centre - 48) % 96}] [expr {round(($x1 - $x0) * 1000)}]
} -result {0 200}

cleanupTests
