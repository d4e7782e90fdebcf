package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set testDir [file dirname [file normalize [info script]]]
set repo    [file dirname [file dirname $testDir]]
set cases   [file join $repo tests cases netlist]
set export  [file join $repo cells export.sh]
source [file join $testDir .. netlist.tcl]

# fresh empty temporary folder
proc tmpFolder {tag} {
    global env
    set base /tmp
    if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
        set base $env(TMPDIR)
    }
    for {set i 0} {1} {incr i} {
        set dir [file join $base gentle-netlist-$tag-[pid]-[clock clicks]-$i]
        if {![file exists $dir]} {
            file mkdir $dir
            return $dir
        }
    }
}

# export with an empty HOME and extra environment settings
# let every error propagate, to fail rather than skip without xschem
proc exportCell {name outdir {extra {}}} {
    global env export
    set home [tmpFolder home]
    dict set extra HOME $home
    # restore single keys, because unsetting the whole env array would
    # unlink it from the process environment
    set saved {}
    dict for {k v} $extra {
        if {[info exists env($k)]} {
            dict set saved $k $env($k)
        }
    }
    try {
        dict for {k v} $extra {
            set env($k) $v
        }
        exec bash $export $name $outdir 2>@1
    } finally {
        dict for {k v} $extra {
            if {[dict exists $saved $k]} {
                set env($k) [dict get $saved $k]
            } else {
                unset -nocomplain env($k)
            }
        }
        file delete -force $home
    }
    return [file join $outdir [file rootname [file tail $name]].spice]
}

# export and read back
proc exportAndRead {name} {
    set dir [tmpFolder out]
    try {
        return [gentle::netlist::read [exportCell $name $dir]]
    } finally {
        file delete -force $dir
    }
}

# devices with drain and source sorted
proc summary {cell} {
    set out {}
    foreach d [dict get $cell devices] {
        lappend out [list [dict get $d type] [dict get $d gate] \
            [lsort [list [dict get $d drain] [dict get $d source]]] \
            [dict get $d body] [dict get $d w] [dict get $d l] \
            [dict get $d nf] [dict get $d m]]
    }
    return [lsort $out]
}

# error message of a case file
proc readError {file} {
    global cases
    if {[catch {gentle::netlist::read [file join $cases $file]} msg]} {
        return $msg
    }
    return "no error: $msg"
}

# good netlists

test netlist-1.1 {good inverter: cell, ports, device values} -body {
    set c [gentle::netlist::read [file join $cases inv_good.spice]]
    list [dict get $c cell] [dict get $c ports] {*}[dict get $c devices]
} -result {inv_good {A Y VDD VSS} {name MM1 type nmos drain Y gate A source VSS body VSS w 148 l 26 nf 1 m 1} {name MM2 type pmos drain Y gate A source VDD body VDD w 224 l 26 nf 1 m 1}}

test netlist-1.2 {result dict has exactly the documented keys} -body {
    set c [gentle::netlist::read [file join $cases inv_good.spice]]
    list [dict keys $c] [dict keys [lindex [dict get $c devices] 0]]
} -result {{cell ports devices directions parts subckts} {name type drain gate source body w l nf m}}

test netlist-1.3 {continuation lines join into one device card} -body {
    set c [gentle::netlist::read [file join $cases continuation.spice]]
    list [llength [dict get $c devices]] [lindex [dict get $c devices] 0]
} -result {2 {name MM1 type nmos drain Y gate A source VSS body VSS w 296 l 26 nf 2 m 2}}

test netlist-1.4 {units: u, n, metres, upper-case suffix} -body {
    lmap v {0.74u 740n 7.4e-07 0.74U 1.12u 0.13u 130n 1.3e-7 2.24u} {
        gentle::netlist::size $v
    }
} -result {148 148 148 148 224 26 26 26 448}

test netlist-1.5 {parse a string; model names and keywords in any case} -body {
    set c [gentle::netlist::parse ".Subckt s a b\nm1 a b a b SG13_LV_PMOS W=1u L=0.13u\n.Ends s\n.end\n" mem]
    list [dict get $c cell] [dict get $c ports] [lindex [dict get $c devices] 0]
} -result {s {a b} {name m1 type pmos drain a gate b source a body b w 200 l 26 nf 1 m 1}}

test netlist-1.6 {a cell with no devices} -body {
    gentle::netlist::parse ".subckt tap VDD VSS\n.ends\n"
} -result {cell tap ports {VDD VSS} devices {} directions {} parts {} subckts {}}

# bad netlists

test netlist-2.1 {garbled device line names file and line} -body {
    readError garbled.spice
} -match glob -result {netlist: *garbled.spice:7: device MM2: expected drain gate source body model*}

test netlist-2.2 {unknown model (thick oxide) names the line} -body {
    readError unknown_model.spice
} -match glob -result {netlist: *unknown_model.spice:5: device MM2 has unknown model sg13_hv_pmos*}

test netlist-2.3 {unknown model from no kit} -body {
    readError nokit_model.spice
} -match glob -result {netlist: *nokit_model.spice:3: *unknown model nokit_nfet*}

test netlist-2.4 {off-grid width} -body {
    readError offgrid.spice
} -match glob -result {netlist: *offgrid.spice:4: device MM1: w=0.7412u: off the 0.005 um grid*}

test netlist-2.5 {missing .ends points at the .subckt line} -body {
    readError missing_ends.spice
} -match glob -result {netlist: *missing_ends.spice:3: .subckt missing_ends has no .ends}

test netlist-2.6 {missing file, with the reason} -body {
    set path [file join $cases no_such_file.spice]
    expr {[readError no_such_file.spice] eq "netlist: cannot read $path: no such file or directory"}
} -result 1

test netlist-2.7 {missing w} -body {
    readError missing_w.spice
} -match glob -result {netlist: *missing_w.spice:3: device MM1 has no w= parameter}

test netlist-2.8 {parameter that is not a number} -body {
    readError bad_number.spice
} -match glob -result {netlist: *bad_number.spice:3: device MM1: w=abc: not a number*}

test netlist-2.9 {device outside a .subckt} -body {
    readError outside.spice
} -match glob -result {netlist: *outside.spice:5: device MM2 outside a .subckt}

test netlist-2.10 {no .subckt at all} -body {
    readError no_subckt.spice
} -match glob -result {netlist: *no_subckt.spice:3: no .subckt in the file}

test netlist-2.11 {second .subckt: one flat cell only} -body {
    readError two_subckts.spice
} -match glob -result {netlist: *two_subckts.spice:6: second .subckt second*one flat cell*}

test netlist-2.12 {X instance} -body {
    readError x_instance.spice
} -match glob -result {netlist: *x_instance.spice:3: subcircuit instance XM1: X instances are not supported*}

test netlist-2.13 {more garbled cards, each with its line number} -body {
    set out {}
    foreach {text} {
        ".subckt c A\nMM1 A A A A sg13_lv_nmos w=1u\n.ends"
        ".subckt c A\nMM1 A A A A sg13_lv_nmos w=1u l=0.13u ng=1.5\n.ends"
        ".subckt c A\nMM1 A A A A sg13_lv_nmos w=1u l=0.13u m=0\n.ends"
        ".subckt c A\nMM1 A A A A sg13_lv_nmos w=1u l=0.13u as=1p\n.ends"
        ".subckt c A\nMM1 A A A A sg13_lv_nmos w=1u w=2u l=0.13u\n.ends"
        ".subckt c A\nMM1 A A A A sg13_lv_nmos w=1.485u l=0.13u ng=2\n.ends"
        ".subckt c A\nMM1 A A A A A sg13_lv_nmos w=1u l=0.13u\n.ends"
        ".subckt c A\nMM1 A A A A sg13_lv_nmos w=-1u l=0.13u\n.ends"
        ".subckt c A\nR1 A A 1k\n.ends"
        ".subckt c A\n.include foo\n.ends"
        ".subckt c A\nMM1 A A A A sg13_lv_nmos w=1u l=1u\nMM1 A A A A sg13_lv_nmos w=1u l=1u\n.ends"
        "\n+ w=1u\n"
        ".ends\n"
        ".subckt c A A\n.ends\n"
        ".subckt c A\n.ends\n.end\n.subckt d\n"
    } {
        catch {gentle::netlist::parse $text t} msg
        lappend out [regexp -inline {^netlist: t:\d+:} $msg]
    }
    set out
} -result {{{netlist: t:2:}} {{netlist: t:2:}} {{netlist: t:2:}} {{netlist: t:2:}} {{netlist: t:2:}} {{netlist: t:2:}} {{netlist: t:2:}} {{netlist: t:2:}} {{netlist: t:2:}} {{netlist: t:2:}} {{netlist: t:3:}} {{netlist: t:2:}} {{netlist: t:1:}} {{netlist: t:1:}} {{netlist: t:4:}}}

test netlist-2.14 {errors carry the errorcode GENTLE NETLIST} -body {
    catch {gentle::netlist::parse "" t} msg opts
    list $msg [dict get $opts -errorcode]
} -result {{netlist: t:1: no .subckt in the file} {GENTLE NETLIST}}

test netlist-2.15 {an empty file and one of blank lines are named empty} -body {
    set dir [tmpFolder empty]
    set empty [file join $dir empty.spice]
    set blank [file join $dir blank.spice]
    close [open $empty w]
    set f [open $blank w]
    puts $f "  \n\t"
    close $f
    set result {}
    foreach path [list $empty $blank] {
        catch {gentle::netlist::read $path} msg
        lappend result [expr {$msg eq "netlist: $path is empty"}]
    }
    file delete -force $dir
    set result
} -result {1 1}

test netlist-2.16 {a folder given as the netlist fails with the reason} -body {
    catch {gentle::netlist::read $cases} msg
    expr {$msg eq "netlist: cannot read $cases: illegal operation on a directory"}
} -result 1

# export

test netlist-3.1 {export gentle_inv_1 with an empty HOME and read it} -body {
    set c [exportAndRead gentle_inv_1]
    list [dict get $c cell] [dict get $c ports] [summary $c]
} -result {gentle_inv_1 {A Y VDD VSS} {{nmos A {VSS Y} VSS 148 26 1 1} {pmos A {VDD Y} VDD 224 26 1 1}}}

test netlist-3.2 {exported file: .subckt line first, .ends last, M cards} -body {
    set dir [tmpFolder out]
    try {
        set f [open [exportCell gentle_inv_1 $dir]]
        set lines [lsearch -all -inline -not -regexp \
            [split [string trim [read $f]] \n] {^\*}]
        close $f
    } finally {
        file delete -force $dir
    }
    list [lindex $lines 0] [lindex $lines end] \
        [lmap l [lrange $lines 1 end-1] {string range $l 0 2}]
} -result {{.subckt gentle_inv_1 A Y VDD VSS} .ends {MM1 MM2}}

test netlist-3.3 {gentle_buf_2: 4 devices, second stage ng=2 at total width} -body {
    set c [exportAndRead gentle_buf_2]
    list [dict get $c ports] [llength [dict get $c devices]] [summary $c]
} -result {{A X VDD VSS} 4 {{nmos A {VSS n1} VSS 128 26 1 1} {nmos n1 {VSS X} VSS 296 26 2 1} {pmos A {VDD n1} VDD 200 26 1 1} {pmos n1 {VDD X} VDD 448 26 2 1}}}

test netlist-3.4 {gentle_buf_2: nf=2 on exactly two devices} -body {
    set c [exportAndRead gentle_buf_2]
    llength [lmap d [dict get $c devices] {
        if {[dict get $d nf] != 2} continue
        set d
    }]
} -result 2

test netlist-3.5 {gentle_c2_1: ports and the two series stacks} -body {
    set c [exportAndRead gentle_c2_1]
    list [dict get $c ports] [llength [dict get $c devices]] [summary $c]
} -result {{A B Y VDD VSS} 4 {{nmos A {VSS nm} VSS 148 26 1 1} {nmos B {Y nm} VSS 148 26 1 1} {pmos A {VDD pm} VDD 224 26 1 1} {pmos B {Y pm} VDD 224 26 1 1}}}

test netlist-3.6 {gentle_tap has no devices} -body {
    set c [exportAndRead gentle_tap]
    list [dict get $c cell] [dict get $c ports] [dict get $c devices]
} -result {gentle_tap {VDD VSS} {}}

test netlist-3.7 {gentle_fill_1 has no devices} -body {
    set c [exportAndRead gentle_fill_1]
    list [dict get $c cell] [dict get $c ports] [dict get $c devices]
} -result {gentle_fill_1 {VDD VSS} {}}

test netlist-3.8 {export.sh fails on an unknown cell} -body {
    set dir [tmpFolder out]
    try {
        list [catch {exportCell no_such_cell $dir} msg] \
            [string match {*no schematic*no_such_cell.sch*} $msg]
    } finally {
        file delete -force $dir
    }
} -result {1 1}

test netlist-3.9 {export.sh fails when xschem fails} -body {
    set dir [tmpFolder out]
    try {
        list [catch {exportCell gentle_inv_1 $dir {XSCHEM false}} msg] \
            [string match {*xschem failed*} $msg] \
            [file exists [file join $dir gentle_inv_1.spice]]
    } finally {
        file delete -force $dir
    }
} -result {1 1 0}

test netlist-3.10 {export.sh fails on a netlist with no .subckt} -body {
    set dir [tmpFolder out]
    set fake [file join $dir fake-xschem]
    # stand-in xschem writing a flat netlist
    set f [open $fake w]
    puts $f {#!/bin/sh
while [ $# -gt 0 ]; do
  case $1 in -o) o=$2; shift;; -N) n=$2; shift;; esac; shift
done
printf 'MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\n.end\n' > "$o/$n"}
    close $f
    file attributes $fake -permissions 0755
    try {
        list [catch {exportCell gentle_inv_1 $dir [list XSCHEM $fake]} msg] \
            [string match {*no .subckt gentle_inv_1*} $msg] \
            [file exists [file join $dir gentle_inv_1.spice]]
    } finally {
        file delete -force $dir
    }
} -result {1 1 0}

test netlist-3.11 {export a schematic outside cells/ that places gentle_inv_1.sym twice} -body {
    set dir [tmpFolder sch]
    set f [open [file join $dir chain.sch] w]
    puts $f {v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 0 -40 0 {lab=A}
N 40 0 160 0 {lab=net1}
N 240 0 300 0 {lab=X}
N -100 -80 200 -80 {lab=VDD}
N 0 -80 0 -40 {lab=VDD}
N 200 -80 200 -40 {lab=VDD}
N -100 80 200 80 {lab=VSS}
N 0 40 0 80 {lab=VSS}
N 200 40 200 80 {lab=VSS}
C {ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {opin.sym} 300 0 0 0 {name=p2 lab=X}
C {iopin.sym} -100 -80 0 1 {name=p3 lab=VDD}
C {iopin.sym} -100 80 0 1 {name=p4 lab=VSS}
C {gentle_inv_1.sym} 0 0 0 0 {name=x1}
C {gentle_inv_1.sym} 200 0 0 0 {name=x2}}
    close $f
    try {
        set c [gentle::netlist::read [exportCell [file join $dir chain.sch] $dir]]
    } finally {
        file delete -force $dir
    }
    list [dict get $c cell] [dict get $c ports] [dict get $c devices] \
        [dict get $c parts] [dict keys [dict get $c subckts]] \
        [summary [dict get $c subckts gentle_inv_1]]
} -result {chain {A X VDD VSS} {} {{name x1 subckt gentle_inv_1 nets {A A Y net1 VDD VDD VSS VSS}} {name x2 subckt gentle_inv_1 nets {A net1 Y X VDD VDD VSS VSS}}} gentle_inv_1 {{nmos A {VSS Y} VSS 148 26 1 1} {pmos A {VDD Y} VDD 224 26 1 1}}}

test netlist-3.12 {export.sh names a missing .sch path and refuses a path that is not one} -body {
    set dir [tmpFolder out]
    try {
        set missing [file join $dir none.sch]
        list [catch {exportCell $missing $dir} msg] \
            [string match "*no schematic $missing*" $msg] \
            [catch {exportCell [file join $dir none] $dir} msg] \
            [string match {*NAME must be a bare cell name*} $msg]
    } finally {
        file delete -force $dir
    }
} -result {1 1 1 1}

# placement cases

test netlist-4.1 {qnutl place case: 64 devices, ports, paper node names} -body {
    set c [gentle::netlist::read [file join $repo tests cases place qnutl.spice]]
    set nets {}
    foreach d [dict get $c devices] {
        lappend nets [dict get $d drain] [dict get $d gate] [dict get $d source]
    }
    set missing {}
    foreach net {N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 X1 X2 X3 X4 X5} {
        if {$net ni $nets} {
            lappend missing $net
        }
    }
    list [llength [dict get $c devices]] [dict get $c ports] $missing
} -result {64 {D CLK NCK Q VDD VSS} {}}

test netlist-4.2 {the DICE latch keeps its node names N1 to N4 through the export} -body {
    set cell [exportAndRead gentle_dice_1]
    set nets {}
    foreach d [dict get $cell devices] {
        foreach key {drain gate source} { lappend nets [dict get $d $key] }
    }
    list [dict get $cell ports] [lsort [lsearch -all -inline -regexp [lsort -unique $nets] {^N[0-9]$}]]
} -result {{D CLK NCK Q VDD VSS} {N1 N2 N3 N4}}

# pin directions

test netlist-5.1 {*.PININFO gives each port its direction, and a netlist without one gives none} -body {
    set text ".subckt t D Q VDD VSS\n*.PININFO D:I Q:O VDD:B VSS:B\nMM1 Q D VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n.ends"
    list [dict get [gentle::netlist::parse $text] directions] \
        [dict get [gentle::netlist::parse [string map {"*.PININFO D:I Q:O VDD:B VSS:B\n" ""} $text]] directions]
} -result {{D input Q output VDD inout VSS inout} {}}

test netlist-5.2 {a garbled *.PININFO entry or one naming no port fails with its line} -body {
    lmap info {{D:X Q:O} {D:I Z:O} {D Q:O}} {
        set text ".subckt t D Q VDD VSS\n*.PININFO $info\nMM1 Q D VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n.ends"
        list [catch {gentle::netlist::parse $text} message] [string match "netlist: <string>:2: *" $message]
    }
} -result {{1 1} {1 1} {1 1}}

# cells built from parts

test netlist-6.1 {two instances of one part: parts, nets, subckts and directions} -body {
    set c [gentle::netlist::read [file join $cases part_two.spice]]
    list [dict keys $c] [dict get $c cell] [dict get $c ports] \
        [dict get $c devices] [dict get $c directions] [dict get $c parts] \
        [dict keys [dict get $c subckts]]
} -result {{cell ports devices directions parts subckts} top {A X VDD VSS} {} {A input X output VDD inout VSS inout} {{name x1 subckt gentle_inv_1 nets {A A Y net1 VDD VDD VSS VSS}} {name x2 subckt gentle_inv_1 nets {A net1 Y X VDD VDD VSS VSS}}} gentle_inv_1}

test netlist-6.2 {a part reads as the same part alone would} -body {
    set c [gentle::netlist::read [file join $cases part_two.spice]]
    set alone [gentle::netlist::parse ".subckt gentle_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends"]
    list [expr {[dict get $c subckts gentle_inv_1] eq $alone}] \
        [dict get $alone parts] [dict get $alone subckts]
} -result {1 {} {}}

test netlist-6.3 {two distinct parts, one named in another case, nets in port order} -body {
    set c [gentle::netlist::read [file join $cases part_distinct.spice]]
    set subckts [dict get $c subckts]
    list [dict get $c parts] [dict keys $subckts] \
        [llength [dict get $subckts gentle_c2_1 devices]] \
        [dict get $subckts gentle_c2_1 directions]
} -result {{{name x1 subckt gentle_c2_1 nets {A B B A Y c VDD VDD VSS VSS}} {name x2 subckt gentle_inv_1 nets {A c Y Y VDD VDD VSS VSS}}} {gentle_c2_1 gentle_inv_1} 4 {A input B input Y output VDD inout VSS inout}}

test netlist-6.4 {a flat cell reads as before, with no parts} -body {
    set c [gentle::netlist::read [file join $cases inv_good.spice]]
    list [dict get $c parts] [dict get $c subckts] [llength [dict get $c devices]] \
        [dict get $c directions]
} -result {{} {} 2 {A input Y output VDD inout VSS inout}}

test netlist-7.1 {a kit cell is not a part} -body {
    readError part_kit_cell.spice
} -match glob -result {netlist: *part_kit_cell.spice:3: instance x1: part sg13g2_inv_1 is not in the netlist (kit cells cannot be parts)}

test netlist-7.2 {a part missing from the netlist} -body {
    readError part_missing.spice
} -match glob -result {netlist: *part_missing.spice:4: instance x2: part gentle_foo is not in the netlist}

test netlist-7.3 {the simulation form of a kit device inside a part} -body {
    readError part_kit_device.spice
} -match glob -result {netlist: *part_kit_device.spice:8: subcircuit instance XM2 in part gentle_inv_1: X instances are not supported for kit devices*}

test netlist-7.4 {node count differs from the port count} -body {
    readError part_node_count.spice
} -match glob -result {netlist: *part_node_count.spice:3: instance x1 joins 3 net(s) to part gentle_inv_1, which has 4 port(s) (A Y VDD VSS)}

test netlist-7.5 {parameters on an instance} -body {
    readError part_parameters.spice
} -match glob -result {netlist: *part_parameters.spice:4: instance x2 has parameters (m=2)*}

test netlist-7.6 {a part that instantiates itself} -body {
    readError part_self.spice
} -match glob -result {netlist: *part_self.spice:9: part gentle_loop instantiates itself (instance x1)}

test netlist-7.7 {a part that holds instances of another part} -body {
    readError part_nested.spice
} -match glob -result {netlist: *part_nested.spice:7: part gentle_buf holds instance x1 of gentle_inv_1; a part holds devices only}

test netlist-7.8 {a part with no .ends points at its .subckt line} -body {
    readError part_no_ends.spice
} -match glob -result {netlist: *part_no_ends.spice:6: part gentle_inv_1 has no .ends}

test netlist-7.9 {a bad device card inside a part} -body {
    readError part_garbled.spice
} -match glob -result {netlist: *part_garbled.spice:8: device MM2 of part gentle_inv_1: expected drain gate source body model*}

test netlist-7.10 {a part with no devices} -body {
    readError part_no_devices.spice
} -match glob -result {netlist: *part_no_devices.spice:6: part gentle_empty has no devices}

test netlist-7.11 {a cell with both devices and instances} -body {
    readError part_mixed.spice
} -match glob -result {netlist: *part_mixed.spice:4: cell part_mixed holds both devices (MM1 at line 3) and part instances (x1)*}

test netlist-7.12 {supplies swapped on an instance} -body {
    readError part_supply.spice
} -match glob -result {netlist: *part_supply.spice:3: instance x1 joins port VDD of part gentle_inv_1 to net VSS*}

test netlist-7.13 {a part supply joined to a net that is not a port of the cell} -body {
    readError part_supply_port.spice
} -match glob -result {netlist: *part_supply_port.spice:4: instance x1 joins port VSS of part gentle_inv_1 to VSS, which is not a port of cell part_supply_port*}

test netlist-7.14 {two instance names that differ only in case} -body {
    readError part_same_instance.spice
} -match glob -result {netlist: *part_same_instance.spice:4: instance X1 is already defined at line 3}

test netlist-7.15 {a part defined twice} -body {
    readError part_same_subckt.spice
} -match glob -result {netlist: *part_same_subckt.spice:11: part gentle_inv_1 is defined twice (.subckt at lines 6 and 11)}

test netlist-7.16 {a part that no instance uses} -body {
    readError part_unused.spice
} -match glob -result {netlist: *part_unused.spice:11: part gentle_spare is not used by any instance of cell part_unused}

test netlist-7.17 {more faults of parts, each with its line and the part named} -body {
    set inv ".subckt inv A Y VDD VSS\nMM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends"
    set out {}
    foreach text [list \
        ".subckt c A Y VDD VSS\nx1 A Y VDD VSS inv\n.ends\n.subckt inv A Y VDD VSS\n.subckt more A\n.ends" \
        ".subckt c A Y VDD VSS\nx1 A Y VDD VSS inv\n.ends\n.subckt inv A Y VDD VSS\nMM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.end" \
        ".subckt c A Y VDD VSS\nx1 A Y VDD VSS inv\n.ends\n.subckt inv A Y VDD VSS\nMM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nR1 A Y 1k\n.ends" \
        ".subckt c A Y VDD VSS\nx1 A Y VDD VSS inv\n.ends\n.subckt inv A Y VDD VSS\nMM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nmm1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends" \
        ".subckt c A Y VDD VSS\nx1 A Y VDD VSS inv\n.ends\n.subckt inv A Y VDD VSS\n*.PININFO Z:O\nMM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends" \
        ".subckt c A Y VDD VSS\nx1 A Y VDD VSS inv\n.ends\n.subckt inv A Y VDD VSS w=1\n.ends" \
        ".subckt c A Y VDD VSS\nx1 A Y VDD VSS inv\n.ends\n.subckt inv A Y VDD VSS\nMM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends other" \
        ".subckt c A Y VDD VSS\nx1 A Y VDD VSS c\n.ends" \
        ".subckt c A Y VDD VSS\nx1 A Y VDD VSS inv\n.ends\n$inv\n.subckt C A\n.ends" \
        ".subckt c A Y VDD VSS\nx1 A Y VDD VSS\n.ends" \
        ".subckt c A Y VDD VSS\nx1 A Y VDD VSS inv\nMM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n$inv" \
        ".subckt c A Y VDD VSS\nx1 A Y VDD VSS inv params: m=2\n.ends\n$inv" \
        ".subckt c A Y VDD VSS\n.ends\nx1 A Y VDD VSS inv\n$inv" \
    ] {
        catch {gentle::netlist::parse $text t} msg
        lappend out [regexp -inline {^netlist: t:\d+:} $msg] \
            [regexp -inline {part \S+|cell c|instance x1} $msg]
    }
    set out
} -result {{{netlist: t:5:}} {{part inv}} {{netlist: t:6:}} {{part inv}} {{netlist: t:6:}} {{part inv}} {{netlist: t:6:}} {{part inv}} {{netlist: t:5:}} {{part inv}} {{netlist: t:4:}} {{part inv}} {{netlist: t:6:}} {{part inv}} {{netlist: t:2:}} {{cell c}} {{netlist: t:7:}} {{part C}} {{netlist: t:2:}} {{instance x1}} {{netlist: t:3:}} {{cell c}} {{netlist: t:2:}} {{instance x1}} {{netlist: t:3:}} {{instance x1}}}

test netlist-7.18 {the simulation form of a kit device is refused with its own message} -body {
    readError x_instance.spice
} -match glob -result {netlist: *x_instance.spice:3: subcircuit instance XM1: X instances are not supported for kit devices (sg13_lv_nmos is a kit model*}

cleanupTests
