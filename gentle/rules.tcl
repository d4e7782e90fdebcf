package require Tcl 8.6
package require json

namespace eval gentle {}
namespace eval gentle::rules {
    # read only these keys, because the deck also holds text values (LBE_h)
    # and values off the length grid (Cnt_c_sram)
    #
    # leave out Mn_c1, because the kit's KLayout rule deck has no such key
    # (only the pycell technology data has it) and the deck would fail to load
    variable Used {
        Act_a   length   Act_b   length
        Gat_a   length   Gat_b   length   Gat_c   length   Gat_d   length
        Cnt_a   length   Cnt_b   length   Cnt_c   length   Cnt_d   length
        Cnt_e   length   Cnt_f   length   Cnt_g1  length   Cnt_g2  length
        M1_a    length   M1_b    length   M1_c    length   M1_c1   length
        V1_a    length   V1_b    length   V1_c    length   V1_c1   length
        Mn_a    length   Mn_b    length   Mn_c    length
        NW_a    length   NW_b    length   NW_c    length   NW_d    length
        NW_e    length   NW_f    length
        pSD_a   length   pSD_b   length   pSD_c   length   pSD_c1  length
        pSD_d   length   pSD_d1  length   pSD_e   length   pSD_f   length
        pSD_i   length   pSD_j   length
        LU_a    length   LU_b    length

        Act_d   area     Gat_e   area     M1_d    area     Mn_d    area
        pSD_k   area
    }

    # one Magic internal unit in um
    variable Grid        0.005
    variable PerUm       200
    variable PerUm2      40000
    variable Tol         1e-6

    variable RelPath \
        ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json

    variable declared [dict create]

    # keep a loaded table when this file is sourced again
    if {![info exists table]} {
        variable table [dict create]
        variable loaded 0
        variable path ""
    }

    namespace export load um kind names source
}

proc gentle::rules::declare {name kind} {
    variable declared
    if {$kind ni {length area count}} {
        return -code error \
            "rules: $name: kind \"$kind\" must be length, area or count"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        return -code error "rules: \"$name\" is not a valid rule name"
    }
    if {$name eq "grid"} {
        return -code error "rules: grid is checked by the loader, not declared"
    }
    dict set declared $name $kind
    return
}

proc gentle::rules::undeclare {name} {
    variable declared
    variable table
    dict unset declared $name
    dict unset table $name
    return
}

foreach {gentle::rules::N gentle::rules::K} $gentle::rules::Used {
    gentle::rules::declare $gentle::rules::N $gentle::rules::K
}
unset gentle::rules::N gentle::rules::K

# accept JSON number syntax only (no hex, inf or nan)
proc gentle::rules::IsNumber {text} {
    regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $text
}

proc gentle::rules::Convert {name kind raw file} {
    variable PerUm
    variable PerUm2
    variable Tol
    if {![IsNumber $raw] || [catch {expr {double($raw)}} v]
            || ![string is double -strict $v] || $v != $v
            || abs($v) > 1e15} {
        return -code error \
            "rules: $name: \"$raw\" is not a number ($kind) in $file"
    }
    switch -- $kind {
        length {
            set n [expr {round($v * $PerUm)}]
            if {abs($v - double($n) / $PerUm) > $Tol} {
                return -code error \
                    "rules: $name: $raw um is off the 0.005 um grid in $file"
            }
            set unit um
        }
        area {
            set n [expr {round($v * $PerUm2)}]
            if {abs($v - double($n) / $PerUm2) > $Tol} {
                return -code error \
                    "rules: $name: $raw um2 is off the 0.000025 um2 grid in $file"
            }
            set unit um2
        }
        count {
            set n [expr {round($v)}]
            if {abs($v - double($n)) > 1e-9} {
                return -code error \
                    "rules: $name: $raw is not a whole number (count) in $file"
            }
            set unit ""
        }
    }
    if {$n < 0} {
        return -code error \
            "rules: $name: [string trim "$raw $unit"] is negative in $file"
    }
    return $n
}

proc gentle::rules::DefaultPath {} {
    variable RelPath
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error \
            "rules: PDK_ROOT is not set and no rule file was given"
    }
    return [file join $::env(PDK_ROOT) $RelPath]
}

# call ::load and ::source inside gentle::rules, because these procs shadow
# the global commands there
proc gentle::rules::load {args} {
    variable declared
    variable table
    variable loaded
    variable path
    variable Grid

    if {[llength $args] > 1} {
        return -code error "rules: usage: gentle::rules::load ?path?"
    }
    if {[llength $args] == 1} {
        set file [lindex $args 0]
    } else {
        set file [DefaultPath]
    }
    set file [file normalize $file]

    if {[catch {
        set fd [open $file r]
        try {
            fconfigure $fd -encoding utf-8
            set text [read $fd]
        } finally {
            close $fd
        }
    } err]} {
        return -code error "rules: cannot read $file: $err"
    }

    if {[catch {::json::json2dict $text} doc]} {
        return -code error "rules: $file is not valid JSON: $doc"
    }
    if {[catch {dict exists $doc drc_rules} has] || !$has
            || [catch {dict size [dict get $doc drc_rules]}]} {
        return -code error "rules: $file is not a rule file (no drc_rules)"
    }
    set rules [dict get $doc drc_rules]

    # deck grid must be the Magic unit
    if {![dict exists $rules grid]} {
        return -code error "rules: grid: missing from $file"
    }
    set g [dict get $rules grid]
    if {![IsNumber $g] || [catch {expr {double($g)}} gv]
            || abs($gv - $Grid) > 1e-9} {
        return -code error \
            "rules: grid: \"$g\" is not the 0.005 um grid GENTLE assumes in $file"
    }

    # convert every key first, so that a failed load keeps the old table
    set new [dict create]
    dict for {name kind} $declared {
        if {![dict exists $rules $name]} {
            return -code error "rules: $name: missing from $file"
        }
        dict set new $name [Convert $name $kind [dict get $rules $name] $file]
    }

    set table  $new
    set path   $file
    set loaded 1
    return
}

proc gentle::rules::Lookup {name} {
    variable declared
    variable table
    variable loaded
    if {!$loaded} {
        return -code error "rules: no rule table loaded"
    }
    if {![dict exists $declared $name]} {
        return -code error "rules: $name is not a declared rule"
    }
    if {![dict exists $table $name]} {
        return -code error \
            "rules: $name was declared after the last load; load again"
    }
    return [dict get $table $name]
}

proc gentle::rule {name} {
    # fast path, errors are reported by Lookup
    if {[dict exists $gentle::rules::table $name]
            && [dict exists $gentle::rules::declared $name]} {
        return [dict get $gentle::rules::table $name]
    }
    tailcall gentle::rules::Lookup $name
}

proc gentle::rules::um {name} {
    variable declared
    variable PerUm
    variable PerUm2
    set n [Lookup $name]
    switch -- [dict get $declared $name] {
        length  { return [expr {double($n) / $PerUm}] }
        area    { return [expr {double($n) / $PerUm2}] }
        default { return [expr {double($n)}] }
    }
}

proc gentle::rules::kind {name} {
    variable declared
    if {![dict exists $declared $name]} {
        return -code error "rules: $name is not a declared rule"
    }
    return [dict get $declared $name]
}

proc gentle::rules::names {} {
    variable declared
    return [dict keys $declared]
}

proc gentle::rules::source {} {
    variable loaded
    variable path
    if {!$loaded} {
        return -code error "rules: no rule table loaded"
    }
    return $path
}
