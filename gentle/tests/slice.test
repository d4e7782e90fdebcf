package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set repo    [file dirname [file dirname $testDir]]
source [file join $repo gentle rules.tcl]
source [file join $repo tech slice.tcl]

# fail rather than skip without the kit rule file
set kitFailed [catch {gentle::rules::load} kitMessage]

# error message of a derive, or ok
proc deriveMsg {{overrides {}}} {
    if {[catch {gentle::slice::derive $overrides} msg]} { return $msg }
    return ok
}

# every test leaves the default template behind
proc reset {} { catch {gentle::slice::derive} }

test slice-0.1 {the kit's rule file loads (fails when PDK_ROOT or the file is missing)} -body {
    if {$kitFailed} { error $kitMessage }
    file tail [gentle::rules::source]
} -result sg13g2_tech_default.json

# template

test slice-1.1 {derived heights, site and free Metal1 tracks} -setup reset -body {
    list [gentle::slice::get height] [gentle::slice::get site] \
        [gentle::slice::get track_pitch] [gentle::slice::get tracks]
} -result {756 96 84 {168 252 336 420 504 588}}

test slice-1.2 {free tracks are the k*pitch clear of both rails by M1_b} -setup reset -body {
    set h [gentle::slice::get height]
    set rail [expr {[gentle::slice::get rail_width] / 2}]
    set wire [expr {[gentle::rule M1_a] / 2}]
    set s [gentle::rule M1_b]
    set expect {}
    for {set k 1} {$k <= 8} {incr k} {
        set y [expr {$k * 84}]
        if {$y - $wire - $rail >= $s && $h - $rail - $y - $wire >= $s} { lappend expect $y }
    }
    expr {$expect eq [gentle::slice::get tracks]}
} -result 1

test slice-1.3 {row bounds, NWell and pSD bands} -setup reset -body {
    lmap k {nrow prow nwell psd ptap ntap} { gentle::slice::get $k }
} -result {{96 288} {412 660} {350 834} {352 720} {-30 30} {726 786}}

test slice-1.4 {every value bounded by rules lists them} -setup reset -body {
    lmap k {rail_width nwell nwell_side psd nrow prow tracks
            tap_pitch_sites tap_reach_p tap_reach_n
            site height track_pitch pin_offset pin_pitch ptap ntap psd_strip} {
        list $k [gentle::slice::rules_of $k]
    }
} -result {{rail_width M1_a} {nwell NW_e} {nwell_side NW_c} {psd pSD_d1}\
    {nrow {pSD_j Act_b NW_d M1_b M1_c1 Cnt_c}} {prow {NW_c pSD_i Act_b M1_b M1_c1 Cnt_c}}\
    {tracks {M1_a M1_b}} {tap_pitch_sites {LU_a LU_b}} {tap_reach_p LU_a}\
    {tap_reach_n LU_b} {site {}} {height {}} {track_pitch {}} {pin_offset {}}\
    {pin_pitch {}} {ptap {}} {ntap {}} {psd_strip {}}}

# tap pitch

# largest pitch in sites with both tap reaches inside LU_a and LU_b
# (reach = pitch * site / 2 + row-to-tie height)
test slice-2.1 {largest tap pitch passes, one site more fails on LU_a} -setup reset -body {
    set half [expr {[gentle::slice::get site] / 2}]
    lassign [gentle::slice::get prow] pb -
    lassign [gentle::slice::get nrow] - nt
    set ntapBottom [lindex [gentle::slice::get ntap] 0]
    set ptapTop [lindex [gentle::slice::get ptap] 1]
    set maxP [expr {([gentle::rule LU_a] - ($ntapBottom - $pb)) / $half}]
    set maxN [expr {([gentle::rule LU_b] - ($nt - $ptapTop)) / $half}]
    set max [expr {min($maxP, $maxN)}]
    list [expr {$maxP < $maxN}] $max [deriveMsg [list tap_pitch $max]] \
        [string match {slice: LU_a: *} [deriveMsg [list tap_pitch [expr {$max + 1}]]]]
} -cleanup reset -result {1 76 ok 1}

# rail width

test slice-3.1 {a rail as wide as M1_a passes} -body {
    set w [gentle::slice::um [gentle::rule M1_a]]
    list [deriveMsg [list rail_width $w]] [gentle::slice::get rail_width]
} -cleanup reset -result {ok 32}

test slice-3.2 {a rail one grid step under M1_a fails naming M1_a} -body {
    deriveMsg [list rail_width [gentle::slice::um [expr {[gentle::rule M1_a] - 1}]]]
} -cleanup reset -match glob -result {slice: M1_a: *}

# bad given values

test slice-4.1 {a garbled rail width fails} -body {
    deriveMsg {rail_width x}
} -cleanup reset -result {slice: rail_width is not a length: x}

test slice-4.2 {a track count of 0 or 2.5 fails} -body {
    list [deriveMsg {tracks 0}] [deriveMsg {tracks 2.5}]
} -cleanup reset -result {{slice: tracks is not a whole number: 0}\
    {slice: tracks is not a whole number: 2.5}}

test slice-4.3 {a non-finite length fails with a slice: message} -body {
    list [deriveMsg {rail_width Inf}] [deriveMsg {kit_nwell_y NaN}]
} -cleanup reset -match glob -result {{slice: rail_width *} {slice: kit_nwell_y *}}

# kit edges

# the first failing edge is one step above p_top - NW_c - Act_a, because
# derive keeps the P row NW_c inside the NWell edge
test slice-5.1 {raising kit_nwell_y keeps NW_c, then fails on the row height} -setup reset -body {
    set pt [lindex [gentle::slice::get prow] 1]
    set edge [expr {$pt - [gentle::rule NW_c] - [gentle::rule Act_a]}]
    set last [deriveMsg [list kit_nwell_y [gentle::slice::um $edge]]]
    set inside [expr {[lindex [gentle::slice::get prow] 0] - [lindex [gentle::slice::get nwell] 0]}]
    set next [deriveMsg [list kit_nwell_y [gentle::slice::um [expr {$edge + 1}]]]]
    list $last [expr {$inside == [gentle::rule NW_c]}] $next
} -cleanup reset -match glob -result {ok 1 {slice: Act_a: prow is 0.145 um tall*}}

# at tie_half 0.30 the tie is 0.18 um from the N row (Act_b is 0.21) and
# leaves its pSD strip (pSD_c1), because the N row bottom does not move
test slice-5.2 {a taller tie that crowds the N row fails} -body {
    deriveMsg {tie_half 0.30}
} -cleanup reset -match glob -result {slice: *}

test slice-5.3 {a tie just tall enough for its contact passes, one step less fails} -body {
    gentle::slice::derive {tie_half 0.15}
    list [catch {gentle::slice::derive {tie_half 0.145}} message] $message
} -cleanup {
    gentle::slice::derive
} -result {1 {slice: Cnt_c: a tie 0.290 um tall cannot enclose its contact}}

cleanupTests
