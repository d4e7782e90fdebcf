package require Tcl 8.6

namespace eval widths {
    variable cell_trials 400000
}

# case -> {sites kit trials}; sites and kit are a count or "none" and "-"
proc widths::table {path} {
    variable cell_trials
    if {[catch {open $path r} channel]} {
        error "widths: cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    set rows [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        regsub {#.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [lindex $words 0] eq "spacing"} continue
        if {[llength $words] ni {3 4}} {
            error "widths: $path:$n: want CASE SITES KIT ?TRIALS?, got: [string trim $line]"
        }
        lassign $words name sites kit trials
        if {$trials eq {}} { set trials $cell_trials }
        if {$sites ne "none" && !([string is integer -strict $sites] && $sites > 0)} {
            error "widths: $path:$n: sites must be a whole number or none: $sites"
        }
        if {$kit ne "-" && !([string is integer -strict $kit] && $kit > 0)} {
            error "widths: $path:$n: kit width must be a whole number or -: $kit"
        }
        if {!([string is integer -strict $trials] && $trials > 0)} {
            error "widths: $path:$n: trials must be a whole number: $trials"
        }
        if {[dict exists $rows $name]} {
            error "widths: $path:$n: $name is in the table twice"
        }
        dict set rows $name [list $sites $kit $trials]
    }
    if {![dict size $rows]} {
        error "widths: $path: no case"
    }
    return $rows
}

# spacing rows, SPACING CASE NET NET UM: the least distance between the
# diffusions of two nets that GENTLE reports for a case, {{case a b um} ...}
proc widths::spacings {path} {
    if {[catch {open $path r} channel]} {
        error "widths: cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    set rows {}
    set n 0
    foreach line [split $text \n] {
        incr n
        regsub {#.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "spacing"} continue
        if {[llength $words] != 5 || ![regexp {^[0-9]+\.[0-9]{3}$} [lindex $words 4]]} {
            error "widths: $path:$n: want spacing CASE NET NET UM with three decimals, got: [string trim $line]"
        }
        lappend rows [lrange $words 1 end]
    }
    return $rows
}

# the spacing that a case's report gives for two nets, or "failed: ..."
proc widths::reported {dir name a b} {
    set path [file join $dir gentle $name.txt]
    if {[catch {open $path r} channel]} {
        return "failed: no report $path"
    }
    set text [read $channel]
    close $channel
    foreach {x y} [list $a $b $b $a] {
        if {[regexp -line "^diffusion spacing [list $x] [list $y] (\[0-9.\]+) um$" $text -> um]} { return $um }
    }
    return "failed: no spacing of $a and $b in $path"
}

# what gentle.sh did with a case: a width in sites, "none" where it stopped
# with no route, or "failed: LINE" for any other end
proc widths::outcome {dir name} {
    set path [file join $dir $name.result]
    if {[catch {open $path r} channel]} {
        return "failed: no result file $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![regexp {^status ([0-9]+)$} [lindex $lines 0] -> status] || [llength $lines] < 2} {
        return "failed: garbled result file $path"
    }
    set last [lindex $lines end]
    if {$status == 0 && [regexp "^gentle: [list $name]: (\[0-9\]+) sites, " $last -> sites]} {
        return $sites
    }
    if {$status != 0 && [regexp "^gentle: [list $name]: (stopped with all \[0-9\]+ routing trials spent|none of \[0-9\]+ placements routes)" $last]} {
        return none
    }
    return "failed: $last"
}

# the netlists of a folder, by name
proc widths::netlists {folder} {
    return [lsort [lmap path [glob -nocomplain -directory $folder *.spice] {file rootname [file tail $path]}]]
}

# the cells of a signoff configuration's [library]
proc widths::signed {path} {
    if {[catch {open $path r} channel]} {
        error "widths: cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    if {![regexp {\ncells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "widths: $path has no cells list"
    }
    return [lsort [regexp -all -inline {[^\s",]+} $list]]
}

# problems: a case whose width differs from the table, a netlist with no
# row or a row with no netlist, and routed cases that signoff does not judge
proc widths::compare {rows dir netlists signed} {
    set problems {}
    foreach name $netlists {
        if {![dict exists $rows $name]} { lappend problems "$name: no row in the width table" }
    }
    set routed {}
    dict for {name row} $rows {
        if {$name ni $netlists} {
            lappend problems "$name: in the width table, but no netlist"
            continue
        }
        set want [lindex $row 0]
        set got [outcome $dir $name]
        if {$got ne $want} {
            lappend problems "$name: [expr {$want eq "none" ? "no route" : "$want sites"}] in the table, [expr {$got eq "none" ? "no route" : [string is integer -strict $got] ? "$got sites" : $got}] now"
        }
        if {$want ne "none"} { lappend routed $name }
    }
    set routed [lsort $routed]
    if {$routed ne $signed} {
        lappend problems "the routed cases ([join $routed {, }]) are not the cells that signoff judges ([join $signed {, }])"
    }
    return $problems
}

# the cases at the kit's sizes that do not route, or that are wider than the
# kit's cell; a case with no kit cell is no miss, routed or not
proc widths::misses {rows} {
    set result {}
    dict for {name row} $rows {
        lassign $row sites kit
        if {$kit eq "-"} continue
        if {$sites eq "none"} {
            lappend result "$name: no route, the kit's cell takes $kit sites"
        } elseif {$sites > $kit} {
            lappend result "$name: $sites sites, the kit's cell takes $kit"
        }
    }
    return $result
}

proc widths::main {argv} {
    switch -- [lindex $argv 0] {
        --trials {
            lassign $argv - table name
            set rows [table $table]
            if {![dict exists $rows $name]} { error "widths: $name: no row in $table" }
            puts [lindex [dict get $rows $name] 2]
            return 0
        }
        --misses {
            foreach line [misses [table [lindex $argv 1]]] { puts "widths: miss: $line" }
            return 0
        }
    }
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tests/widths.tcl TABLE RESULTS CONFIG | --trials TABLE CASE | --misses TABLE"
        return 2
    }
    lassign $argv table dir config
    set rows [table $table]
    set problems [compare $rows $dir [netlists [file dirname $table]] [signed $config]]
    dict for {name row} $rows {
        puts [format "widths: %-14s %-5s sites (kit %s)" $name [lindex $row 0] [lindex $row 1]]
    }
    foreach row [spacings $table] {
        lassign $row name a b want
        set got [reported $dir $name $a $b]
        puts [format "widths: %-14s %s to %s %s um" $name $a $b $want]
        if {$got ne $want} { lappend problems "$name: $a to $b $want um in the table, [expr {[string match failed:* $got] ? $got : "$got um now"}]" }
    }
    foreach p $problems { puts "widths: $p" }
    if {[llength $problems]} { return 1 }
    puts "widths: [dict size $rows] cases as in the table"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {widths::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
