package require tcltest 2.2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
set work [makeDirectory gentle-run]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# a netlist exported once for the whole file
exec [file join $root cells export.sh] gentle_inv_1 [file join $work netlist]
set inverter [file join $work netlist gentle_inv_1.spice]

# exit status and output of one gentle.sh run
proc run {args} {
    global root
    set status 0
    if {[catch {exec [file join $root gentle gentle.sh] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error $output }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc lastLine {output} {
    return [lindex [split $output \n] end]
}

# name and content of every file under a folder
proc contents {dir} {
    set result {}
    foreach path [lsort [glob -nocomplain -directory $dir *]] {
        if {[file isdirectory $path]} {
            lappend result [file tail $path] [contents $path]
        } else {
            set f [open $path rb]
            lappend result [file tail $path] [read $f]
            close $f
        }
    }
    return $result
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
    list $status [regexp {M1_b} [lastLine $output]] [listing $out]
} -result {1 1 marker}

test gentle-1.3 {a garbled netlist stops with its line number and writes nothing} -body {
    set netlist [makeFile ".subckt gentle_inv_1 A Y VDD VSS\nMM1 Y A VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\n.ends\n" garbled.spice $work]
    set out [file join $work garbled]
    lassign [run $netlist [file join $work run3] -out $out] status output
    list $status [regexp {:2:} [lastLine $output]] [file exists $out]
} -result {1 1 0}

test gentle-1.4 {a wrong kit's rule file path fails} -body {
    set out [file join $work nokit]
    lassign [run $inverter [file join $work run4] -out $out -rules /opt/pdk/nokit/rules.json] status output
    list $status [regexp {rules: cannot read} [lastLine $output]] [file exists $out]
} -result {1 1 0}

test gentle-1.5 {a netlist that does not route stops when the cell's routing trials are spent and writes nothing} -body {
    set out [file join $work spent]
    file mkdir $out
    set marker [makeFile keep marker $out]
    set netlist [file join $root tests cases place swap2.spice]
    lassign [run $netlist [file join $work run5] -out $out -trials 300] status output
    list $status [regexp {gentle: swap2: stopped with all 300 routing trials spent} [lastLine $output]] [listing $out]
} -result {1 1 marker}

test gentle-1.6 {a routing trial count that is not a whole number fails before anything is written} -body {
    set out [file join $work garbled_count]
    lassign [run $inverter [file join $work run6] -out $out -trials 3e5] status output
    list $status [regexp {routing trial count} [lastLine $output]] [file exists $out]
} -result {1 1 0}

test gentle-1.7 {a finger limit or a width in sites that is not a whole number of at least 1 fails, naming the option} -body {
    set result {}
    foreach {option value} {-limit 0 -limit 2.5 -limit {} -sites 0 -sites -1 -sites abc} {
        set out [file join $work counts]
        lassign [run $inverter [file join $work run7] -out $out $option $value] status output
        lappend result $status [regexp "^gentle: $option, .* must be a whole number of at least 1: " [lastLine $output]] \
            [file exists $out]
    }
    set result
} -result {1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0}

test gentle-1.8 {a finger limit and a width of one are taken} -body {
    set out [file join $work counts_one]
    lassign [run $inverter [file join $work run8] -out $out -limit 1] status1
    set f [open [file join $out gentle gentle_inv_1.txt]]
    set report [read $f]
    close $f
    set fill [makeFile ".subckt gentle_fill_1 VDD VSS\n.ends\n" fill.spice $work]
    lassign [run $fill [file join $work run9] -out $out -kind fill -sites 1] status2
    list $status1 [regexp {search .*limit 1} $report] $status2 [file exists [file join $out gds gentle_fill_1.gds]]
} -result {0 1 0 1}

test gentle-1.9 {an unknown kind fails before anything is written} -body {
    set out [file join $work kind]
    lassign [run $inverter [file join $work run10] -out $out -kind cap] status output
    list $status [lastLine $output] [file exists $out]
} -result {1 {gentle: unknown kind cap} 0}

test gentle-2.1 {a missing netlist stops before Magic starts, with the reason last} -body {
    set out [file join $work missing_out]
    set rundir [file join $work run_missing]
    lassign [run [file join $work no_such.spice] $rundir -out $out] status output
    list $status [regexp {^netlist: cannot read \S*no_such\.spice: no such file or directory$} [lastLine $output]] \
        [llength [split $output \n]] [file exists $out] [file exists $rundir]
} -result {1 1 1 0 0}

test gentle-2.2 {an empty netlist stops before Magic starts, with the reason last} -body {
    set netlist [file join $work empty.spice]
    close [open $netlist w]
    set out [file join $work empty_out]
    set rundir [file join $work run_empty]
    lassign [run $netlist $rundir -out $out] status output
    list [file size $netlist] $status [regexp {^netlist: \S*empty\.spice is empty$} [lastLine $output]] \
        [file exists $out] [file exists $rundir]
} -result {0 1 1 0 0}

test gentle-2.3 {a device line cut short stops before Magic starts, with its line and reason last} -body {
    set netlist [makeFile ".subckt gentle_inv_1 A Y VDD VSS\nMM1 Y A VSS\n.ends\n" truncated.spice $work]
    set out [file join $work truncated_out]
    set rundir [file join $work run_truncated]
    lassign [run $netlist $rundir -out $out] status output
    list $status [regexp {^netlist: \S*truncated\.spice:2: device MM1: expected drain gate source body model} \
        [lastLine $output]] [file exists $out] [file exists $rundir]
} -result {1 1 0 0}

test gentle-2.4 {a failed run into the folders of an earlier one leaves its views as they were} -body {
    set out [file join $work kept_out]
    set rundir [file join $work run_kept]
    lassign [run $inverter $rundir -out $out] first
    set before [list [contents $out] [contents [file join $rundir mag]] [contents [file join $rundir gds]] \
        [contents [file join $rundir build]]]
    lassign [run $inverter $rundir -out $out -trials 1] status output
    set after [list [contents $out] [contents [file join $rundir mag]] [contents [file join $rundir gds]] \
        [contents [file join $rundir build]]]
    list $first $status [regexp {^gentle: gentle_inv_1: stopped with all 1 routing trials spent} [lastLine $output]] \
        [listing $out] [expr {$before eq $after}]
} -result {0 1 1 {gds gentle lef mag} 1}

test gentle-2.5 {an unknown option or one without a value stops with usage and the reason last} -body {
    set rundir [file join $work run_options]
    lassign [run $inverter $rundir -output x] status1 output1
    lassign [run $inverter $rundir -out] status2 output2
    list $status1 [lastLine $output1] [regexp {^usage: } $output1] $status2 [lastLine $output2] [file exists $rundir]
} -result {2 {gentle: unknown option -output} 1 2 {gentle: option -out has no value} 0}

test gentle-3.1 {a row cell at the 71 sites between two taps is drawn, and one a site wider stops with both figures and writes nothing} -body {
    set buffer [file join $root tests cases place buf.spice]
    set result {}
    foreach {room sites} {65 71 66 72} {
        set order [makeFile "MM2 VDD MM1 VSS\nroom $room\nMM4 Y MM3 Y\nMM4.1 VDD MM3.1 VSS\n" room$room.order $work]
        set out [file join $work limit$room]
        lassign [run $buffer [file join $work run_limit$room] -out $out -order $order] status output
        lappend result $status [lastLine $output] [listing $out]
    }
    foreach sites {71 72} {
        set fill [makeFile ".subckt gentle_fill_$sites VDD VSS\n.ends\n" fill$sites.spice $work]
        set out [file join $work fill$sites]
        lassign [run $fill [file join $work run_fill$sites] -out $out -kind fill -sites $sites] status output
        lappend result $status [lastLine $output] [listing $out]
    }
    set result
} -result {0 {gentle: buf: 71 sites, * shapes} {gds gentle lef mag} 1 {gentle: buf is 72 sites wide, past the 71 sites between two taps of a row (one gentle_tap every 72 sites); nothing written} {} 0 {gentle: gentle_fill_71: 71 sites, 2 shapes} {gds gentle lef mag} 1 {gentle: gentle_fill_72 is 72 sites wide, past the 71 sites between two taps of a row (one gentle_tap every 72 sites); nothing written} {}} -match glob

test gentle-3.2 {a cell built from two gentle_inv_1 parts is drawn with its Metal3 trunk and report} -body {
    set netlist [file join $root tests cases parts buf2.spice]
    set out [file join $work parts]
    lassign [run $netlist [file join $work run_parts] -out $out] status output
    set f [open [file join $out gentle buf2.txt]]
    set report [split [read $f] \n]
    close $f
    set f [open [file join $out lef buf2.lef]]
    set lef [read $f]
    close $f
    list $status [lastLine $output] [lsearch -all -inline -glob $report "metal3 tracks *"] \
        [lsearch -all -inline -glob $report "order chosen *"] [regexp {LAYER Metal3 ;\s+RECT} $lef]
} -result {0 {gentle: buf2: 6 sites, * shapes} {{metal3 tracks 1 of 8}} {{order chosen x1 x2}} 1} -match glob

test gentle-3.3 {two equal parts painted flat put no label text on two nets of the GDS} -body {
    set netlist [file join $root tests cases parts equal.spice]
    set out [file join $work equal]
    lassign [run $netlist [file join $work run_equal] -out $out] status output
    list $status [exec $python [file join $root tests label_nets.py] [file join $out gds equal.gds]]
} -result {0 {A VDD VSS X x1_N1 x2_N1}}

test gentle-3.4 {a cell built from parts must be a logic cell, and takes no -order} -body {
    set netlist [file join $root tests cases parts buf2.spice]
    set out [file join $work parts_fill]
    lassign [run $netlist [file join $work run_parts_fill] -out $out -kind fill] status1 output1
    lassign [run $netlist [file join $work run_parts_fill] -out $out \
        -order [file join $root tests cases parts inv_right.order]] status2 output2
    list $status1 [lastLine $output1] $status2 [lastLine $output2] [file exists $out]
} -result {1 {gentle: buf2 is built from parts, so it must be a logic cell, not a fill} 1 {gentle: buf2 is built from parts, which take their stated orders from -orders, not -order} 0}

cleanupTests
