package require Tcl 8.6

namespace eval gentle {}
namespace eval gentle::netlist {
    namespace export read parse

    # accepted models and their type
    variable Models {
        sg13_lv_nmos nmos
        sg13_lv_pmos pmos
    }
    # one Magic internal unit in metres
    variable Unit 5e-9
    variable Scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# call ::read inside gentle::netlist, because this proc shadows the global
# command there
proc gentle::netlist::read {path} {
    if {[catch {open $path r} chan options]} {
        return -code error "netlist: cannot read $path: [Reason $chan $options]"
    }
    try {
        fconfigure $chan -translation auto
        set text [::read $chan]
    } on error {message options} {
        return -code error "netlist: cannot read $path: [Reason $message $options]"
    } finally {
        close $chan
    }
    if {[string trim $text] eq ""} {
        return -code error "netlist: $path is empty"
    }
    return [parse $text $path]
}

# the system's words for a failed open or read, else Tcl's message
proc gentle::netlist::Reason {message options} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "POSIX" && [llength $code] == 3} {
        return [lindex $code 2]
    }
    return $message
}

# statements with their first line number
proc gentle::netlist::Statements {text source} {
    set statements {}
    set current {}
    set first 0
    set n 0
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    foreach raw $lines {
        incr n
        set line [string trimright $raw \r]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        # strip inline comments
        regsub {;.*$} $line {} line
        regsub {\s\$.*$} $line {} line
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index [string trimleft $line] 0] eq "+"} {
            if {$current eq ""} {
                Fail $source $n "continuation line with no statement before it"
            }
            append current " " [string range [string trimleft $line] 1 end]
            continue
        }
        if {$current ne ""} {
            lappend statements [list $first $current]
        }
        set current $line
        set first $n
    }
    if {$current ne ""} {
        lappend statements [list $first $current]
    }
    return [list $statements $n]
}

proc gentle::netlist::Fail {source line message} {
    return -code error -level 2 -errorcode {GENTLE NETLIST} \
        "netlist: $source:$line: $message"
}

proc gentle::netlist::parse {text {source <string>}} {
    variable Models
    lassign [Statements $text $source] statements nlines

    set cell ""
    set cellLine 0
    set ports {}
    set devices {}
    set names {}
    set state before   ;# then inside, after (.ends), ended (.end)

    foreach statement $statements {
        lassign $statement n line
        # join spaced assignments
        regsub -all {\s*=\s*} [string trim $line] {=} line
        set words [regexp -all -inline {\S+} $line]
        set head [lindex $words 0]
        set key [string tolower $head]

        if {$state eq "ended"} {
            Fail $source $n "text after .end"
        }
        switch -glob -- $key {
            .subckt {
                if {$state ne "before"} {
                    Fail $source $n "second .subckt [lindex $words 1]\
                        (.subckt $cell is at line $cellLine): this reader\
                        reads one flat cell per file, with no subcircuit\
                        hierarchy"
                }
                if {[llength $words] < 2} {
                    Fail $source $n ".subckt with no name"
                }
                set cell [lindex $words 1]
                set cellLine $n
                foreach port [lrange $words 2 end] {
                    if {[string match *=* $port] ||
                            [string tolower $port] eq "params:"} {
                        Fail $source $n ".subckt $cell has parameters\
                            ($port); they are not supported"
                    }
                    if {$port in $ports} {
                        Fail $source $n ".subckt $cell lists port $port twice"
                    }
                    lappend ports $port
                }
                set state inside
            }
            .ends {
                if {$state ne "inside"} {
                    Fail $source $n ".ends with no .subckt before it"
                }
                if {[llength $words] > 2 ||
                        ([llength $words] == 2 && [lindex $words 1] ne $cell)} {
                    Fail $source $n "\"$line\" does not close .subckt $cell"
                }
                set state after
            }
            .end {
                if {$state eq "inside"} {
                    Fail $source $n ".end inside .subckt $cell (no .ends)"
                }
                set state ended
            }
            .* {
                Fail $source $n "unsupported control line $head\
                    (only .subckt, .ends and .end are read)"
            }
            m* {
                if {$state ne "inside"} {
                    Fail $source $n "device $head outside a .subckt"
                }
                set device [Device $source $n $words]
                set lower [string tolower [dict get $device name]]
                if {[dict exists $names $lower]} {
                    Fail $source $n "device $head is already defined at\
                        line [dict get $names $lower]"
                }
                dict set names $lower $n
                lappend devices $device
            }
            x* {
                Fail $source $n "subcircuit instance $head: X instances are\
                    not supported (one flat cell of M devices only; an\
                    'XM... sg13_lv_nmos' card is the simulation form, export\
                    the LVS form with cells/export.sh)"
            }
            default {
                Fail $source $n "unsupported element $head (only M devices\
                    of [join [dict keys $Models] { and }] are read)"
            }
        }
    }

    if {$cell eq ""} {
        Fail $source [expr {max(1, $nlines)}] "no .subckt in the file"
    }
    if {$state eq "inside"} {
        Fail $source $cellLine ".subckt $cell has no .ends"
    }
    return [dict create cell $cell ports $ports devices $devices \
        directions [Pininfo $text $source $ports]]
}

# pin directions from xschem's *.PININFO comment, PORT:I, :O or :B; none
# where the netlist has no such line
proc gentle::netlist::Pininfo {text source ports} {
    set result [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp -nocase {^\s*\*\.pininfo\s(.*)$} $line -> fields]} continue
        foreach field [regexp -all -inline {\S+} $fields] {
            if {![regexp {^(.+):([IOB])$} $field -> port kind]} {
                Fail $source $n "*.PININFO entry $field is not PORT:I, PORT:O or PORT:B"
            }
            if {$port ni $ports} {
                Fail $source $n "*.PININFO names $port, which is not a port of the .subckt"
            }
            dict set result $port [dict get {I input O output B inout} $kind]
        }
    }
    return $result
}

# one M card as a device dict, with w the total width over all fingers
proc gentle::netlist::Device {source n words} {
    variable Models
    # keep the name as written (xschem exports M1 as MM1)
    set name [lindex $words 0]

    # nodes and model
    set nodes {}
    set i 1
    while {$i < [llength $words] && ![string match *=* [lindex $words $i]]} {
        lappend nodes [lindex $words $i]
        incr i
    }
    set params [lrange $words $i end]
    if {[llength $nodes] != 5} {
        Fail $source $n "device $name: expected drain gate source body\
            model before the parameters, found [llength $nodes] word(s)\
            ([join $nodes { }])"
    }
    lassign $nodes drain gate sourceNet body model
    set type ""
    foreach {m t} $Models {
        if {[string tolower $model] eq $m} {
            set type $t
        }
    }
    if {$type eq ""} {
        Fail $source $n "device $name has unknown model $model (known:\
            [join [dict keys $Models] {, }])"
    }

    set seen {}
    foreach param $params {
        if {![regexp {^([^=]+)=(.*)$} $param -> key value]} {
            Fail $source $n "device $name: bad parameter \"$param\""
        }
        set key [string tolower $key]
        if {$key ni {w l ng m}} {
            Fail $source $n "device $name: unknown parameter $key\
                (only w, l, ng, m are read)"
        }
        if {[dict exists $seen $key]} {
            Fail $source $n "device $name: parameter $key given twice"
        }
        if {$value eq ""} {
            Fail $source $n "device $name: parameter $key has no value"
        }
        dict set seen $key $value
    }
    foreach key {w l} {
        if {![dict exists $seen $key]} {
            Fail $source $n "device $name has no $key= parameter"
        }
    }

    foreach key {w l} {
        set value [dict get $seen $key]
        if {[catch {size $value} units]} {
            Fail $source $n "device $name: $key=$value: $units"
        }
        set size($key) $units
    }
    foreach key {ng m} {
        set count($key) 1
        if {[dict exists $seen $key]} {
            set value [dict get $seen $key]
            if {![string is double -strict $value] || $value != floor($value)
                    || $value < 1 || $value > 1e6} {
                Fail $source $n "device $name: $key=$value is not a whole\
                    number of at least 1"
            }
            set count($key) [expr {int($value)}]
        }
    }
    if {$size(w) % $count(ng) != 0} {
        Fail $source $n "device $name: w=[dict get $seen w] in $count(ng)\
            fingers puts each finger off the 0.005 um grid"
    }
    return [dict create name $name type $type \
        drain $drain gate $gate source $sourceNet body $body \
        w $size(w) l $size(l) nf $count(ng) m $count(m)]
}

# SPICE size in Magic internal units
# leave the "netlist:" prefix off errors, because the caller adds it with the
# file and line
proc gentle::netlist::size {text} {
    variable Scale
    variable Unit
    set number $text
    set factor 1.0
    if {[regexp -nocase {^(.*[0-9.])([fpnum])$} $text -> number suffix]} {
        set factor [dict get $Scale [string tolower $suffix]]
    }
    if {![string is double -strict $number] ||
            [regexp -nocase {inf|nan|^0x} $number]} {
        return -code error "not a number (write e.g. 0.74u, 740n or 7.4e-07)"
    }
    set units [expr {double($number) * $factor / $Unit}]
    if {$units <= 0} {
        return -code error "size must be positive"
    }
    if {$units > 1e9} {
        return -code error "size too large"
    }
    set rounded [expr {round($units)}]
    if {abs($units - $rounded) > 1e-6} {
        return -code error "off the 0.005 um grid\
            ([format %.4g $units] internal units)"
    }
    return $rounded
}
