package require Tcl 8.6

namespace eval gentle {}
namespace eval gentle::cuts {
    # cifoutput layer and Magic type, rule, and names for messages
    variable Layers {
        cont {gds CONT type allcont rule Cnt_a cut Cont paint contact}
        via1 {gds VIA1 type via1    rule V1_a  cut Via1 paint via}
        via2 {gds VIA2 type via2    rule Vn_a  cut Via2 paint via}
    }

    variable Style gdsii

    # one Magic internal unit in nm
    variable UnitNm 5

    variable RelPath ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech

    # keep a loaded table when this file is sourced again
    if {![info exists table]} {
        variable table [dict create]
        variable loaded 0
        variable path ""
    }
}

proc gentle::cuts::DefaultPath {} {
    variable RelPath
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error \
            "cuts: PDK_ROOT is not set and no Magic tech file was given"
    }
    return [file join $::env(PDK_ROOT) $RelPath]
}

proc gentle::cuts::ReadFile {file} {
    if {[catch {
        set fd [open $file r]
        try {
            set text [read $fd]
        } finally {
            close $fd
        }
    } err]} {
        return -code error "cuts: cannot read $file: $err"
    }
    return $text
}

# split on blanks, with a backslash taking the next character literally
proc gentle::cuts::Words {line} {
    set words {}
    set word ""
    set inside 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $line $i]
        if {$c eq "\\" && $i + 1 < $length} {
            incr i
            append word [string index $line $i]
            set inside 1
        } elseif {[string is space $c]} {
            if {$inside} {
                lappend words $word
                set word ""
                set inside 0
            }
        } else {
            append word $c
            set inside 1
        }
    }
    if {$inside} {
        lappend words $word
    }
    return $words
}

# logical lines of a tech file and its includes, each as {file line words}
#
# drop a comment line even inside a continued line, because Magic does
proc gentle::cuts::Lines {file top {depth 0}} {
    if {$depth > 8} {
        return -code error "cuts: includes nested too deeply at $file"
    }
    set text [ReadFile $file]
    set lines {}
    set joined ""
    set start 0
    set number 0
    foreach raw [split [string map {"\r\n" "\n"} $text] "\n"] {
        incr number
        if {$joined eq ""} {
            set start $number
        }
        if {[string index [string trimleft $raw] 0] eq "#"} {
            continue
        }
        if {[string index $raw end] eq "\\"} {
            append joined [string range $raw 0 end-1]
            continue
        }
        append joined $raw
        set words [Words $joined]
        set joined ""
        if {![llength $words]} {
            continue
        }

        # look beside the top tech file only, the place Magic tries after
        # its own search path
        if {[lindex $words 0] eq "include" && [llength $words] > 1} {
            set name [lindex $words 1]
            if {[file extension $name] ne ".tech"} {
                append name .tech
            }
            set included [file join [file dirname $top] $name]
            if {![file readable $included]} {
                return -code error \
                    "cuts: $file:$start: include [lindex $words 1] not found beside $top"
            }
            lappend lines {*}[Lines $included $top [expr {$depth + 1}]]
            continue
        }
        lappend lines [list $file $start $words]
    }
    return $lines
}

# size of one unit of the style values in nm, from its scalefactor line
proc gentle::cuts::StyleUnit {words where} {
    set scale [lindex $words 1]
    if {![regexp {^([0-9]+)(?:\.([0-9]+))?$} $scale -> whole fraction]} {
        return -code error \
            "cuts: scalefactor \"$scale\" is not a number ($where)"
    }

    # a decimal scale divides the unit as Magic's expander does
    set numerator [scan $whole$fraction %lld]
    set expander [expr {10 ** [string length $fraction]}]
    if {$numerator <= 0} {
        return -code error "cuts: scalefactor \"$scale\" is not positive ($where)"
    }
    set a $numerator
    set b $expander
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    set expander [expr {$expander / $a}]

    set last [lindex $words end]
    if {[llength $words] > 2} {
        if {[string match nanom* $last]} {
            set expander [expr {$expander * 10}]
        } elseif {[string match angstr* $last]} {
            set expander [expr {$expander * 100}]
        }
    }
    return [expr {10.0 / $expander}]
}

proc gentle::cuts::ToUnits {value unit label where} {
    variable UnitNm
    if {![regexp {^[0-9]+$} $value]} {
        return -code error "cuts: $label \"$value\" is not a whole number ($where)"
    }
    set nm [expr {[scan $value %lld] * $unit}]
    set n [expr {round($nm / $UnitNm)}]
    if {abs($nm - $n * $UnitNm) > 1e-6} {
        return -code error \
            "cuts: $label $value is [format %g $nm] nm, off the 0.005 um grid ($where)"
    }
    return $n
}

proc gentle::cuts::load {args} {
    variable Layers
    variable Style
    variable table
    variable loaded
    variable path

    if {[llength $args] > 1} {
        return -code error "cuts: usage: gentle::cuts::load ?techfile?"
    }
    if {[llength $args] == 1} {
        set file [lindex $args 0]
    } else {
        set file [DefaultPath]
    }
    set file [file normalize $file]

    # cifoutput section, then the gdsii style inside it
    set section {}
    set inside 0
    set found 0
    foreach line [Lines $file $file] {
        set words [lindex $line 2]
        if {!$inside} {
            if {$words eq "cifoutput"} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$words eq "end"} {
            set inside 0
            continue
        }
        lappend section $line
    }
    if {!$found} {
        return -code error "cuts: $file has no cifoutput section"
    }
    set style {}
    set inside 0
    foreach line $section {
        set words [lindex $line 2]
        if {[lindex $words 0] eq "style"} {
            set inside [expr {[lindex $words 1] eq $Style}]
            continue
        }
        if {$inside} {
            lappend style $line
        }
    }
    if {![llength $style]} {
        return -code error \
            "cuts: $file has no style $Style in its cifoutput section"
    }

    set unit ""
    foreach line $style {
        lassign $line from number words
        if {[lindex $words 0] eq "scalefactor"} {
            set unit [StyleUnit $words "$from:$number"]
            break
        }
    }
    if {$unit eq ""} {
        return -code error "cuts: $file has no scalefactor line in style $Style"
    }

    # first layer rule of each type, the small-array form
    set new [dict create]
    dict for {layer spec} $Layers {
        set head [list layer [dict get $spec gds] [dict get $spec type]]
        set state before
        set squares {}
        foreach line $style {
            lassign $line from number words
            set first [lindex $words 0]
            if {$state eq "before"} {
                if {$words eq $head} {
                    set state inside
                    set where "[file tail $from]:$number"
                }
            } elseif {$first in {layer templayer labellayer render}} {
                break
            } elseif {$first eq "squares-grid"} {
                set squares $line
                break
            }
        }
        if {$state eq "before"} {
            return -code error \
                "cuts: $file has no \"[join $head]\" in style $Style"
        }
        if {$squares eq ""} {
            return -code error \
                "cuts: $file has no squares-grid line under \"[join $head]\" ($where) in style $Style"
        }
        lassign $squares from number words
        if {[llength $words] < 4} {
            return -code error \
                "cuts: squares-grid under \"[join $head]\" needs border, size and spacing ($from:$number)"
        }
        set values [dict create]
        foreach field {border size spacing} value [lrange $words 1 3] {
            dict set values $field [ToUnits $value $unit \
                "[dict get $spec gds] $field" "$from:$number"]
        }
        if {[dict get $values size] <= 0} {
            return -code error \
                "cuts: [dict get $spec gds] size must be positive ($from:$number)"
        }
        dict set new $layer $values
    }

    set table  $new
    set path   $file
    set loaded 1
    return
}

proc gentle::cuts::Lookup {layer} {
    variable Layers
    variable table
    variable loaded
    if {![dict exists $Layers $layer]} {
        return -code error \
            "cuts: \"$layer\" is not a cut layer (cont, via1 or via2)"
    }
    if {!$loaded} {
        return -code error "cuts: no cut table loaded"
    }
    return [dict get $table $layer]
}

proc gentle::cuts::squares {layer} {
    set values [Lookup $layer]
    return [list [dict get $values border] [dict get $values size] \
        [dict get $values spacing]]
}

proc gentle::cuts::paint {layer} {
    set values [Lookup $layer]
    return [expr {[dict get $values size] + 2 * [dict get $values border]}]
}

proc gentle::cuts::source {} {
    variable loaded
    variable path
    if {!$loaded} {
        return -code error "cuts: no cut table loaded"
    }
    return $path
}

proc gentle::cuts::check {} {
    variable Layers
    variable Style
    variable UnitNm
    variable path
    if {[info commands ::gentle::rule] eq ""} {
        return -code error "cuts: the rule table (gentle/rules.tcl) is not loaded"
    }
    dict for {layer spec} $Layers {
        set cut [dict get [Lookup $layer] size]
        set rule [dict get $spec rule]
        set value [::gentle::rule $rule]
        if {$value == $cut} {
            continue
        }
        set message [format "cuts: %s: the rule table gives %.3f um but Magic writes %.3f um %s cuts (%s, style %s)" \
            $rule [expr {$value * $UnitNm / 1000.0}] [expr {$cut * $UnitNm / 1000.0}] \
            [dict get $spec cut] [file tail $path] $Style]
        if {$value < $cut} {
            append message ", so a [dict get $spec paint] painted at the rule would lose its cut"
        } else {
            append message ", so every cut it writes is smaller than the rule"
        }
        return -code error $message
    }
    return
}
