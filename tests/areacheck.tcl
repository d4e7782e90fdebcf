# cell area from each LEF SIZE against the [[spec]] row of the limits file
# that names CELL.area_um2; stands in for the spec rows that signoff measures
# on the GDS bounding box

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] lefcheck.tcl]

namespace eval areacheck {}

# the max of every [[spec]] row whose figure is CELL.area_um2
proc areacheck::bars {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set bars [dict create]
    set figure {}
    set max {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$figure ne {}} { dict set bars $figure $max }
            set figure {}
            set max {}
            set inspec [expr {$line eq {[[spec]]}}]
            continue
        }
        if {![info exists inspec] || !$inspec} continue
        if {[regexp {^figure\s*=\s*"([A-Za-z0-9_]+)\.area_um2"$} $line -> cell]} {
            set figure $cell
        } elseif {[regexp {^max\s*=\s*(\S+)$} $line -> value]} {
            if {![string is double -strict $value]} {
                error "areacheck: $path:$n: max is not a number: $value"
            }
            set max $value
        }
    }
    if {$figure ne {}} { dict set bars $figure $max }
    dict for {cell value} $bars {
        if {$value eq {}} { error "areacheck: $path: the area row of $cell has no max" }
    }
    return $bars
}

# problems of one LEF against the bars; empty when it meets them
proc areacheck::check {bars lef} {
    set parsed [lefcheck::read_lef $lef]
    if {![dict get $parsed ok] || [llength [dict get $parsed problems]]} {
        return [list "$lef: unreadable: [join [dict get $parsed problems] {; }]"]
    }
    set problems {}
    set macros [dict get $parsed macros]
    if {[llength $macros] == 0} {
        return [list "$lef: no MACRO"]
    }
    foreach m $macros {
        set name [dict get $m name]
        if {![dict exists $bars $name]} {
            lappend problems "$lef: $name: no area row in the limits"
            continue
        }
        if {[dict get $m size] eq {}} {
            lappend problems "$lef: $name: no SIZE"
            continue
        }
        lassign [dict get $m size] w h
        # units of 0.005 um, so 40000 to the um2
        set bar [expr {round([dict get $bars $name] * 40000)}]
        if {$w * $h > $bar} {
            lappend problems [format "%s: %s: %.4f um2 over the bar of %s um2" $lef $name [expr {$w * $h / 40000.0}] [dict get $bars $name]]
        }
    }
    return $problems
}

proc areacheck::main {argv} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tests/areacheck.tcl LIMITS.toml FILE.lef..."
        return 2
    }
    if {[catch {bars [lindex $argv 0]} bars]} {
        puts stderr $bars
        return 1
    }
    set all {}
    foreach lef [lrange $argv 1 end] {
        lappend all {*}[check $bars $lef]
    }
    foreach p $all { puts "areacheck: $p" }
    if {[llength $all]} { return 1 }
    puts "areacheck: [expr {[llength $argv] - 1}] cells within their area rows"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [areacheck::main $argv]
}
