# the kit edge values are shapes that sg13g2_stdcell row cells draw at their
# rails; tech/kit_edges.py compares them with the kit's GDS

namespace eval gentle::slice {
    variable given {
        site           0.48
        tracks         9
        track_pitch    0.42
        rail_width     0.44
        pin_offset     0.24
        tie_half       0.15
        kit_nwell_y    1.75
        kit_psd_y      1.76
        kit_tie_psd    0.18
        tap_pitch      72
    }
    variable t
    array set t {}
}

proc gentle::slice::u {um} {
    return [expr {int(round($um * 200.0))}]
}

proc gentle::slice::um {units} {
    return [format %.3f [expr {$units / 200.0}]]
}

proc gentle::slice::set_value {name value rules} {
    variable t
    set t($name) $value
    set t($name,rules) $rules
}

# build the template from the given values and the loaded rule table
proc gentle::slice::derive {{overrides {}}} {
    variable given
    variable t
    array unset t
    set g [dict merge $given $overrides]
    foreach key {site track_pitch rail_width pin_offset tie_half kit_nwell_y kit_psd_y kit_tie_psd} {
        set v [dict get $g $key]
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $v]} {
            error "slice: $key is not a length: $v"
        }
        set $key [u $v]
    }
    foreach key {tracks tap_pitch} {
        set v [dict get $g $key]
        if {![string is integer -strict $v] || $v < 1} {
            error "slice: $key is not a whole number: $v"
        }
        set $key $v
    }

    set_value site $site {}
    set_value height [expr {$tracks * $track_pitch}] {}
    set_value track_pitch $track_pitch {}
    set_value rail_width $rail_width {M1_a}
    set_value pin_offset $pin_offset {}
    set_value pin_pitch $site {}
    set height $t(height)
    set rail_half [expr {$rail_width / 2}]

    # ties of gentle_tap sit under the rails, as in the kit's cells
    set ptap_top $tie_half
    set ntap_bottom [expr {$height - $tie_half}]
    set ntap_top [expr {$height + $tie_half}]
    set_value ptap [list [expr {-$tie_half}] $ptap_top] {}
    set_value ntap [list $ntap_bottom $ntap_top] {}

    # wells and implant
    set nwell_top [expr {$ntap_top + [gentle::rule NW_e]}]
    set_value nwell [list $kit_nwell_y $nwell_top] {NW_e}
    set_value nwell_side [gentle::rule NW_c] {NW_c}
    set psd_top [expr {$ntap_bottom - [gentle::rule pSD_d1]}]
    set_value psd [list $kit_psd_y $psd_top] {pSD_d1}
    set_value psd_strip [list [expr {-$kit_tie_psd}] $kit_tie_psd] {}

    # diffusion rows
    set n_bottom [expr {max($kit_tie_psd + [gentle::rule pSD_j], $ptap_top + [gentle::rule Act_b],
        $rail_half + [gentle::rule M1_b] + [gentle::rule M1_c1] - [gentle::rule Cnt_c])}]
    set n_top [expr {min($kit_nwell_y - [gentle::rule NW_d], $kit_psd_y - [gentle::rule pSD_j])}]
    set p_bottom [expr {max($kit_nwell_y + [gentle::rule NW_c], $kit_psd_y + [gentle::rule pSD_i])}]
    set p_top [expr {min($psd_top - [gentle::rule pSD_i], $ntap_bottom - [gentle::rule Act_b],
        $height - $rail_half - [gentle::rule M1_b] - [gentle::rule M1_c1] + [gentle::rule Cnt_c])}]
    set_value nrow [list $n_bottom $n_top] {pSD_j Act_b NW_d M1_b M1_c1 Cnt_c}
    set_value prow [list $p_bottom $p_top] {NW_c pSD_i Act_b M1_b M1_c1 Cnt_c}

    # free tracks between the rails
    set free {}
    for {set k 1} {$k < $tracks} {incr k} {
        set y [expr {$k * $track_pitch}]
        set wire [expr {[gentle::rule M1_a] / 2}]
        if {$y - $wire - $rail_half >= [gentle::rule M1_b]
                && $height - $rail_half - $y - $wire >= [gentle::rule M1_b]} {
            lappend free $y
        }
    }
    set_value tracks $free {M1_a M1_b}

    # largest device-to-tie distance: half the widest in-row tap pitch, since
    # tapcell puts alternate rows half a pitch out of step, plus the height
    # from the tie to the farthest device edge
    set pitch [expr {$tap_pitch * $site}]
    set_value tap_pitch_sites $tap_pitch {LU_a LU_b}
    set_value tap_reach_p [expr {$pitch / 2 + $ntap_bottom - $p_bottom}] {LU_a}
    set_value tap_reach_n [expr {$pitch / 2 + $n_top - $ptap_top}] {LU_b}

    check
}

proc gentle::slice::fail {rule message} {
    error "slice: $rule: $message"
}

# the template against the rule table
proc gentle::slice::check {} {
    variable t
    if {$t(rail_width) < [gentle::rule M1_a]} {
        fail M1_a "rail width [um $t(rail_width)] is under the Metal1 width [um [gentle::rule M1_a]]"
    }
    if {2 * $t(pin_offset) != $t(site)} {
        fail site "pins at [um $t(pin_offset)] are not centred on the [um $t(site)] um site"
    }
    lassign $t(ptap) tb tt
    if {$tt - $tb < [gentle::rule Cnt_a] + 2 * [gentle::rule Cnt_c]} {
        fail Cnt_c "a tie [um [expr {$tt - $tb}]] um tall cannot enclose its contact"
    }
    lassign $t(psd_strip) qb qt
    if {$qt - $tt < [gentle::rule pSD_c1] || $tb - $qb < [gentle::rule pSD_c1]} {
        fail pSD_c1 "the pSD strip under VSS encloses the substrate tie by less than [um [gentle::rule pSD_c1]]"
    }
    if {[llength $t(tracks)] == 0} {
        fail M1_b "no Metal1 track is clear of the rails"
    }
    lassign $t(nrow) nb nt
    lassign $t(prow) pb pt
    foreach {row lo hi} [list nrow $nb $nt prow $pb $pt] {
        if {$hi - $lo < [gentle::rule Act_a]} {
            fail Act_a "$row is [um [expr {$hi - $lo}]] um tall, under the Activ width"
        }
    }
    lassign $t(nwell) wb wt
    if {$wt - $wb < [gentle::rule NW_a]} {
        fail NW_a "the NWell band is narrower than [um [gentle::rule NW_a]]"
    }
    if {$pb - $wb < [gentle::rule NW_c]} {
        fail NW_c "P row [um [expr {$pb - $wb}]] um inside the NWell"
    }
    if {$wb - $nt < [gentle::rule NW_d]} {
        fail NW_d "N row [um [expr {$wb - $nt}]] um from the NWell"
    }
    lassign $t(psd) sb st
    if {$st - $sb < [gentle::rule pSD_a]} {
        fail pSD_a "the pSD band is narrower than [um [gentle::rule pSD_a]]"
    }
    if {$pb - $sb < [gentle::rule pSD_i] || $st - $pt < [gentle::rule pSD_i]} {
        fail pSD_i "P row closer to a pSD band edge than [um [gentle::rule pSD_i]]"
    }
    if {$sb - $nt < [gentle::rule pSD_j]} {
        fail pSD_j "N row closer to the pSD band than [um [gentle::rule pSD_j]]"
    }
    if {$t(tap_reach_p) > [gentle::rule LU_a]} {
        fail LU_a "tap pitch of $t(tap_pitch_sites) sites leaves P diffusion [um $t(tap_reach_p)] um from a tie"
    }
    if {$t(tap_reach_n) > [gentle::rule LU_b]} {
        fail LU_b "tap pitch of $t(tap_pitch_sites) sites leaves N diffusion [um $t(tap_reach_n)] um from a tie"
    }
}

proc gentle::slice::get {name} {
    variable t
    if {![info exists t($name)]} {
        error "slice: no template value $name (is the template derived?)"
    }
    return $t($name)
}

proc gentle::slice::rules_of {name} {
    variable t
    return $t($name,rules)
}
