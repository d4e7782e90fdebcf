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

    # each .subckt in netlist order, the first being the cell
    set blocks {}
    set block {}
    set state before   ;# then inside, after (.ends), ended (.end)

    foreach statement $statements {
        lassign $statement n line
        # join spaced assignments
        regsub -all {\s*=\s*} [string trim $line] {=} line
        set words [regexp -all -inline {\S+} $line]
        set head [lindex $words 0]
        set key [string tolower $head]
        set where ""
        if {$state eq "inside" && [llength $blocks] > 0} {
            set where " in part [dict get $block name]"
        }

        if {$state eq "ended"} {
            Fail $source $n "text after .end"
        }
        switch -glob -- $key {
            .subckt {
                if {[llength $words] < 2} {
                    Fail $source $n ".subckt with no name"
                }
                set name [lindex $words 1]
                if {$state eq "inside"} {
                    Fail $source $n ".subckt $name begins inside\
                        [dict get $block what] (line [dict get $block line]),\
                        which has no .ends"
                }
                if {$state eq "after"} {
                    set cell [lindex $blocks 0]
                    if {[llength $blocks] == 1 &&
                            [llength [dict get $cell instances]] == 0} {
                        Fail $source $n "second .subckt $name (.subckt\
                            [dict get $cell name] is at line\
                            [dict get $cell line]): [dict get $cell name]\
                            places no parts, so it must be one flat cell with\
                            no other .subckt in the file"
                    }
                    if {[string equal -nocase $name [dict get $cell name]]} {
                        Fail $source $n "part $name has the name of the cell\
                            (.subckt [dict get $cell name] at line\
                            [dict get $cell line])"
                    }
                    foreach earlier [lrange $blocks 1 end] {
                        if {[string equal -nocase $name [dict get $earlier name]]} {
                            Fail $source $n "part $name is defined twice\
                                (.subckt at lines [dict get $earlier line] and $n)"
                        }
                    }
                }
                set what ".subckt $name"
                if {[llength $blocks] > 0} {
                    set what "part $name"
                }
                set block [dict create name $name line $n what $what \
                    ports {} devices {} instances {} names {}]
                foreach port [lrange $words 2 end] {
                    if {[string match *=* $port] ||
                            [string tolower $port] eq "params:"} {
                        Fail $source $n "$what has parameters ($port); they\
                            are not supported"
                    }
                    if {$port in [dict get $block ports]} {
                        Fail $source $n "$what lists port $port twice"
                    }
                    dict lappend block ports $port
                }
                set state inside
            }
            .ends {
                if {$state ne "inside"} {
                    Fail $source $n ".ends with no .subckt before it"
                }
                set name [dict get $block name]
                if {[llength $words] > 2 ||
                        ([llength $words] == 2 && [lindex $words 1] ne $name)} {
                    Fail $source $n "\"$line\" does not close [dict get $block what]"
                }
                if {[llength $blocks] > 0 && [llength [dict get $block devices]] == 0} {
                    Fail $source [dict get $block line] "part $name has no devices"
                }
                lappend blocks $block
                set state after
            }
            .end {
                if {$state eq "inside"} {
                    Fail $source $n ".end inside [dict get $block what] (no .ends)"
                }
                set state ended
            }
            .* {
                Fail $source $n "unsupported control line $head$where\
                    (only .subckt, .ends and .end are read)"
            }
            m* {
                if {$state ne "inside"} {
                    Fail $source $n "device $head outside a .subckt"
                }
                if {[llength $blocks] == 0} {
                    OneKind $source $n $block $head
                    set device [Device $source $n $words]
                } else {
                    set device [Device $source $n $words [dict get $block name]]
                }
                set lower [string tolower [dict get $device name]]
                if {[dict exists $block names $lower]} {
                    Fail $source $n "device $head$where is already defined at\
                        line [dict get $block names $lower]"
                }
                dict set block names $lower $n
                dict lappend block devices $device
            }
            x* {
                if {$state ne "inside"} {
                    Fail $source $n "instance $head outside a .subckt"
                }
                set owner ""
                if {[llength $blocks] > 0} {
                    set owner [dict get $block name]
                }
                set instance [Instance $source $n $words $owner]
                set subckt [dict get $instance subckt]
                if {$owner ne ""} {
                    if {[string equal -nocase $subckt $owner]} {
                        Fail $source $n "part $owner instantiates itself\
                            (instance $head)"
                    }
                    Fail $source $n "part $owner holds instance $head of\
                        $subckt; a part holds devices only"
                }
                OneKind $source $n $block $head
                set lower [string tolower $head]
                if {[dict exists $block names $lower]} {
                    Fail $source $n "instance $head is already defined at\
                        line [dict get $block names $lower]"
                }
                dict set block names $lower $n
                dict lappend block instances [dict set instance line $n]
            }
            default {
                Fail $source $n "unsupported element $head$where (only M devices\
                    of [join [dict keys $Models] { and }]\
                    and X instances of parts are read)"
            }
        }
    }

    if {$state eq "before"} {
        Fail $source [expr {max(1, $nlines)}] "no .subckt in the file"
    }
    if {$state eq "inside"} {
        Fail $source [dict get $block line] "[dict get $block what] has no .ends"
    }

    # each block's *.PININFO lies between its .subckt and the next one
    set starts [lmap b [lrange $blocks 1 end] {dict get $b line}]
    lappend starts [expr {$nlines + 1}]
    set first 1
    set results {}
    foreach b $blocks next $starts {
        set label "the .subckt"
        if {[llength $results] > 0} {
            set label "part [dict get $b name]"
        }
        set directions [Pininfo $text $source [dict get $b ports] \
            $first [expr {$next - 1}] $label]
        lappend results [dict create cell [dict get $b name] \
            ports [dict get $b ports] devices [dict get $b devices] \
            directions $directions parts {} subckts {}]
        set first $next
    }

    set cell [lindex $results 0]
    set top [lindex $blocks 0]
    set name [dict get $top name]
    set subckts [dict create]
    set lines [dict create]
    foreach result [lrange $results 1 end] b [lrange $blocks 1 end] {
        dict set subckts [dict get $result cell] $result
        dict set lines [dict get $result cell] [dict get $b line]
    }

    # join each instance to its part
    set parts {}
    set used {}
    foreach instance [dict get $top instances] {
        set n [dict get $instance line]
        set label [dict get $instance name]
        set subckt [dict get $instance subckt]
        set nodes [dict get $instance nodes]
        if {[string equal -nocase $subckt $name]} {
            Fail $source $n "cell $name instantiates itself (instance $label)"
        }
        set part ""
        foreach defined [dict keys $subckts] {
            if {[string equal -nocase $subckt $defined]} {
                set part $defined
            }
        }
        if {$part eq ""} {
            set note ""
            if {[string match -nocase sg13g2_* $subckt]} {
                set note " (kit cells cannot be parts)"
            }
            Fail $source $n "instance $label: part $subckt is not in the\
                netlist$note"
        }
        set ports [dict get $subckts $part ports]
        if {[llength $nodes] != [llength $ports]} {
            Fail $source $n "instance $label joins [llength $nodes] net(s)\
                to part $part, which has [llength $ports] port(s)\
                ([join $ports { }])"
        }
        set nets [dict create]
        foreach port $ports net $nodes {
            if {$port in {VDD VSS}} {
                if {$net ne $port} {
                    Fail $source $n "instance $label joins port $port of part\
                        $part to net $net; parts take the cell's $port"
                }
                if {$port ni [dict get $cell ports]} {
                    Fail $source $n "instance $label joins port $port of part\
                        $part to $port, which is not a port of cell $name;\
                        parts take the cell's $port"
                }
            }
            dict set nets $port $net
        }
        lappend parts [dict create name $label subckt $part nets $nets]
        dict set used $part 1
    }
    dict for {part line} $lines {
        if {![dict exists $used $part]} {
            Fail $source $line "part $part is not used by any instance of\
                cell $name"
        }
    }

    dict set cell parts $parts
    dict set cell subckts $subckts
    return $cell
}

# refuse a cell that mixes devices and instances
proc gentle::netlist::OneKind {source n block head} {
    set cell [dict get $block name]
    if {[string match -nocase m* $head]} {
        set instances [dict get $block instances]
        if {[llength $instances] > 0} {
            set other [lindex $instances 0]
            Fail $source $n "cell $cell holds both part instances\
                ([dict get $other name] at line [dict get $other line]) and\
                devices ($head); a cell is either devices or parts"
        }
    } else {
        set devices [dict get $block devices]
        if {[llength $devices] > 0} {
            set other [dict get [lindex $devices 0] name]
            Fail $source $n "cell $cell holds both devices ($other at line\
                [dict get $block names [string tolower $other]]) and part\
                instances ($head); a cell is either devices or parts"
        }
    }
}

# one X card as {name subckt nodes}
proc gentle::netlist::Instance {source n words owner} {
    variable Models
    set name [lindex $words 0]
    set where ""
    if {$owner ne ""} {
        set where " in part $owner"
    }
    set i 1
    while {$i < [llength $words] && ![string match *=* [lindex $words $i]]
            && [string tolower [lindex $words $i]] ne "params:"} {
        incr i
    }
    if {$i < 2} {
        Fail $source $n "instance $name$where names no part"
    }
    set subckt [lindex $words $i-1]
    if {[dict exists $Models [string tolower $subckt]] ||
            [regexp -nocase {^sg13_(lv|hv)_[np]mos$} $subckt]} {
        Fail $source $n "subcircuit instance $name$where: X instances are not\
            supported for kit devices ($subckt is a kit model, and an\
            'XM... $subckt' card is its simulation form; export the LVS form\
            with cells/export.sh)"
    }
    if {$i < [llength $words]} {
        Fail $source $n "instance $name$where has parameters\
            ([join [lrange $words $i end] { }]); parts take none"
    }
    return [dict create name $name subckt $subckt \
        nodes [lrange $words 1 $i-2]]
}

# pin directions from xschem's *.PININFO comment, PORT:I, :O or :B, in lines
# first to last; none where there is no such line
proc gentle::netlist::Pininfo {text source ports first last label} {
    set result [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {$n < $first || $n > $last} continue
        if {![regexp -nocase {^\s*\*\.pininfo\s(.*)$} $line -> fields]} continue
        foreach field [regexp -all -inline {\S+} $fields] {
            if {![regexp {^(.+):([IOB])$} $field -> port kind]} {
                Fail $source $n "*.PININFO entry $field is not PORT:I, PORT:O or PORT:B"
            }
            if {$port ni $ports} {
                Fail $source $n "*.PININFO names $port, which is not a port of $label"
            }
            dict set result $port [dict get {I input O output B inout} $kind]
        }
    }
    return $result
}

# one M card as a device dict, with w the total width over all fingers
proc gentle::netlist::Device {source n words {owner ""}} {
    variable Models
    # keep the name as written (xschem exports M1 as MM1)
    set name [lindex $words 0]
    set label $name
    if {$owner ne ""} {
        append label " of part $owner"
    }

    # nodes and model
    set nodes {}
    set i 1
    while {$i < [llength $words] && ![string match *=* [lindex $words $i]]} {
        lappend nodes [lindex $words $i]
        incr i
    }
    set params [lrange $words $i end]
    if {[llength $nodes] != 5} {
        Fail $source $n "device $label: expected drain gate source body\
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
        Fail $source $n "device $label has unknown model $model (known:\
            [join [dict keys $Models] {, }])"
    }

    set seen {}
    foreach param $params {
        if {![regexp {^([^=]+)=(.*)$} $param -> key value]} {
            Fail $source $n "device $label: bad parameter \"$param\""
        }
        set key [string tolower $key]
        if {$key ni {w l ng m}} {
            Fail $source $n "device $label: unknown parameter $key\
                (only w, l, ng, m are read)"
        }
        if {[dict exists $seen $key]} {
            Fail $source $n "device $label: parameter $key given twice"
        }
        if {$value eq ""} {
            Fail $source $n "device $label: parameter $key has no value"
        }
        dict set seen $key $value
    }
    foreach key {w l} {
        if {![dict exists $seen $key]} {
            Fail $source $n "device $label has no $key= parameter"
        }
    }

    foreach key {w l} {
        set value [dict get $seen $key]
        if {[catch {size $value} units]} {
            Fail $source $n "device $label: $key=$value: $units"
        }
        set size($key) $units
    }
    foreach key {ng m} {
        set count($key) 1
        if {[dict exists $seen $key]} {
            set value [dict get $seen $key]
            if {![string is double -strict $value] || $value != floor($value)
                    || $value < 1 || $value > 1e6} {
                Fail $source $n "device $label: $key=$value is not a whole\
                    number of at least 1"
            }
            set count($key) [expr {int($value)}]
        }
    }
    if {$size(w) % $count(ng) != 0} {
        Fail $source $n "device $label: w=[dict get $seen w] in $count(ng)\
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
