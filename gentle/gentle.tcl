# views are written in the run folder and copied out only once the cell is
# done, so a stop leaves the output folders as they were

set gentle_root [file dirname [file dirname [file normalize [info script]]]]
foreach part {rules cuts netlist place route paint parts spacing} {
    source [file join $gentle_root gentle $part.tcl]
}
source [file join $gentle_root tech slice.tcl]

namespace eval gentle {}

proc gentle::say {text} {
    puts stdout "gentle: $text"
    flush stdout
}

proc gentle::directions {cell} {
    set result [dict create]
    set stated [expr {[dict exists $cell directions] ? [dict get $cell directions] : {}}]
    foreach p [dict get $cell ports] {
        if {$p in {VDD VSS}} continue
        # the schematic's direction first, else an output wherever the port
        # reaches a drain or source
        if {[dict exists $stated $p]} {
            dict set result $p [dict get $stated $p]
            continue
        }
        set kind input
        foreach d [dict get $cell devices] {
            if {$p eq [dict get $d drain] || $p eq [dict get $d source]} {
                set kind output
            }
        }
        dict set result $p $kind
    }
    return $result
}

# gentle_tap: ties under both rails, one site wide
proc gentle::tap_shapes {width} {
    set height [gentle::slice::get height]
    lassign [gentle::slice::get ptap] y0 y1
    lassign [gentle::slice::get ntap] v0 v1
    set ca [gentle::cuts::paint cont]
    set rail [gentle::slice::get rail_width]
    set shapes {}
    lappend shapes [list ptap VSS 0 $y0 $width $y1]
    lappend shapes [list ntap VDD 0 $v0 $width $v1]
    lappend shapes [gentle::route::box ptapc VSS [expr {$width / 2}] 0 $ca $ca]
    lappend shapes [gentle::route::box ntapc VDD [expr {$width / 2}] $height $ca $ca]
    lappend shapes [gentle::route::box m1 VSS [expr {$width / 2}] 0 $width $rail]
    lappend shapes [gentle::route::box m1 VDD [expr {$width / 2}] $height $width $rail]
    return $shapes
}

proc gentle::fill_shapes {width} {
    set height [gentle::slice::get height]
    set rail [gentle::slice::get rail_width]
    return [list [gentle::route::box m1 VSS [expr {$width / 2}] 0 $width $rail] \
        [gentle::route::box m1 VDD [expr {$width / 2}] $height $width $rail]]
}

proc gentle::usage {} {
    return "usage: gentle.tcl NETLIST ?-out DIR? ?-kind logic|tap|fill? ?-sites N? ?-rules FILE? ?-order FILE? ?-orders DIR? ?-trials N? ?-limit N?"
}

proc gentle::options {arguments} {
    set cells [expr {[info exists ::gentle_root] ? [file join $::gentle_root cells] : "cells"}]
    set options [dict create -rules {} -kind logic -out build -limit 8 -sites 1 -trials $gentle::route::cell_trials \
        -order {} -orders $cells]
    if {[llength $arguments] % 2 == 0} { error [usage] }
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $options $key]} { error "gentle: unknown option $key" }
        dict set options $key $value
    }
    if {[dict get $options -kind] ni {logic tap fill}} {
        error "gentle: unknown kind [dict get $options -kind]"
    }
    foreach {key count} {-trials "the routing trial count" -limit "the finger count searched in full"
            -sites "the width in sites of a tap or fill cell"} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "gentle: $key, $count, must be a whole number of at least 1: $value"
        }
    }
    dict set options netlist [lindex $arguments 0]
    return $options
}

# candidates, routing and the report of a cell with devices
proc gentle::logic_cell {cell options report} {
    set name [dict get $cell cell]
    set ports [dict get $cell ports]
    set devices [dict get $cell devices]
    if {[llength $devices] == 0} { error "gentle: $name has no devices" }
    set fingers [gentle::place::fingers $devices]
    set uses [gentle::place::net_uses $fingers $ports]
    if {[dict get $options -order] ne {}} {
        # a stated order is the one candidate, measured and routed
        # like any other
        lassign [gentle::place::stated $fingers [dict get $options -order]] order slack
        lassign [gentle::place::measure $order $uses $slack] gates sites
        set candidates [list [list $order $sites [gentle::place::density $order] $gates $slack]]
        lappend report "fingers [llength $fingers]" "columns [llength $order]" \
            "candidates 1 (the order stated in [file tail [dict get $options -order]])" \
            "widths found $sites sites"
    } else {
        set columns [gentle::place::columns $fingers]
        set candidates [gentle::place::candidates $columns $uses [dict get $options -limit]]
        set widths {}
        foreach c $candidates { lappend widths [lindex $c 1] }
        lappend report "fingers [llength $fingers]" "columns [llength $columns]" \
            "candidates [llength $candidates] (mirror images and exchanged fingers counted once)" \
            "widths found [lsort -integer -unique $widths] sites"
        if {[info exists gentle::place::last_search] && [llength $fingers] > [dict get $options -limit]} {
            lappend report "search $gentle::place::last_search"
        }
    }

    # route
    lassign [lindex $candidates 0] best best_sites
    lappend report {*}[gentle::route::estimate_lines [gentle::route::estimate $best $ports $uses $best_sites]]
    gentle::route::allow [dict get $options -trials]
    set found [gentle::route::route_candidates $name $candidates $uses $ports]
    lappend report {*}[dict get $found report]
    lassign [dict get $found chosen] order sites density gates
    lassign [dict get $found routed] shapes trunks
    lappend report "routed at try [dict get $found tried] of [dict get $found queued] (the candidates, then each widened by one and two sites)"
    lappend report "routing trials $gentle::route::spent of $gentle::route::allowance"
    lappend report "chosen [gentle::place::signature $order]"
    lappend report "width $sites sites, channel density $density"
    foreach t $trunks {
        lassign $t net y pin
        lappend report "net $net trunk y [gentle::slice::um $y][expr {$pin eq {} ? {} : " pin x [gentle::slice::um $pin]"}]"
    }
    foreach s $shapes {
        lassign $s layer net x0 y0 x1 y1
        if {$layer eq "m2" && $y1 - $y0 > 0} {
            lappend report "metal2 $net x [gentle::slice::um [expr {($x0 + $x1) / 2}]] y [gentle::slice::um $y0] to [gentle::slice::um $y1]"
        }
    }
    return [list $shapes $sites $report]
}

# views are drawn in the run folder WORK and copied to OUT once all are written;
# a cell built from parts names the pin of each port and the nets it labels
proc gentle::write_views {cell kind shapes width report work out {parts {}}} {
    set name [dict get $cell cell]
    set ports [dict get $cell ports]
    foreach dir {mag gds lef gentle} { file mkdir [file join $work $dir] }
    cellname rename (UNNAMED) $name
    load $name -silent
    gentle::paint::bands $width
    gentle::paint::shapes $shapes
    set pins [expr {$parts eq {} ? {} : [dict get $parts pins]}]
    gentle::paint::ports $ports [gentle::directions $cell] $shapes $width $pins
    if {$parts eq {}} {
        gentle::paint::labels $shapes $ports
    } else {
        gentle::paint::labels $shapes $ports [dict get $parts labelled]
    }
    gentle::paint::implant $width
    select top cell
    gentle::paint::abstract $name $width [file join $work lef] $kind [expr {$parts eq {}}]
    set lef [file join $work lef $name.lef]
    set f [open $lef]
    set text [read $f]
    close $f
    # OpenROAD warns of the statement that Magic writes, obsolete since LEF 5.6
    regsub -line {^\s*NOWIREEXTENSIONATPIN .*\n} $text {} text
    set f [open $lef w]
    set source [expr {[file exists [file join $::gentle_root cells $name.sch]] ? "cells/$name.sch" : "$name.spice"}]
    puts -nonewline $f "# Written by gentle/gentle.tcl with Magic's lef write from $source; do not edit.\n$text"
    close $f
    # Magic names a cell after the path it is saved to
    cd [file join $work mag]
    save $name
    cd $work
    gds write [file join $work gds $name.gds]
    set f [open [file join $work gentle $name.txt] w]
    puts $f [join $report \n]
    close $f

    foreach {dir ext} {mag mag gds gds lef lef gentle txt} {
        file mkdir [file join $out $dir]
        file copy -force [file join $work $dir $name.$ext] [file join $out $dir $name.$ext]
    }
}

proc gentle::run {arguments} {
    set options [options $arguments]
    if {[dict get $options -rules] eq {}} {
        gentle::rules::load
    } else {
        gentle::rules::load [dict get $options -rules]
    }
    gentle::cuts::load
    gentle::cuts::check
    gentle::slice::derive
    set netlist [dict get $options netlist]
    set cell [gentle::netlist::read $netlist]
    set name [dict get $cell cell]
    set kind [dict get $options -kind]
    set ports [dict get $cell ports]
    set parts {}
    if {[llength [dict get $cell parts]]} {
        if {$kind ne "logic"} { error "gentle: $name is built from parts, so it must be a logic cell, not a $kind" }
        if {[dict get $options -order] ne {}} {
            error "gentle: $name is built from parts, which take their stated orders from -orders, not -order"
        }
    }
    set report [list "cell $name" "netlist [file tail $netlist]" "rules [gentle::rules::source] and [gentle::rules::source tech]" \
        "cuts [gentle::cuts::source]"]
    set site [gentle::slice::get site]

    switch -- $kind {
        tap {
            set sites [dict get $options -sites]
            set shapes [tap_shapes [expr {$sites * $site}]]
            lappend report "kind tap" "candidates 0"
        }
        fill {
            set sites [dict get $options -sites]
            set shapes [fill_shapes [expr {$sites * $site}]]
            lappend report "kind fill" "candidates 0"
        }
        logic {
            if {[llength [dict get $cell parts]]} {
                lassign [gentle::parts::build $cell $options $report] shapes sites report pins
                set parts [dict create pins $pins labelled [gentle::parts::labelled $shapes $ports]]
            } else {
                lassign [logic_cell $cell $options $report] shapes sites report
            }
        }
    }

    # storage nodes, and the parts' nodes by their flattened names
    if {$kind eq "logic"} {
        set nets [lsort -unique [lmap s $shapes {lindex $s 1}]]
        lappend report {*}[gentle::spacing::lines $shapes [lsearch -all -inline -regexp $nets {^([^_]+_)?[NX][0-9]+$}]]
    }

    # a row cell fits between two taps
    set gap [expr {[gentle::slice::get tap_pitch_sites] - 1}]
    if {$sites > $gap} {
        error "gentle: $name is $sites sites wide, past the $gap sites between two taps of a row (one gentle_tap every\
            [gentle::slice::get tap_pitch_sites] sites); nothing written"
    }

    # area, with a logic cell's share of the taps
    set width [expr {$sites * $site}]
    set height [gentle::slice::get height]
    lappend report "area [format %.4f [expr {$width * $height / 40000.0}]] um2 ([gentle::slice::um $width] by [gentle::slice::um $height])"
    set pitch [gentle::slice::get tap_pitch_sites]
    if {$kind eq "logic"} {
        lappend report "area with tap share [format %.4f [expr {$width * $height / 40000.0 * $pitch / ($pitch - 1)}]] um2 (one gentle_tap every $pitch sites)"
    }

    write_views $cell $kind $shapes $width $report [file normalize [pwd]] [dict get $options -out] $parts
    gentle::say "$name: $sites sites, [llength $shapes] shapes"
}

if {[catch {gentle::run $gentle_args} message]} {
    puts stderr $message
    # gentle.sh prints this file last, after Magic's own output
    if {[info exists gentle_error_file]} {
        set f [open $gentle_error_file w]
        puts $f $message
        close $f
    }
    exit 1
}
exit 0
