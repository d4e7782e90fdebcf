package require tcltest 2.2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
set work [makeDirectory gentle-run]

# a netlist exported once for the whole file
exec [file join $root cells export.sh] gentle_inv_1 [file join $work netlist]
set inverter [file join $work netlist gentle_inv_1.spice]

proc run {args} {
    global root work
    set status [catch {exec [file join $root gentle gentle.sh] {*}$args 2>@1} output]
    return [list $status $output]
}

proc listing {dir} {
    if {![file isdirectory $dir]} { return {} }
    return [lsort [glob -nocomplain -tails -directory $dir *]]
}

test gentle-1.1 {the inverter is drawn, with its report} -body {
    set out [file join $work good]
    lassign [run $inverter [file join $work run1] -out $out] status output
    set f [open [file join $out gentle gentle_inv_1.txt]]
    set report [read $f]
    close $f
    list $status [listing $out] [regexp {candidates 2 } $report] [regexp {widths found 3 sites} $report] \
        [regexp {chosen } $report] [regexp {width 3 sites} $report]
} -result {0 {gds gentle lef mag} 1 1 1 1}

test gentle-1.2 {a rule file with a used key deleted stops before anything is written} -body {
    set f [open $kit]
    set text [read $f]
    close $f
    regsub {\n\s*"M1_b": [0-9.]+,} $text {} text
    set bad [makeFile $text bad_rules.json $work]
    set out [file join $work stopped]
    file mkdir $out
    set marker [makeFile keep marker $out]
    lassign [run $inverter [file join $work run2] -out $out -rules $bad] status output
    list $status [regexp {M1_b} $output] [listing $out]
} -result {1 1 marker}

test gentle-1.3 {a garbled netlist stops with its line number and writes nothing} -body {
    set netlist [makeFile ".subckt gentle_inv_1 A Y VDD VSS\nMM1 Y A VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\n.ends\n" garbled.spice $work]
    set out [file join $work garbled]
    lassign [run $netlist [file join $work run3] -out $out] status output
    list $status [regexp {:2:} $output] [file exists $out]
} -result {1 1 0}

test gentle-1.4 {a wrong kit's rule file path fails} -body {
    set out [file join $work nokit]
    lassign [run $inverter [file join $work run4] -out $out -rules /opt/pdk/nokit/rules.json] status output
    list $status [regexp {rules: cannot read} $output] [file exists $out]
} -result {1 1 0}

test gentle-1.5 {a netlist that does not route stops when the cell's routing trials are spent and writes nothing} -body {
    set out [file join $work spent]
    file mkdir $out
    set marker [makeFile keep marker $out]
    set netlist [file join $root tests cases place swap2.spice]
    lassign [run $netlist [file join $work run5] -out $out -trials 300] status output
    list $status [regexp {gentle: swap2: stopped with all 300 routing trials spent} $output] [listing $out]
} -result {1 1 marker}

test gentle-1.6 {a routing trial count that is not a whole number fails before anything is written} -body {
    set out [file join $work garbled_count]
    lassign [run $inverter [file join $work run6] -out $out -trials 3e5] status output
    list $status [regexp {routing trial count} $output] [file exists $out]
} -result {1 1 0}

cleanupTests
