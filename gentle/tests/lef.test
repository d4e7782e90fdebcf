package require Tcl 8.6
package require tcltest 2.2
namespace import -force ::tcltest::*
configure {*}$argv

set lefTestDir [file dirname [file normalize [info script]]]
set repo       [file dirname [file dirname $lefTestDir]]
set checker    [file join $repo tests lefcheck.tcl]
set cases      [file join $repo tests cases lef]
set views      [file join $repo views lef]
source $checker

proc case {name} {
    return [file join $::cases $name]
}

# the one problem of a case file, an error for none or several
proc oneProblem {name} {
    set p [lefcheck::check_file [case $name]]
    if {[llength $p] != 1} {
        error "[llength $p] problems in $name, want 1: [join $p { | }]"
    }
    return [lindex $p 0]
}

proc lines {path} {
    set fd [open $path r]
    set t [read $fd]
    close $fd
    return [split $t \n]
}

# how a case differs from good.lef
proc changeFromGood {name} {
    set a [lines [case good.lef]]
    set b [lines [case $name]]
    if {[llength $a] == [llength $b]} {
        set diff {}
        foreach x $a y $b i [lsearch -all $a *] {
            if {$x ne $y} {lappend diff [expr {$i + 1}]}
        }
        return "changed [llength $diff]"
    }
    if {[llength $a] == [llength $b] + 1} {
        for {set i 0} {$i < [llength $b]} {incr i} {
            if {[lindex $a $i] ne [lindex $b $i]} break
        }
        if {[lrange $a $i+1 end] eq [lrange $b $i end]} {
            return "deleted 1"
        }
    }
    return "differs by [expr {[llength $a] - [llength $b]}] lines"
}

proc committedViews {} {
    return [lsort [glob -nocomplain -directory $::views gentle_*.lef]]
}

# checker as a command, returns status and output
proc runChecker {args} {
    set status [catch {exec [info nameofexecutable] $::checker {*}$args 2>@1} out opts]
    if {$status} {
        set ec [lindex [dict get $opts -errorcode] 0]
        if {$ec eq "CHILDSTATUS"} {
            set status [lindex [dict get $opts -errorcode] 2]
            regsub {\n?child process exited abnormally$} $out {} out
        } else {
            error $out
        }
    }
    return [list $status $out]
}

# committed views

test lef-1.1 {at least 5 committed views/lef/gentle_*.lef} -body {
    expr {[llength [committedViews]] >= 5}
} -result 1

test lef-1.2 {every committed view passes} -body {
    set all {}
    foreach f [committedViews] {
        foreach p [lefcheck::check_file $f] {
            lappend all "[file tail $f]: $p"
        }
    }
    set all
} -result {}

test lef-1.3 {at least 5 macros in the views, each file's macro named as the file} -body {
    set bad {}
    set n 0
    foreach f [committedViews] {
        set names [dict get [lefcheck::check $f] macros]
        if {[file tail $f] eq "gentle_site.lef"} {
            if {$names ne ""} {lappend bad "gentle_site.lef: $names"}
            continue
        }
        incr n [llength $names]
        if {$names ne [file rootname [file tail $f]]} {
            lappend bad "[file tail $f]: $names"
        }
    }
    list [expr {$n >= 5}] $bad
} -result {1 {}}

test lef-1.4 {the site LEF is read for the site and is no macro source} -body {
    lefcheck::check [file join $views gentle_site.lef]
} -result {macros {} problems {}}

test lef-1.5 {command line on all views: exit 0, count of the macros read} -body {
    set n 0
    foreach f [committedViews] {
        incr n [llength [dict get [lefcheck::check $f] macros]]
    }
    expr {[runChecker {*}[committedViews]] eq [list 0 "lefcheck: $n macros passed"]}
} -result 1

# case files
# keep good.lef frozen (Magic's lef write at commit 73ae144) rather than
# comparing it with the inverter view, because the view may be written anew

test lef-2.1 {good.lef passes} -body {
    lefcheck::check_file [case good.lef]
} -result {}

test lef-2.2 {pin centre exactly on the grid at the last site (1.44 - 0.24) passes} -body {
    set r [lefcheck::read_lef [case good_last_site.lef]]
    set m [lindex [dict get $r macros] 0]
    set centres {}
    foreach p [dict get $m pins] {
        foreach s [dict get $p shapes] {
            lassign $s kind layer line xy
            if {$layer eq "Metal2"} {
                lassign $xy x1 y1 x2 y2
                lappend centres [dict get $p name] [lefcheck::halfum [expr {$x1 + $x2}]]
            }
        }
    }
    list $centres [lefcheck::check_file [case good_last_site.lef]]
} -result {{A 0.240 Y 1.200} {}}

test lef-2.7 {signal pin without DIRECTION} -body {
    oneProblem no_direction.lef
} -result {gentle_inv_1: pin A has no DIRECTION}

test lef-2.8 {pin centre one grid step off the pin grid (0.245)} -body {
    oneProblem pin_offgrid.lef
} -result {gentle_inv_1: pin A: Metal2 RECT (line 17) centre x = 0.245 is off the pin grid (0.240 + 0.480 k)}

test lef-2.10 {CLASS BLOCK} -body {
    oneProblem class_block.lef
} -result {gentle_inv_1: CLASS BLOCK is not CORE}

test lef-2.11 {garbled RECT line (3 numbers)} -body {
    oneProblem garbled_rect.lef
} -result {gentle_inv_1: line 17: PIN A PORT: cannot parse RECT (RECT with 3 numbers, not 4): RECT 0.140 1.260 0.340 ;}

test lef-2.13 {VDD not USE POWER} -body {
    oneProblem vdd_use.lef
} -result {gentle_inv_1: pin VDD is USE SIGNAL, not USE POWER}

test lef-2.14 {empty file} -body {
    list [file size [case empty.lef]] [oneProblem empty.lef]
} -result {0 {(file): no MACRO}}

test lef-2.15 {missing file} -body {
    set f [case missing.lef]
    list [file exists $f] [oneProblem missing.lef]
} -match glob -result {0 {(file): cannot read: *no such file or directory}}

test lef-2.16 {command line on a failing case: exit 1 and the message} -body {
    set f [case class_block.lef]
    set r [runChecker [case good.lef] $f]
    expr {$r eq [list 1 "lefcheck: $f: gentle_inv_1: CLASS BLOCK is not CORE"]}
} -result 1

test lef-2.17 {command line without files: usage, exit 2} -body {
    runChecker
} -result {2 {usage: tclsh tests/lefcheck.tcl FILE...}}

# one change per case

test lef-3.1 {each case is good.lef with one line changed or deleted} -body {
    set r {}
    foreach name {no_direction.lef pin_offgrid.lef class_block.lef garbled_rect.lef
            vdd_use.lef good_last_site.lef welltap_signal.lef} {
        lappend r $name [changeFromGood $name]
    }
    set r
} -result {no_direction.lef {deleted 1} pin_offgrid.lef {changed 1} class_block.lef {changed 1} garbled_rect.lef {changed 1} vdd_use.lef {changed 1} good_last_site.lef {changed 1} welltap_signal.lef {changed 1}}

# exact lengths

test lef-4.1 {lengths are read exactly into 0.005 um units} -body {
    list [lefcheck::units 3.78] [lefcheck::units 0.35] [lefcheck::units 1.445] \
        [lefcheck::units -0.220] [lefcheck::units 0.0800] [lefcheck::units 2]
} -result {756 70 289 -44 16 400}

test lef-4.2 {off-grid and non-numbers are errors} -body {
    list [catch {lefcheck::units 1.443} a] $a [catch {lefcheck::units 0.0051} b] $b \
        [catch {lefcheck::units abc} c] $c [catch {lefcheck::units .} d] $d
} -result {1 {1.443 um is off the 0.005 um grid} 1 {0.0051 um is off the 0.005 um grid} 1 {not a number: abc} 1 {not a number: .}}

test lef-2.20 {CORE WELLTAP on a cell with signal pins} -body {
    oneProblem welltap_signal.lef
} -result {gentle_inv_1: CLASS CORE WELLTAP on a cell with signal pins, not CORE}

test lef-2.21 {CORE on a cell with only the rails} -body {
    oneProblem core_no_signal.lef
} -result {gentle_tap: CLASS CORE on a cell with no signal pin, not CORE WELLTAP or CORE SPACER}

test lef-2.22 {CORE SPACER on a cell with only the rails passes} -body {
    lefcheck::check_file [case spacer_rails.lef]
} -result {}

test lef-2.23 {the obsolete NOWIREEXTENSIONATPIN statement, good.lef with it added} -body {
    list [changeFromGood nowire.lef] [oneProblem nowire.lef]
} -result {{differs by -1 lines} {(file): line 2: NOWIREEXTENSIONATPIN is obsolete since LEF 5.6}}

test lef-2.24 {good.lef cut short inside a pin fails with the unended macro} -body {
    set path [makeFile [join [lrange [lines [case good.lef]] 0 15] \n] cut_short.lef]
    lindex [lefcheck::check_file $path] 0
} -result {gentle_inv_1: MACRO gentle_inv_1 (line 4) is not ended by `END gentle_inv_1`}

test lef-2.25 {a SITE line without its semicolon fails} -body {
    set path [makeFile "SITE gentle_site\n  CLASS CORE ;\n  SIZE 0.48 BY 3.78\nEND gentle_site\n" site_garbled.lef]
    lefcheck::check_file $path
} -result {{(file): line 3: SITE gentle_site: cannot parse: SIZE 0.48 BY 3.78}}

cleanupTests
