package require tcltest 2.2
namespace import -force ::tcltest::*

set cutsTestDir [file dirname [file normalize [info script]]]
set rulesFile   [file normalize [file join $cutsTestDir .. rules.tcl]]
set cutsFile    [file normalize [file join $cutsTestDir .. cuts.tcl]]
source $rulesFile
source $cutsFile

# kit files, empty without PDK_ROOT
proc kitFile {relative} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return ""
    }
    return [file normalize [file join $::env(PDK_ROOT) $relative]]
}

proc magicPath {} {
    kitFile ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech
}

proc deckPath {} {
    kitFile ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
}

testConstraint kitFile [expr {[magicPath] ne "" && [file readable [magicPath]]
    && [file readable [deckPath]]}]

# fail rather than skip without the kit
proc requireFile {file what} {
    if {$file eq ""} {
        error "PDK_ROOT is not set: the kit's $what cannot be checked"
    }
    if {![file readable $file]} {
        error "the kit's $what is missing or unreadable: $file"
    }
    return $file
}

proc requireMagic {} {
    requireFile [magicPath] "Magic tech file"
}

proc requireDeck {} {
    requireFile [deckPath] "rule file"
}

proc readText {file} {
    set fd [open $file r]
    set text [read $fd]
    close $fd
    return $text
}

# temporary folder outside the repository
close [file tempfile cutsTmpProbe]
set cutsTmp [file join [file dirname $cutsTmpProbe] \
    gentle-cuts-test-[pid]-[clock clicks]]
file delete $cutsTmpProbe
file mkdir $cutsTmp

proc writeFile {file text} {
    set fd [open $file w]
    puts -nonewline $fd $text
    close $fd
    return $file
}

proc cifoutText {} {
    readText [file join [file dirname [requireMagic]] ihp-sg13g2-cifout.tech]
}

# copy of the kit's Magic tech file and its includes in a folder NAME, with
# the cifoutput text replaced; a MAIN text replaces the top file
proc techCopy {name cifout {main ""}} {
    set from [file dirname [requireMagic]]
    set dir [file join $::cutsTmp $name]
    file mkdir $dir
    foreach part {cifin drc extract} {
        file copy -force [file join $from ihp-sg13g2-$part.tech] $dir
    }
    if {$cifout ne ""} {
        writeFile [file join $dir ihp-sg13g2-cifout.tech] $cifout
    }
    if {$main eq ""} {
        set main [readText [requireMagic]]
    }
    writeFile [file join $dir ihp-sg13g2.tech] $main
}

# TEXT with exactly COUNT matches of PATTERN replaced
proc edit {text pattern replacement {count 1}} {
    set n [regsub -all -line -- $pattern $text $replacement out]
    if {$n != $count} {
        error "test setup: $pattern matched $n times"
    }
    return $out
}

# cifoutput text with the small-array squares-grid line of LAYER replaced
# (Via2 to Via4 use the same values as Via1, so the layer line anchors it)
proc squares {text layer replacement} {
    set head [dict get {
        cont {^ layer CONT allcont\n(?:\t[^\n]*\n){3}}
        via1 {^ layer VIA1 via1\n(?:\t[^\n]*\n){2}}
    } $layer]
    set n [regsub -line -- "($head)\tsquares-grid \[^\n\]*\n" $text \
        "\\1$replacement" out]
    if {$n != 1} {
        error "test setup: squares-grid line of $layer matched $n times"
    }
    return $out
}

proc loadKit {} {
    gentle::cuts::load [requireMagic]
}

# kit deck with KEY set to VALUE, and the kit technology file
proc loadRules {name key value} {
    set text [readText [requireDeck]]
    set text [edit $text "^(\\s*\"$key\":\\s*)\[^,\]*(,?)\\s*\$" "\\1$value\\2"]
    gentle::rules::load [writeFile [file join $::cutsTmp $name] $text]
}

# real kit file, unconstrained so that it fails rather than skips

test cuts-1.1 {the kit's Magic tech file gives the cut squares} -body {
    loadKit
    list [gentle::cuts::squares cont] [gentle::cuts::squares via1] [gentle::cuts::squares via2] \
        [gentle::cuts::paint cont] [gentle::cuts::paint via1] [gentle::cuts::paint via2] \
        [expr {[gentle::cuts::source] eq [magicPath]}]
} -result {{0 32 36} {1 38 44} {1 38 44} 32 40 40 1}

test cuts-1.2 {raw kit lines: nanometre scale, Cont 0.16 um, Via1 and Via2 0.19 um} -body {
    set text [cifoutText]
    list [regexp -line {^style gdsii$} $text] \
        [regexp -line {^ scalefactor 10  nanometers$} $text] \
        [regexp -line {^ layer CONT allcont\n(\t[^\n]*\n){3}\tsquares-grid 0 160 180$} $text] \
        [regexp -line {^ layer VIA1 via1\n(\t[^\n]*\n){2}\tsquares-grid 5 190 220$} $text] \
        [regexp -line {^ layer VIA2 via2\n(\t[^\n]*\n){2}\tsquares-grid 5 190 220$} $text] \
        [regexp -line {^include ihp-sg13g2-cifout$} [readText [requireMagic]]]
} -result {1 1 1 1 1 1}

test cuts-1.3 {default path comes from PDK_ROOT} -constraints kitFile -body {
    gentle::cuts::load
    list [expr {[gentle::cuts::source] eq [magicPath]}] [gentle::cuts::paint via1]
} -result {1 40}

test cuts-1.4 {no path and no PDK_ROOT fails} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    gentle::cuts::load
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {cuts: PDK_ROOT is not set and no Magic tech file was given}

test cuts-1.5 {a copy of the kit files loads the same} -constraints kitFile -body {
    gentle::cuts::load [techCopy same [cifoutText]]
    list [gentle::cuts::squares cont] [gentle::cuts::squares via1]
} -cleanup {
    loadKit
} -result {{0 32 36} {1 38 44}}

# missing parts

test cuts-2.1 {VIA1 squares-grid line deleted fails} -constraints kitFile -body {
    gentle::cuts::load [techCopy no-via-squares [squares [cifoutText] via1 {}]]
} -returnCodes error -match glob \
    -result {cuts: */no-via-squares/ihp-sg13g2.tech has no squares-grid line under "layer VIA1 via1" (ihp-sg13g2-cifout.tech:*) in style gdsii}

test cuts-2.2 {CONT squares-grid line deleted fails} -constraints kitFile -body {
    gentle::cuts::load [techCopy no-cont-squares [squares [cifoutText] cont {}]]
} -returnCodes error -match glob \
    -result {cuts: */no-cont-squares/ihp-sg13g2.tech has no squares-grid line under "layer CONT allcont" (*) in style gdsii}

test cuts-2.3 {no layer VIA1 via1 fails} -constraints kitFile -body {
    gentle::cuts::load [techCopy no-via-layer \
        [edit [cifoutText] {^ layer VIA1 via1$} { layer VIA1 via1x} 2]]
} -returnCodes error -match glob \
    -result {cuts: */no-via-layer/ihp-sg13g2.tech has no "layer VIA1 via1" in style gdsii}

test cuts-2.4 {no style gdsii fails} -constraints kitFile -body {
    gentle::cuts::load [techCopy no-style [edit [cifoutText] {^style gdsii$} {style gdsii2}]]
} -returnCodes error -match glob \
    -result {cuts: */no-style/ihp-sg13g2.tech has no style gdsii in its cifoutput section}

test cuts-2.5 {no cifoutput section fails} -constraints kitFile -body {
    gentle::cuts::load [techCopy no-section [cifoutText] \
        [edit [readText [requireMagic]] {^include ihp-sg13g2-cifout$} {}]]
} -returnCodes error -match glob \
    -result {cuts: */no-section/ihp-sg13g2.tech has no cifoutput section}

test cuts-2.6 {a missing include fails naming it} -constraints kitFile -body {
    gentle::cuts::load [techCopy no-include ""]
} -returnCodes error -match glob \
    -result {cuts: */no-include/ihp-sg13g2.tech:626: include ihp-sg13g2-cifout not found beside *}

test cuts-2.7 {no scalefactor line fails} -constraints kitFile -body {
    gentle::cuts::load [techCopy no-scale \
        [edit [cifoutText] {^ scalefactor 10  nanometers$} {} 4]]
} -returnCodes error -match glob \
    -result {cuts: */no-scale/ihp-sg13g2.tech has no scalefactor line in style gdsii}

test cuts-2.8 {a missing file fails} -body {
    gentle::cuts::load [file join $::cutsTmp no-such.tech]
} -returnCodes error -match glob -result {cuts: cannot read */no-such.tech: *}

# garbled values

test cuts-3.1 {a garbled VIA1 size fails} -constraints kitFile -body {
    gentle::cuts::load [techCopy via-19o \
        [squares [cifoutText] via1 "\tsquares-grid 5 19O 220\n"]]
} -returnCodes error -match glob \
    -result {cuts: VIA1 size "19O" is not a whole number (*/via-19o/ihp-sg13g2-cifout.tech:*)}

test cuts-3.2 {a decimal CONT spacing fails} -constraints kitFile -body {
    gentle::cuts::load [techCopy cont-dec \
        [squares [cifoutText] cont "\tsquares-grid 0 160 180.5\n"]]
} -returnCodes error -match glob \
    -result {cuts: CONT spacing "180.5" is not a whole number (*)}

test cuts-3.3 {a squares-grid line short of values fails} -constraints kitFile -body {
    gentle::cuts::load [techCopy via-short \
        [squares [cifoutText] via1 "\tsquares-grid 5 190\n"]]
} -returnCodes error -match glob \
    -result {cuts: squares-grid under "layer VIA1 via1" needs border, size and spacing (*)}

test cuts-3.4 {a garbled scalefactor fails} -constraints kitFile -body {
    gentle::cuts::load [techCopy scale-x \
        [edit [cifoutText] {^ scalefactor 10  nanometers$} { scalefactor ten nanometers} 4]]
} -returnCodes error -match glob -result {cuts: scalefactor "ten" is not a number (*)}

# units

test cuts-4.1 {without the nanometers keyword values are centimicrons} \
    -constraints kitFile -body {
    set text [edit [cifoutText] {^ scalefactor 10  nanometers$} { scalefactor 1} 4]
    gentle::cuts::load [techCopy centimicrons $text]
    list [gentle::cuts::squares cont] [gentle::cuts::squares via1]
} -cleanup {
    loadKit
} -result {{0 320 360} {10 380 440}}

test cuts-4.2 {angstrom values off the 0.005 um grid fail} -constraints kitFile -body {
    set text [edit [cifoutText] {^ scalefactor 10  nanometers$} \
        { scalefactor 100 angstroms} 4]
    gentle::cuts::load [techCopy angstroms $text]
} -returnCodes error -match glob \
    -result {cuts: CONT size 160 is 16 nm, off the 0.005 um grid (*)}

test cuts-4.3 {a decimal scale divides the unit} -constraints kitFile -body {
    set text [edit [cifoutText] {^ scalefactor 10  nanometers$} \
        { scalefactor 0.5} 4]
    gentle::cuts::load [techCopy half $text]
    gentle::cuts::squares via1
} -cleanup {
    loadKit
} -result {5 190 220}

# failed loads and bad calls

test cuts-5.1 {after failed loads the good table is unchanged} \
    -constraints kitFile -setup {
    loadKit
} -body {
    set fails 0
    incr fails [catch {gentle::cuts::load [techCopy keep1 \
        [squares [cifoutText] via1 {}]]}]
    incr fails [catch {gentle::cuts::load [techCopy keep2 \
        [squares [squares [cifoutText] cont "\tsquares-grid 0 200 180\n"] \
            via1 "\tsquares-grid 5 1x0 220\n"]]}]
    incr fails [catch {gentle::cuts::load [file join $::cutsTmp nope.tech]}]
    list $fails [gentle::cuts::squares cont] [gentle::cuts::squares via1] \
        [expr {[gentle::cuts::source] eq [magicPath]}]
} -result {3 {0 32 36} {1 38 44} 1}

test cuts-5.2 {an unknown layer fails} -constraints kitFile -setup {
    loadKit
} -body {
    list [catch {gentle::cuts::paint via3} m1] $m1 \
        [catch {gentle::cuts::squares poly} m2] $m2
} -result {1 {cuts: "via3" is not a cut layer (cont, via1 or via2)} 1 {cuts: "poly" is not a cut layer (cont, via1 or via2)}}

test cuts-5.3 {nothing before a load} -setup {
    set i [interp create]
    $i eval [list source $::cutsFile]
} -body {
    list [catch {$i eval {gentle::cuts::paint cont}} m1] $m1 \
        [catch {$i eval {gentle::cuts::check}} m2] $m2 \
        [catch {$i eval {gentle::cuts::source}} m3] $m3
} -cleanup {
    interp delete $i
} -result {1 {cuts: no cut table loaded} 1 {cuts: the rule table (gentle/rules.tcl) is not loaded} 1 {cuts: no cut table loaded}}

test cuts-5.4 {usage} -body {
    gentle::cuts::load a.tech b.tech
} -returnCodes error -result {cuts: usage: gentle::cuts::load ?techfile?}

# rule table against Magic's cuts

test cuts-6.1 {the kit's rule table matches Magic's cuts} -setup {
    loadKit
} -body {
    gentle::rules::load [requireDeck]
    list [gentle::cuts::check] [gentle::rule Cnt_a] [gentle::rule V1_a]
} -result {{} 32 38}

test cuts-6.2 {V1_a one step smaller fails naming V1_a} -constraints kitFile -setup {
    loadKit
    loadRules v1a-185.json V1_a 0.185
} -body {
    gentle::cuts::check
} -cleanup {
    gentle::rules::load [requireDeck]
} -returnCodes error \
    -result {cuts: V1_a: the rule table gives 0.185 um but Magic writes 0.190 um Via1 cuts (ihp-sg13g2.tech, style gdsii), so a via painted at the rule would lose its cut}

test cuts-6.3 {V1_a one step larger fails naming V1_a} -constraints kitFile -setup {
    loadKit
    loadRules v1a-195.json V1_a 0.195
} -body {
    gentle::cuts::check
} -cleanup {
    gentle::rules::load [requireDeck]
} -returnCodes error \
    -result {cuts: V1_a: the rule table gives 0.195 um but Magic writes 0.190 um Via1 cuts (ihp-sg13g2.tech, style gdsii), so every cut it writes is smaller than the rule}

test cuts-6.4 {Cnt_a one step smaller fails naming Cnt_a} -constraints kitFile -setup {
    loadKit
    loadRules cnta-155.json Cnt_a 0.155
} -body {
    gentle::cuts::check
} -cleanup {
    gentle::rules::load [requireDeck]
} -returnCodes error \
    -result {cuts: Cnt_a: the rule table gives 0.155 um but Magic writes 0.160 um Cont cuts (ihp-sg13g2.tech, style gdsii), so a contact painted at the rule would lose its cut}

test cuts-6.5 {Cnt_a one step larger fails naming Cnt_a} -constraints kitFile -setup {
    loadKit
    loadRules cnta-165.json Cnt_a 0.165
} -body {
    gentle::cuts::check
} -cleanup {
    gentle::rules::load [requireDeck]
} -returnCodes error -match glob \
    -result {cuts: Cnt_a: the rule table gives 0.165 um but Magic writes 0.160 um Cont cuts *, so every cut it writes is smaller than the rule}

test cuts-6.6 {a Magic tech file with larger Via1 cuts fails against the kit rules} \
    -constraints kitFile -setup {
    gentle::rules::load [requireDeck]
    gentle::cuts::load [techCopy via-200 \
        [squares [cifoutText] via1 "\tsquares-grid 5 200 220\n"]]
} -body {
    gentle::cuts::check
} -cleanup {
    loadKit
} -returnCodes error -match glob \
    -result {cuts: V1_a: the rule table gives 0.190 um but Magic writes 0.200 um Via1 cuts (ihp-sg13g2.tech, style gdsii), so a via painted*}

test cuts-6.7 {check before any rule table load fails} -setup {
    set i [interp create]
    $i eval [list source $::rulesFile]
    $i eval [list source $::cutsFile]
    $i eval [list gentle::cuts::load [requireMagic]]
} -body {
    $i eval {gentle::cuts::check}
} -cleanup {
    interp delete $i
} -returnCodes error -result {rules: no rule table loaded}

file delete -force $cutsTmp
cleanupTests
