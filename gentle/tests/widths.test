package require Tcl 8.6
package require tcltest 2.5
namespace import -force ::tcltest::*
configure {*}$argv

set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $repo tests widths.tcl]
set work [makeDirectory widths-run]

proc table {text} {
    widths::table [makeFile $text table.txt $::work]
}

# a result file as the Makefile writes it
proc result {name status last} {
    makeFile "status $status\n$last" $name.result $::work
}

set good "# case sites kit trials\nnand2 4 4\ncase2 none - 20000\n"

# the table

test widths-1.1 {a table reads into sites, kit width and trials, the cell's count where none is given} -body {
    table $good
} -result {nand2 {4 4 400000} case2 {none - 20000}}

test widths-1.2 {garbled rows fail with their line} -body {
    lmap row {"nand2 4" "nand2 x 4" "nand2 0 4" "nand2 4 0" "nand2 4 4 2.5" "nand2 4 4 100 9"} {
        list [catch {table "# head\n$row\n"} message] [string match "widths: *table.txt:2: *" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test widths-1.3 {a case twice, an empty table and a missing file fail} -body {
    list [catch {table "nand2 4 4\nnand2 5 4\n"} a] [string match "*:2: nand2 is in the table twice" $a] \
        [catch {table "# nothing\n"} b] [string match "*: no case" $b] \
        [catch {widths::table [file join $::work missing.txt]} c] [string match "widths: cannot read *" $c]
} -result {1 1 1 1 1 1}

# one case's outcome

test widths-2.1 {a drawn case gives its width, a stop with no route gives none} -body {
    result nand2 0 "gentle: nand2: 4 sites, 40 shapes"
    result stops 1 "gentle: stops: stopped with all 20000 routing trials spent, in try 4 of 204; best density reached 6 heights (in 10 sites); nothing written"
    result never 1 "gentle: never: none of 3 placements routes, widened or not (270039 routing trials)"
    lmap name {nand2 stops never} { widths::outcome $::work $name }
} -result {4 none none}

test widths-2.2 {any other end is a failure, never a width or none} -body {
    result crash 1 "gentle: crash: netlist.spice:2: a device line has 3 words"
    result quiet 1 "gentle: quiet: 4 sites, 40 shapes"
    result odd 0 "gentle: odd: stopped with all 20000 routing trials spent"
    result other 0 "gentle: nand2: 4 sites, 40 shapes"
    makeFile "4 sites\n" garbled.result $::work
    lmap name {crash quiet odd other garbled missing} {
        string match "failed: *" [widths::outcome $::work $name]
    }
} -result {1 1 1 1 1 1}

# the table against the results

test widths-3.1 {equal widths pass; one site wider or narrower fails, in either order} -body {
    set rows [dict create nand2 {4 4 400000} nor2 {5 4 400000}]
    set results [list]
    foreach {a b} {4 5 5 4 3 6} {
        result nand2 0 "gentle: nand2: $a sites, 40 shapes"
        result nor2 0 "gentle: nor2: $b sites, 40 shapes"
        lappend results [widths::compare $rows $::work {nand2 nor2} {nand2 nor2}]
    }
    set results
} -result [list {} {{nand2: 4 sites in the table, 5 sites now} {nor2: 5 sites in the table, 4 sites now}} \
    {{nand2: 4 sites in the table, 3 sites now} {nor2: 5 sites in the table, 6 sites now}}]

test widths-3.2 {a case that routes where the table says none fails, and the other way round} -body {
    set rows [dict create nand2 {none 4 400000} nor2 {5 4 400000}]
    result nand2 0 "gentle: nand2: 4 sites, 40 shapes"
    result nor2 1 "gentle: nor2: stopped with all 400000 routing trials spent, in try 9 of 9"
    widths::compare $rows $::work {nand2 nor2} {nor2}
} -result {{nand2: no route in the table, 4 sites now} {nor2: 5 sites in the table, no route now}}

test widths-3.3 {a netlist with no row, a row with no netlist and a routed case that signoff does not judge fail} -body {
    set rows [dict create nand2 {4 4 400000} gone {3 - 400000}]
    result nand2 0 "gentle: nand2: 4 sites, 40 shapes"
    widths::compare $rows $::work {nand2 extra} {}
} -result {{extra: no row in the width table} {gone: in the width table, but no netlist} {the routed cases (nand2) are not the cells that signoff judges ()}}

test widths-3.4 {the cells of a signoff configuration are read from its library list} -body {
    set path [makeFile "kind = \"cells\"\n\[library\]\ncells = \[\"nor2\", \"nand2\"\]\n" cases.toml $::work]
    list [widths::signed $path] [catch {widths::signed [makeFile "kind = \"cells\"\n" none.toml $::work]} message] $message
} -result [list {nand2 nor2} 1 "widths: [file join $::work none.toml] has no cells list"]

# misses

test widths-4.1 {no route and one site wider than the kit are misses; the kit's width, narrower, or no kit cell are not} -body {
    widths::misses [dict create a {none 5 1} b {6 5 1} c {5 5 1} d {4 5 1} e {7 - 1} f {none - 1}]
} -result {{a: no route, the kit's cell takes 5 sites} {b: 6 sites, the kit's cell takes 5}}

# spacing rows

test widths-5.1 {spacing rows read apart from the cases, and garbled ones fail with their line} -body {
    set path [makeFile "nand2 4 4\nspacing dice_part N1 N3 1.170\nspacing dice_part N2 N4 1.530 # pair\n" spaced.txt $::work]
    list [widths::table $path] [widths::spacings $path] \
        {*}[lmap row {"spacing dice_part N1 1.170" "spacing dice_part N1 N3 1.17" "spacing dice_part N1 N3 x"} {
            set bad [makeFile "nand2 4 4\n$row\n" bad_spacing.txt $::work]
            list [catch {widths::spacings $bad} message] [string match "widths: *bad_spacing.txt:2: *" $message]
        }]
} -result {{nand2 {4 4 400000}} {{dice_part N1 N3 1.170} {dice_part N2 N4 1.530}} {1 1} {1 1} {1 1}}

test widths-5.2 {a case's report gives the spacing of two nets in either order; a missing report or pair fails} -body {
    file mkdir [file join $::work gentle]
    makeFile "width 15 sites\ndiffusion spacing N1 N3 1.170 um\ndiffusion spacing N2 N4 1.530 um\n" dice_part.txt [file join $::work gentle]
    list [widths::reported $::work dice_part N1 N3] [widths::reported $::work dice_part N4 N2] \
        [string match "failed: no spacing of N1 and N2 *" [widths::reported $::work dice_part N1 N2]] \
        [string match "failed: no report *" [widths::reported $::work missing N1 N3]]
} -result {1.170 1.530 1 1}

test widths-5.3 {a spacing one step nearer or farther than the table fails the run} -body {
    set dir [file join $::work spaced_run]
    file mkdir [file join $dir gentle]
    makeFile "status 0\ngentle: dice_part: 15 sites, 90 shapes" dice_part.result $dir
    set folder [file join $::work spaced_cases]
    file mkdir $folder
    makeFile ".subckt dice_part\n.ends\n" dice_part.spice $folder
    set config [makeFile "\[library\]\ncells = \[\"dice_part\"\]\n" spaced.toml $::work]
    set table [makeFile "dice_part 15 -\nspacing dice_part N1 N3 1.170\n" widths.txt $folder]
    set result {}
    foreach um {1.170 1.165 1.175} {
        makeFile "diffusion spacing N1 N3 $um um\n" dice_part.txt [file join $dir gentle]
        lappend result [widths::main [list $table $dir $config]]
    }
    set result
} -result {0 1 1} -output * -match glob

cleanupTests
