package require tcltest 2.2
namespace import -force ::tcltest::*

set rulesTestDir [file dirname [file normalize [info script]]]
set rulesFile    [file normalize [file join $rulesTestDir .. rules.tcl]]
source $rulesFile

# kit rule file, empty without PDK_ROOT
proc kitPath {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return ""
    }
    return [file normalize [file join $::env(PDK_ROOT) \
        ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json]]
}

# kit technology file of the pycell library, empty without PDK_ROOT
proc techKitPath {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return ""
    }
    return [file normalize [file join $::env(PDK_ROOT) \
        ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json]]
}

testConstraint kitFile [expr {[kitPath] ne "" && [file readable [kitPath]]
    && [file readable [techKitPath]]}]

# fail rather than skip without the kit
proc requireKit {} {
    set f [kitPath]
    if {$f eq ""} {
        error "PDK_ROOT is not set: the kit's rule file cannot be checked"
    }
    if {![file readable $f]} {
        error "the kit's rule file is missing or unreadable: $f"
    }
    return $f
}

proc requireTechKit {} {
    requireKit
    set f [techKitPath]
    if {![file readable $f]} {
        error "the kit's technology file is missing or unreadable: $f"
    }
    return $f
}

proc readText {file} {
    set fd [open $file r]
    fconfigure $fd -encoding utf-8
    set text [read $fd]
    close $fd
    return $text
}

proc kitText {} {
    readText [requireKit]
}

proc techKitText {} {
    readText [requireTechKit]
}

# temporary folder outside the repository
close [file tempfile rulesTmpProbe]
set rulesTmp [file join [file dirname $rulesTmpProbe] \
    gentle-rules-test-[pid]-[clock clicks]]
file delete $rulesTmpProbe
file mkdir $rulesTmp

proc writeCopy {name text} {
    set f [file join $::rulesTmp $name]
    set fd [open $f w]
    fconfigure $fd -encoding utf-8
    puts -nonewline $fd $text
    close $fd
    return $f
}

# kit text with the value of KEY replaced
proc withValue {text key value} {
    set n [regsub -line -- "^(\\s*\"$key\":\\s*)\[^,\]*?(,?)\\s*\$" \
        $text "\\1$value\\2" out]
    if {$n != 1} {
        error "test setup: key line for $key matched $n times"
    }
    return $out
}

# kit text without the line of KEY
proc withoutKey {text key} {
    set n [regsub -line -- "^\\s*\"$key\":\[^\n\]*\n" $text {} out]
    if {$n != 1} {
        error "test setup: key line for $key matched $n times"
    }
    return $out
}

proc loadKit {} {
    gentle::rules::load [requireKit] [requireTechKit]
}

# kit deck with a technology file made from TEXT
proc loadTech {name text} {
    gentle::rules::load [requireKit] [writeCopy $name $text]
}

# real kit file, unconstrained so that it fails rather than skips

test rules-1.1 {the kit's real rule file loads; spot values} -body {
    loadKit
    list [gentle::rule Cnt_a] [gentle::rule M1_b] [gentle::rule Act_d] \
        [gentle::rule LU_a]
} -result {32 36 4880 4000}

test rules-1.2 {um, kind and source after loading the kit file} -setup {
    loadKit
} -body {
    list [gentle::rules::um Cnt_a] [gentle::rules::um Act_d] \
        [gentle::rules::um LU_a] [gentle::rules::kind Cnt_a] \
        [gentle::rules::kind Act_d] \
        [expr {[gentle::rules::source] eq [kitPath]}]
} -result {0.16 0.122 20.0 length area 1}

test rules-1.3 {every declared rule is loaded as an integer} -setup {
    loadKit
} -body {
    set bad {}
    foreach n [gentle::rules::names] {
        set v [gentle::rule $n]
        if {![string is entier -strict $v] || $v < 0} {lappend bad $n=$v}
        if {[gentle::rules::kind $n] ni {length area count}} {lappend bad $n}
    }
    list [llength [gentle::rules::names]] $bad
} -result {53 {}}

test rules-1.4 {default paths come from PDK_ROOT} -constraints kitFile -body {
    gentle::rules::load
    list [expr {[gentle::rules::source] eq [kitPath]}] \
        [expr {[gentle::rules::source tech] eq [techKitPath]}] \
        [gentle::rule Cnt_a] [gentle::rule Mn_c1]
} -result {1 1 32 10}

test rules-1.5 {no path and no PDK_ROOT fails} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    gentle::rules::load
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {rules: PDK_ROOT is not set*}

test rules-1.6 {a deck given without a technology file and no PDK_ROOT fails} \
    -setup {
    set deck [requireKit]
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    gentle::rules::load $deck
} -cleanup {
    array set ::env $saved
} -returnCodes error \
    -result {rules: PDK_ROOT is not set and no technology file was given}

test rules-1.7 {three paths are a usage error} -body {
    gentle::rules::load a.json b.json c.json
} -returnCodes error -result {rules: usage: gentle::rules::load ?deckfile? ?techfile?}

# awkward undeclared keys of the real file

test rules-10.1 {raw kit file holds text, off-grid and area keys} -body {
    set text [kitText]
    list [regexp -line {^\s*"LBE_h":\s*"No value",?\s*$} $text] \
        [regexp -line {^\s*"Cnt_c_sram":\s*0\.006,?\s*$} $text] \
        [regexp -line {^\s*"Act_d":\s*0\.122,?\s*$} $text] \
        [regexp -line {^\s*"Mn_d":\s*0\.144,?\s*$} $text] \
        [regexp -line {^\s*"M1_b":\s*0\.18,\s*$} $text] \
        [regexp -line {^\s*"grid":\s*0\.005,\s*$} $text]
} -result {1 1 1 1 1 1}

test rules-10.2 {LBE_h and Cnt_c_sram are not declared, and would fail} -body {
    list [expr {"LBE_h" in [gentle::rules::names]}] \
        [expr {"Cnt_c_sram" in [gentle::rules::names]}] \
        [catch {gentle::rules::Convert LBE_h length "No value" f}] \
        [catch {gentle::rules::Convert Cnt_c_sram length 0.006 f}]
} -result {0 0 1 1}

# deleted key

test rules-2.1 {copy with M1_b deleted fails naming M1_b and the file} \
    -constraints kitFile -body {
    gentle::rules::load [writeCopy no-m1b.json [withoutKey [kitText] M1_b]]
} -returnCodes error -match glob -result {rules: M1_b: missing from */no-m1b.json}

# text value

test rules-3.1 {copy with Cnt_a = "x" fails naming Cnt_a} \
    -constraints kitFile -body {
    gentle::rules::load [writeCopy cnta-x.json [withValue [kitText] Cnt_a {"x"}]]
} -returnCodes error \
    -match glob -result {rules: Cnt_a: "x" is not a number (length) in */cnta-x.json}

test rules-3.2 {copy with an area set to null fails naming it} \
    -constraints kitFile -body {
    gentle::rules::load [writeCopy gate-null.json [withValue [kitText] Gat_e null]]
} -returnCodes error \
    -match glob -result {rules: Gat_e: "null" is not a number (area) in */gate-null.json}

# length grid

test rules-4.1 {copy with M1_b = 0.163 fails naming M1_b} \
    -constraints kitFile -body {
    gentle::rules::load [writeCopy m1b-163.json [withValue [kitText] M1_b 0.163]]
} -returnCodes error \
    -match glob -result {rules: M1_b: 0.163 um is off the 0.005 um grid in */m1b-163.json}

test rules-4.2 {copy with M1_b = 0.165 loads (just inside)} \
    -constraints kitFile -body {
    gentle::rules::load [writeCopy m1b-165.json [withValue [kitText] M1_b 0.165]]
    list [gentle::rule M1_b] [gentle::rules::um M1_b]
} -cleanup {
    loadKit
} -result {33 0.165}

test rules-4.3 {grid check rounds, not float modulo (0.35 is on grid)} \
    -constraints kitFile -body {
    gentle::rules::load [writeCopy m1b-35.json [withValue [kitText] M1_b 0.35]]
    list [expr {fmod(0.35, 0.005) != 0.0}] [gentle::rule M1_b]
} -cleanup {
    loadKit
} -result {1 70}

test rules-4.4 {float noise under 1e-6 um is on grid, 2e-6 um is not} \
    -constraints kitFile -body {
    gentle::rules::load [writeCopy m1b-noise.json \
        [withValue [kitText] M1_b 0.18000000001]]
    set a [gentle::rule M1_b]
    set b [catch {gentle::rules::load [writeCopy m1b-off.json \
        [withValue [kitText] M1_b 0.180002]]} msg]
    list $a $b [string match {rules: M1_b: 0.180002 um is off the*} $msg]
} -cleanup {
    loadKit
} -result {36 1 1}

test rules-4.5 {a negative length fails naming it} \
    -constraints kitFile -body {
    gentle::rules::load [writeCopy nwa-neg.json [withValue [kitText] NW_a -0.62]]
} -returnCodes error \
    -match glob -result {rules: NW_a: -0.62 um is negative in */nwa-neg.json}

# area grid

test rules-5.1 {copy with Act_d = 0.12201 fails naming Act_d} \
    -constraints kitFile -body {
    gentle::rules::load [writeCopy actd-off.json [withValue [kitText] Act_d 0.12201]]
} -returnCodes error \
    -match glob -result {rules: Act_d: 0.12201 um2 is off the 0.000025 um2 grid in */actd-off.json}

test rules-5.2 {copy with Act_d = 0.122025 (one unit more) loads} \
    -constraints kitFile -body {
    gentle::rules::load [writeCopy actd-on.json [withValue [kitText] Act_d 0.122025]]
    list [gentle::rule Act_d] [gentle::rules::um Act_d]
} -cleanup {
    loadKit
} -result {4881 0.122025}

# count kind through declare (V1_b1_nr is a real count of 3)

test rules-6.1 {a declared count given 2.5 fails} -constraints kitFile -setup {
    gentle::rules::declare V1_b1_nr count
} -body {
    gentle::rules::load [writeCopy nr-25.json [withValue [kitText] V1_b1_nr 2.5]]
} -cleanup {
    gentle::rules::undeclare V1_b1_nr
} -returnCodes error \
    -match glob -result {rules: V1_b1_nr: 2.5 is not a whole number (count) in */nr-25.json}

test rules-6.2 {a declared count given 3 loads} -constraints kitFile -setup {
    gentle::rules::declare V1_b1_nr count
} -body {
    gentle::rules::load [writeCopy nr-3.json [withValue [kitText] V1_b1_nr 3]]
    list [gentle::rule V1_b1_nr] [gentle::rules::kind V1_b1_nr] \
        [gentle::rules::um V1_b1_nr] [expr {"V1_b1_nr" in [gentle::rules::names]}]
} -cleanup {
    gentle::rules::undeclare V1_b1_nr
    loadKit
} -result {3 count 3.0 1}

test rules-6.3 {undeclare leaves the standard table} -constraints kitFile -body {
    list [expr {"V1_b1_nr" in [gentle::rules::names]}] \
        [llength [gentle::rules::names]] \
        [catch {gentle::rule V1_b1_nr}]
} -result {0 53 1}

test rules-6.4 {declaring after a load needs a new load} -constraints kitFile -setup {
    loadKit
    gentle::rules::declare V1_b1_nr count
} -body {
    set r [list [catch {gentle::rule V1_b1_nr} msg] $msg]
    loadKit
    lappend r [gentle::rule V1_b1_nr]
} -cleanup {
    gentle::rules::undeclare V1_b1_nr
} -match glob -result {1 {rules: V1_b1_nr was declared after the last load*} 3}

test rules-6.5 {declare rejects an unknown kind} -body {
    gentle::rules::declare Foo_a width
} -returnCodes error -result {rules: Foo_a: kind "width" must be length, area or count}

# not rule files

test rules-7.1 {a missing file fails} -body {
    gentle::rules::load [file join $::rulesTmp no-such-file.json]
} -returnCodes error -match glob -result {rules: cannot read */no-such-file.json: *}

test rules-7.2 {a truncated JSON file fails with a rules: message} \
    -constraints kitFile -body {
    set text [kitText]
    gentle::rules::load [writeCopy truncated.json \
        [string range $text 0 [expr {[string length $text] / 2}]]]
} -returnCodes error -match glob -result {rules: */truncated.json is not valid JSON: *}

test rules-7.3 {valid JSON with no drc_rules fails} -body {
    gentle::rules::load [writeCopy other.json \
        "\{\n    \"other_rules\": \{\n        \"grid\": 0.005\n    \}\n\}\n"]
} -returnCodes error -match glob -result {rules: */other.json is not a rule file (no drc_rules)}

test rules-7.4 {a JSON array or scalar is not a rule file} -body {
    list [catch {gentle::rules::load [writeCopy array.json {[1, 2, 3]}]} m1] \
        [string match {rules: *array.json is not a rule file (no drc_rules)} $m1] \
        [catch {gentle::rules::load [writeCopy scalar.json 5]} m2] \
        [string match {rules: *scalar.json is not a rule file (no drc_rules)} $m2]
} -result {1 1 1 1}

test rules-7.5 {an empty file fails with a rules: message} -body {
    gentle::rules::load [writeCopy empty.json ""]
} -returnCodes error -match glob -result {rules: */empty.json is not valid JSON: *}

test rules-7.6 {a grid other than 0.005 fails naming grid} \
    -constraints kitFile -body {
    gentle::rules::load [writeCopy grid.json [withValue [kitText] grid 0.001]]
} -returnCodes error -match glob -result {rules: grid: "0.001" is not the 0.005 um grid*in */grid.json}

test rules-7.7 {a missing grid fails naming grid} -constraints kitFile -body {
    gentle::rules::load [writeCopy nogrid.json [withoutKey [kitText] grid]]
} -returnCodes error -match glob -result {rules: grid: missing from */nogrid.json}

test rules-7.8 {a directory is not readable as a rule file} -body {
    gentle::rules::load $::rulesTmp
} -returnCodes error -match glob -result {rules: cannot read *}

# failed loads

test rules-8.1 {after failed loads the good table is unchanged} \
    -constraints kitFile -setup {
    loadKit
} -body {
    set text [kitText]
    set fails 0
    # the bad keys come after Cnt_a and M1_b in the file, so those were
    # already converted when each load gave up
    incr fails [catch {gentle::rules::load [writeCopy bad1.json \
        [withValue [withValue $text Cnt_a 0.2] pSD_k 0.25001]]}]
    incr fails [catch {gentle::rules::load [writeCopy bad2.json \
        [withoutKey [withValue $text M1_b 0.4] LU_b]]}]
    incr fails [catch {gentle::rules::load [file join $::rulesTmp nope.json]}]
    list $fails [gentle::rule Cnt_a] [gentle::rule M1_b] \
        [expr {[gentle::rules::source] eq [kitPath]}]
} -result {3 32 36 1}

test rules-8.2 {a failed first load leaves no table} -setup {
    set i [interp create]
    $i eval [list source $::rulesFile]
} -body {
    list [catch {$i eval [list gentle::rules::load \
            [writeCopy bad3.json "\{\"drc_rules\": \{\"grid\": 0.005\}\}"]]} m1] \
        $m1 \
        [catch {$i eval {gentle::rule Cnt_a}} m2] $m2 \
        [catch {$i eval {gentle::rules::source}} m3] $m3
} -cleanup {
    interp delete $i
} -match glob -result {1 {rules: Act_a: missing from */bad3.json} 1 {rules: no rule table loaded} 1 {rules: no rule table loaded}}

# names that are not rules

test rules-9.1 {an unknown name to gentle::rule fails} -constraints kitFile -setup {
    loadKit
} -body {
    gentle::rule No_such_rule
} -returnCodes error -result {rules: No_such_rule is not a declared rule}

test rules-9.2 {an undeclared deck key to gentle::rule fails} -constraints kitFile -setup {
    loadKit
} -body {
    list [catch {gentle::rule LBE_h} m1] $m1 [catch {gentle::rule grid} m2] $m2
} -result {1 {rules: LBE_h is not a declared rule} 1 {rules: grid is not a declared rule}}

test rules-9.3 {kind and um of an unknown name fail} -constraints kitFile -setup {
    loadKit
} -body {
    list [catch {gentle::rules::kind Nope} m1] $m1 [catch {gentle::rules::um Nope} m2] $m2
} -result {1 {rules: Nope is not a declared rule} 1 {rules: Nope is not a declared rule}}

test rules-9.4 {gentle::rule before any load fails} -setup {
    set i [interp create]
    $i eval [list source $::rulesFile]
} -body {
    $i eval {gentle::rule Cnt_a}
} -cleanup {
    interp delete $i
} -returnCodes error -result {rules: no rule table loaded}

# Mn_c1 from the technology file

test rules-11.1 {the kit's technology file gives Mn_c1} -body {
    loadKit
    list [gentle::rule Mn_c1] [gentle::rules::um Mn_c1] \
        [gentle::rules::kind Mn_c1] \
        [expr {[gentle::rules::source tech] eq [techKitPath]}] \
        [expr {[gentle::rules::source deck] eq [kitPath]}]
} -result {10 0.05 length 1 1}

test rules-11.2 {Mn_c1 is in the technology file and not in the deck} -body {
    list [regexp -line {^\s*"Mn_c1":\s*0\.05,?\s*$} [techKitText]] \
        [regexp {"Mn_c1"} [kitText]] \
        [regexp -line {^\s*"grid":\s*0\.005,\s*$} [techKitText]]
} -result {1 0 1}

test rules-11.3 {a deck given alone takes the technology file from PDK_ROOT} \
    -constraints kitFile -body {
    gentle::rules::load [kitPath]
    list [expr {[gentle::rules::source tech] eq [techKitPath]}] \
        [gentle::rule Mn_c1]
} -result {1 10}

test rules-11.4 {an empty deck path takes the kit deck} -constraints kitFile -body {
    gentle::rules::load "" [techKitPath]
    list [expr {[gentle::rules::source] eq [kitPath]}] [gentle::rule Cnt_a]
} -result {1 32}

test rules-11.5 {Mn_c1 written into a deck copy is not read} \
    -constraints kitFile -body {
    set text [kitText]
    regsub -line {^(\s*)"grid":} $text "\\1\"Mn_c1\": 0.1,\n\\1\"grid\":" text
    gentle::rules::load [writeCopy deck-mnc1.json $text] [techKitPath]
    gentle::rule Mn_c1
} -cleanup {
    loadKit
} -result 10

test rules-11.6 {source rejects an unknown file} -constraints kitFile -setup {
    loadKit
} -body {
    gentle::rules::source other
} -returnCodes error -result {rules: source: "other" must be deck or tech}

test rules-12.1 {technology file without Mn_c1 fails naming Mn_c1 and the file} \
    -constraints kitFile -body {
    loadTech no-mnc1.json [withoutKey [techKitText] Mn_c1]
} -returnCodes error -match glob -result {rules: Mn_c1: missing from */no-mnc1.json}

test rules-12.2 {technology file with Mn_c1 = "x" fails} -constraints kitFile -body {
    loadTech mnc1-x.json [withValue [techKitText] Mn_c1 {"x"}]
} -returnCodes error \
    -match glob -result {rules: Mn_c1: "x" is not a number (length) in */mnc1-x.json}

test rules-12.3 {Mn_c1 = 0.0525 (half a step off) fails} -constraints kitFile -body {
    loadTech mnc1-off.json [withValue [techKitText] Mn_c1 0.0525]
} -returnCodes error \
    -match glob -result {rules: Mn_c1: 0.0525 um is off the 0.005 um grid in */mnc1-off.json}

test rules-12.4 {Mn_c1 = 0.055 (one step more) loads} -constraints kitFile -body {
    loadTech mnc1-55.json [withValue [techKitText] Mn_c1 0.055]
    gentle::rule Mn_c1
} -cleanup {
    loadKit
} -result 11

test rules-12.5 {a truncated technology file fails with a rules: message} \
    -constraints kitFile -body {
    set text [techKitText]
    loadTech tech-cut.json [string range $text 0 [expr {[string length $text] / 2}]]
} -returnCodes error -match glob -result {rules: */tech-cut.json is not valid JSON: *}

test rules-12.6 {a missing technology file fails} -constraints kitFile -body {
    gentle::rules::load [kitPath] [file join $::rulesTmp no-such-tech.json]
} -returnCodes error -match glob -result {rules: cannot read */no-such-tech.json: *}

test rules-12.7 {the deck given as technology file fails (no techParams)} \
    -constraints kitFile -body {
    gentle::rules::load [kitPath] [kitPath]
} -returnCodes error -match glob \
    -result {rules: */sg13g2_tech_default.json is not a technology file (no techParams)}

test rules-12.8 {a technology file grid other than 0.005 fails} \
    -constraints kitFile -body {
    loadTech tech-grid.json [withValue [techKitText] grid 0.001]
} -returnCodes error \
    -match glob -result {rules: grid: "0.001" is not the 0.005 um grid*in */tech-grid.json}

test rules-12.9 {a technology file without grid fails} -constraints kitFile -body {
    loadTech tech-nogrid.json [withoutKey [techKitText] grid]
} -returnCodes error -match glob -result {rules: grid: missing from */tech-nogrid.json}

test rules-12.10 {a negative Mn_c1 fails} -constraints kitFile -body {
    loadTech mnc1-neg.json [withValue [techKitText] Mn_c1 -0.05]
} -returnCodes error \
    -match glob -result {rules: Mn_c1: -0.05 um is negative in */mnc1-neg.json}

test rules-12.11 {a key declared from the technology file takes its value} \
    -constraints kitFile -setup {
    gentle::rules::declare M1_c1 length tech
} -body {
    loadTech m1c1-tech.json [withValue [techKitText] M1_c1 0.06]
    gentle::rule M1_c1
} -cleanup {
    gentle::rules::declare M1_c1 length deck
    loadKit
} -result 12

test rules-12.12 {declare rejects an unknown file} -body {
    gentle::rules::declare Foo_a length other
} -returnCodes error -result {rules: Foo_a: file "other" must be deck or tech}

test rules-13.1 {after failed technology loads the good table is unchanged} \
    -constraints kitFile -setup {
    loadKit
} -body {
    set text [techKitText]
    set fails 0
    incr fails [catch {gentle::rules::load [writeCopy deck-m1b.json \
        [withValue [kitText] M1_b 0.4]] \
        [writeCopy bad-tech1.json [withValue $text Mn_c1 0.0525]]}]
    incr fails [catch {gentle::rules::load [kitPath] \
        [writeCopy bad-tech2.json [withoutKey $text Mn_c1]]}]
    incr fails [catch {gentle::rules::load [kitPath] \
        [file join $::rulesTmp nope-tech.json]}]
    list $fails [gentle::rule M1_b] [gentle::rule Mn_c1] \
        [expr {[gentle::rules::source tech] eq [techKitPath]}]
} -result {3 36 10 1}

file delete -force $rulesTmp
cleanupTests
