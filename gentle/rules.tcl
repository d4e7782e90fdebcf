package require Tcl 8.6
package require json

namespace eval gentle {}
namespace eval gentle::rules {
    # read only these keys, because the deck also holds text values (LBE_h)
    # and values off the length grid (Cnt_c_sram)
    #
    # take Mn_c1 from the pycell technology data, because the KLayout deck
    # writes its 0.05 um straight into rule M2.c1 and has no such key
    variable Used {
        deck {
            Act_a   length   Act_b   length
            Gat_a   length   Gat_b   length   Gat_c   length   Gat_d   length
            Cnt_a   length   Cnt_b   length   Cnt_c   length   Cnt_d   length
            Cnt_e   length   Cnt_f   length   Cnt_g1  length   Cnt_g2  length
            M1_a    length   M1_b    length   M1_c    length   M1_c1   length
            V1_a    length   V1_b    length   V1_c    length   V1_c1   length
            Mn_a    length   Mn_b    length   Mn_c    length
            Vn_a    length   Vn_b    length   Vn_c    length   Vn_c1   length
            NW_a    length   NW_b    length   NW_c    length   NW_d    length
            NW_e    length   NW_f    length
            pSD_a   length   pSD_b   length   pSD_c   length   pSD_c1  length
            pSD_d   length   pSD_d1  length   pSD_e   length   pSD_f   length
            pSD_i   length   pSD_j   length
            LU_a    length   LU_b    length

            Act_d   area     Gat_e   area     M1_d    area     Mn_d    area
            pSD_k   area
        }
        tech {
            Mn_c1   length
        }
    }

    # one Magic internal unit in um
    variable Grid        0.005
    variable PerUm       200
    variable PerUm2      40000
    variable Tol         1e-6

    variable RelPath [dict create \
        deck ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json \
        tech ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json]

    # top-level object that holds the values in each file
    variable Section [dict create deck drc_rules tech techParams]
    variable Title   [dict create deck "rule file" tech "technology file"]

    variable declared [dict create]
    variable origin   [dict create]

    # keep a loaded table when this file is sourced again
    if {![info exists table]} {
        variable table [dict create]
        variable loaded 0
        variable path ""
        variable techPath ""
    }

    namespace export load um kind names source
}

proc gentle::rules::declare {name kind {which deck}} {
    variable declared
    variable origin
    if {$kind ni {length area count}} {
        return -code error \
            "rules: $name: kind \"$kind\" must be length, area or count"
    }
    if {$which ni {deck tech}} {
        return -code error \
            "rules: $name: file \"$which\" must be deck or tech"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        return -code error "rules: \"$name\" is not a valid rule name"
    }
    if {$name eq "grid"} {
        return -code error "rules: grid is checked by the loader, not declared"
    }
    dict set declared $name $kind
    dict set origin $name $which
    return
}

proc gentle::rules::undeclare {name} {
    variable declared
    variable origin
    variable table
    dict unset declared $name
    dict unset origin $name
    dict unset table $name
    return
}

foreach {gentle::rules::F gentle::rules::Keys} $gentle::rules::Used {
    foreach {gentle::rules::N gentle::rules::K} $gentle::rules::Keys {
        gentle::rules::declare $gentle::rules::N $gentle::rules::K \
            $gentle::rules::F
    }
}
unset gentle::rules::F gentle::rules::Keys gentle::rules::N gentle::rules::K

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

proc gentle::rules::DefaultPath {which} {
    variable RelPath
    variable Title
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error \
            "rules: PDK_ROOT is not set and no [dict get $Title $which] was given"
    }
    return [file join $::env(PDK_ROOT) [dict get $RelPath $which]]
}

# values of the deck or the technology file, with the file grid checked
proc gentle::rules::ReadValues {which file} {
    variable Grid
    variable Section
    variable Title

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
    set key [dict get $Section $which]
    if {[catch {dict exists $doc $key} has] || !$has
            || [catch {dict size [dict get $doc $key]}]} {
        return -code error \
            "rules: $file is not a [dict get $Title $which] (no $key)"
    }
    set values [dict get $doc $key]

    if {![dict exists $values grid]} {
        return -code error "rules: grid: missing from $file"
    }
    set g [dict get $values grid]
    if {![IsNumber $g] || [catch {expr {double($g)}} gv]
            || abs($gv - $Grid) > 1e-9} {
        return -code error \
            "rules: grid: \"$g\" is not the 0.005 um grid GENTLE assumes in $file"
    }
    return $values
}

# call ::load and ::source inside gentle::rules, because these procs shadow
# the global commands there
proc gentle::rules::load {args} {
    variable declared
    variable origin
    variable table
    variable loaded
    variable path
    variable techPath

    if {[llength $args] > 2} {
        return -code error \
            "rules: usage: gentle::rules::load ?deckfile? ?techfile?"
    }

    # an empty name takes the kit's file
    set files [dict create]
    foreach which {deck tech} file $args {
        if {$file eq ""} {
            set file [DefaultPath $which]
        }
        dict set files $which [file normalize $file]
    }

    set values [dict create]
    dict for {which file} $files {
        dict set values $which [ReadValues $which $file]
    }

    # convert every key first, so that a failed load keeps the old table
    set new [dict create]
    dict for {name kind} $declared {
        set which [dict get $origin $name]
        set file  [dict get $files $which]
        if {![dict exists $values $which $name]} {
            return -code error "rules: $name: missing from $file"
        }
        dict set new $name \
            [Convert $name $kind [dict get $values $which $name] $file]
    }

    set table    $new
    set path     [dict get $files deck]
    set techPath [dict get $files tech]
    set loaded   1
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

proc gentle::rules::source {{which deck}} {
    variable loaded
    variable path
    variable techPath
    if {!$loaded} {
        return -code error "rules: no rule table loaded"
    }
    switch -- $which {
        deck    { return $path }
        tech    { return $techPath }
        default {
            return -code error "rules: source: \"$which\" must be deck or tech"
        }
    }
}
