# paint shapes into Magic, label the ports and write the abstract

namespace eval gentle::paint {
    variable magic_types {
        ndiff ndiff pdiff pdiff ndiffc ndiffc pdiffc pdiffc poly poly
        polycont polycont gate poly m1 metal1 via1 via1 m2 metal2
        ntapc nsubdiffcont ptapc psubdiffcont ntap nsubdiff ptap psubdiff
        via2 via2 m3 metal3
    }
}

proc gentle::paint::box_at {x0 y0 x1 y1} {
    box [expr {$x0}]i [expr {$y0}]i [expr {$x1}]i [expr {$y1}]i
}

# wells and implant bands that every cell shares
proc gentle::paint::bands {width} {
    set side [gentle::slice::get nwell_side]
    lassign [gentle::slice::get nwell] wb wt
    box_at [expr {-$side}] $wb [expr {$width + $side}] $wt
    paint nwell
}

# the pSD band and the strip under VSS, set once the cell is drawn
proc gentle::paint::implant {width} {
    lassign [gentle::slice::get psd] sb st
    lassign [gentle::slice::get psd_strip] qb qt
    # Magic 8.3 keeps only the first of several mask hint rectangles unless
    # they come in internal units and from the bottom up
    in_units internal {
        property MASKHINTS_PSD "0 $qb $width $qt 0 $sb $width $st"
    }
}

proc gentle::paint::in_units {units script} {
    set saved [units]
    units $units
    set failed [catch {uplevel 1 $script} message]
    units {*}$saved
    if {$failed} { error $message }
}

# diffusion and wells first, so that poly over diffusion becomes a transistor
proc gentle::paint::shapes {shapes} {
    variable magic_types
    set order {ndiff pdiff ntap ptap gate poly ndiffc pdiffc ntapc ptapc polycont m1 via1 m2 via2 m3}
    foreach layer $order {
        foreach s $shapes {
            lassign $s l net x0 y0 x1 y1
            if {$l ne $layer} continue
            # Magic writes a via cut a border inside the via it is painted
            # from, so the paint grows by that border around the drawn cut
            if {$layer in {via1 via2}} {
                set border [lindex [gentle::cuts::squares $layer] 0]
                box_at [expr {$x0 - $border}] [expr {$y0 - $border}] [expr {$x1 + $border}] [expr {$y1 + $border}]
            } else {
                box_at $x0 $y0 $x1 $y1
            }
            paint [dict get $magic_types $layer]
        }
    }
}

# the Metal2 shape that a port's label goes on: the first of its net that is
# centred on a pin column, else its first. A contact's Metal2 drop can come
# before the pin and lie off the pin grid
proc gentle::paint::pin_of {net shapes} {
    set site [gentle::slice::get site]
    set offset [gentle::slice::get pin_offset]
    set own [lsearch -all -inline -exact -index 0 [lsearch -all -inline -exact -index 1 $shapes $net] m2]
    foreach s $own {
        lassign $s - - x0 - x1 -
        if {($x0 + $x1) % 2 == 0 && (($x0 + $x1) / 2 - $offset) % $site == 0} { return $s }
    }
    return [lindex $own 0]
}

# ports: signals on their Metal2 pins, supplies on the rails; PINS names the
# pin of a port where its net has several
proc gentle::paint::ports {ports directions shapes width {pins {}}} {
    set height [gentle::slice::get height]
    set rail [gentle::slice::get rail_width]
    set index 0
    foreach p $ports {
        incr index
        if {$p eq "VDD"} {
            box_at {*}[lrange [gentle::route::box m1 VDD [expr {$width / 2}] $height $width $rail] 2 5]
            set layer metal1
        } elseif {$p eq "VSS"} {
            box_at {*}[lrange [gentle::route::box m1 VSS [expr {$width / 2}] 0 $width $rail] 2 5]
            set layer metal1
        } else {
            if {[dict exists $pins $p]} {
                set pin [dict get $pins $p]
            } else {
                set pin [pin_of $p $shapes]
            }
            if {$pin eq {}} {
                error "paint: port $p has no Metal2 pin"
            }
            lassign $pin - - x0 y0 x1 y1
            box_at $x0 $y0 $x1 $y1
            set layer metal2
        }
        label $p c $layer
        port make $index
        switch -- $p {
            VDD { port class inout; port use power; port shape abutment }
            VSS { port class inout; port use ground; port shape abutment }
            default {
                port class [dict get $directions $p]
                port use signal
            }
        }
    }
}

# the abstract: fixed box, class, the site and both flips. A tap or a fill
# has nothing but its rails to show, and -hide would cover it with poly. A
# cell built from parts keeps its obstructions as drawn, so that a block
# reaches its ports between the Metal3 trunks
proc gentle::paint::abstract {cell width lefdir kind {merged 1}} {
    set height [gentle::slice::get height]
    in_units internal {
        property FIXED_BBOX "0 0 $width $height"
    }
    property LEFclass [dict get {logic CORE tap {CORE WELLTAP} fill {CORE SPACER}} $kind]
    property LEFsite gentle_site
    property LEFsymmetry "X Y"
    if {$kind eq "logic" && $merged} {
        lef write $lefdir/$cell.lef -hide
    } else {
        lef write $lefdir/$cell.lef
    }
}

# the storage nodes that the hardening study injects into (N1, X2 and so
# on) keep their schematic names through extraction, so each is labelled on
# its widest Metal1 shape. Other internal nets stay unlabelled, because a
# block's check of the cells inside it reads every label as a pin. NETS,
# where given, are the nets to label
proc gentle::paint::labels {shapes ports {nets {}}} {
    set best [dict create]
    foreach s $shapes {
        lassign $s layer net x0 y0 x1 y1
        if {$layer ne "m1" || $net in $ports} continue
        if {$nets eq {} ? ![regexp {^[NX][0-9]+$} $net] : $net ni $nets} continue
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        if {![dict exists $best $net] || $area > [lindex [dict get $best $net] 0]} {
            dict set best $net [list $area $x0 $y0 $x1 $y1]
        }
    }
    dict for {net entry} $best {
        lassign $entry - x0 y0 x1 y1
        box_at $x0 $y0 $x1 $y1
        label $net c metal1
    }
}

