package require Tcl 8.6

namespace eval lefcheck {
    # lengths in units of 0.005 um
    variable site_w     96    ;# 0.48
    variable pin_offset 48    ;# 0.24
    variable site_name  gentle_site
    variable pin_layer  Metal2
}

# um text as whole units of 0.005 um
# read the digits directly rather than through a float, to avoid rounding
proc lefcheck::units {text} {
    if {![regexp {^([+-]?)([0-9]*)(?:\.([0-9]*))?$} $text -> sign ip fp]
            || ($ip eq "" && $fp eq "")} {
        error "not a number: $text"
    }
    if {$ip eq ""} {set ip 0}
    # digits past 0.001 um must be zero
    set extra [string range $fp 3 end]
    if {[string trim $extra 0] ne ""} {
        error "$text um is off the 0.005 um grid"
    }
    set fp [string range "${fp}000" 0 2]
    scan $ip %d i
    scan $fp %d f
    set milli [expr {$i * 1000 + $f}]
    if {$milli % 5} {
        error "$text um is off the 0.005 um grid"
    }
    set u [expr {$milli / 5}]
    if {$sign eq "-"} {set u [expr {-$u}]}
    return $u
}

# units as um text
proc lefcheck::um {u} {
    set s [expr {$u < 0 ? "-" : ""}]
    set m [expr {abs($u) * 5}]
    return [format %s%d.%03d $s [expr {$m / 1000}] [expr {$m % 1000}]]
}

# half units as um text
proc lefcheck::halfum {u} {
    if {$u % 2 == 0} {
        return [um [expr {$u / 2}]]
    }
    set s [expr {$u < 0 ? "-" : ""}]
    set t [expr {abs($u) * 25}]
    return [format %s%d.%04d $s [expr {$t / 10000}] [expr {$t % 10000}]]
}

# words of one LEF line, with a trailing ; split off
proc lefcheck::Words {line} {
    regsub {(^|\s)#.*$} $line {} line
    set w [regexp -all -inline {\S+} $line]
    if {[llength $w] > 0} {
        set last [lindex $w end]
        if {$last ne ";" && [string index $last end] eq ";"} {
            set w [lreplace $w end end [string range $last 0 end-1] ";"]
        }
    }
    return $w
}

# statement ended by ;
proc lefcheck::Stmt {words} {
    return [expr {[llength $words] > 0 && [lindex $words end] eq ";"}]
}

# RECT corners in units
proc lefcheck::Rect {words} {
    set nums [lrange $words 1 end-1]
    if {[lindex $nums 0] eq "MASK"} {
        set nums [lrange $nums 2 end]
    }
    if {[llength $nums] != 4} {
        error "RECT with [llength $nums] numbers, not 4"
    }
    set r {}
    foreach n $nums {
        if {[catch {units $n} u]} {
            error "RECT: $u"
        }
        lappend r $u
    }
    return $r
}

# macros, sites and parse problems of one LEF file
proc lefcheck::read_lef {path} {
    set res [dict create ok 0 macros {} sites {} problems {}]
    if {[catch {
        set fd [open $path r]
        fconfigure $fd -encoding utf-8
        set text [read $fd]
        close $fd
    } err]} {
        dict lappend res problems "(file): cannot read: $err"
        return $res
    }
    dict set res ok 1
    set macros {}
    set sites {}
    set problems {}
    set state top
    set n 0
    foreach line [split $text \n] {
        incr n
        set w [Words $line]
        if {[llength $w] == 0} continue
        set k [lindex $w 0]
        set here "line $n"
        switch -- $state {
            top {
                if {$k eq "MACRO" && [llength $w] == 2} {
                    set m [dict create name [lindex $w 1] line $n class {} \
                        pins {} ended 0]
                    set state macro
                } elseif {$k eq "SITE" && [llength $w] == 2} {
                    set sname [lindex $w 1]
                    set sline $n
                    set state site
                } elseif {$k eq "END" && [lindex $w 1] eq "LIBRARY"} {
                    set state done
                } elseif {$k eq "NOWIREEXTENSIONATPIN"} {
                    lappend problems "(file): $here: NOWIREEXTENSIONATPIN is obsolete since LEF 5.6"
                }
                # other top-level statements are not checked
            }
            done {}
            site {
                if {$k eq "END"} {
                    if {[lindex $w 1] ne $sname} {
                        lappend problems "(file): $here: SITE $sname ended by `[join $w]`"
                    }
                    dict set sites $sname $sline
                    set state top
                } elseif {![Stmt $w]} {
                    lappend problems "(file): $here: SITE $sname: cannot parse: [string trim $line]"
                }
            }
            macro {
                set mn [dict get $m name]
                if {$k eq "PIN" && [llength $w] == 2} {
                    set p [dict create name [lindex $w 1] line $n direction {} \
                        use {} shapes {}]
                    set state pin
                } elseif {$k eq "OBS" && [llength $w] == 1} {
                    set state obs
                } elseif {$k eq "END" && [llength $w] <= 2} {
                    if {[lindex $w 1] ne $mn} {
                        lappend problems "$mn: $here: MACRO ended by `[join $w]`, not `END $mn`"
                    }
                    dict set m ended 1
                    lappend macros $m
                    set state top
                } elseif {![Stmt $w]} {
                    lappend problems "$mn: $here: cannot parse: [string trim $line]"
                } elseif {$k eq "CLASS"} {
                    dict set m class [lrange $w 1 end-1]
                }
            }
            pin {
                set mn [dict get $m name]
                set pn [dict get $p name]
                if {$k eq "PORT" && [llength $w] == 1} {
                    set layer {}
                    set state port
                } elseif {$k eq "END" && [llength $w] <= 2} {
                    if {[lindex $w 1] ne $pn} {
                        lappend problems "$mn: $here: PIN $pn ended by `[join $w]`, not `END $pn`"
                    }
                    dict lappend m pins $p
                    set state macro
                } elseif {![Stmt $w]} {
                    lappend problems "$mn: $here: PIN $pn: cannot parse: [string trim $line]"
                } elseif {$k eq "DIRECTION"} {
                    dict set p direction [lrange $w 1 end-1]
                } elseif {$k eq "USE"} {
                    dict set p use [lrange $w 1 end-1]
                }
            }
            port - obs {
                set mn [dict get $m name]
                set where [expr {$state eq "port" ? "PIN [dict get $p name] PORT" : "OBS"}]
                if {$k eq "END" && [llength $w] == 1} {
                    set state [expr {$state eq "port" ? "pin" : "macro"}]
                } elseif {![Stmt $w]} {
                    lappend problems "$mn: $here: $where: cannot parse: [string trim $line]"
                } else {
                    switch -- $k {
                        LAYER {
                            if {[llength $w] < 3} {
                                lappend problems "$mn: $here: $where: cannot parse LAYER: [string trim $line]"
                                set layer {}
                            } else {
                                set layer [lindex $w 1]
                            }
                        }
                        RECT - POLYGON - PATH {
                            if {$layer eq ""} {
                                lappend problems "$mn: $here: $where: $k before any LAYER"
                            } elseif {$k eq "RECT"} {
                                if {[catch {Rect $w} r]} {
                                    lappend problems "$mn: $here: $where: cannot parse RECT ($r): [string trim $line]"
                                } elseif {$state eq "port"} {
                                    dict lappend p shapes [list RECT $layer $n $r]
                                }
                            } elseif {$state eq "port"} {
                                dict lappend p shapes [list $k $layer $n {}]
                            }
                        }
                        VIA - WIDTH - CLASS - DESIGNRULEWIDTH - SPACING {}
                        default {
                            if {$state eq "port"} {
                                lappend problems "$mn: $here: $where: cannot parse: [string trim $line]"
                            }
                        }
                    }
                }
            }
        }
    }
    switch -- $state {
        macro - pin - port - obs {
            set mn [dict get $m name]
            lappend problems "$mn: MACRO $mn (line [dict get $m line]) is not ended by `END $mn`"
            lappend macros $m
        }
        site {
            lappend problems "(file): SITE $sname (line $sline) is not ended by `END $sname`"
        }
    }
    dict set res macros $macros
    dict set res sites $sites
    dict set res problems $problems
    return $res
}

# problems of one macro
proc lefcheck::check_macro {m} {
    variable site_w
    variable pin_offset
    variable pin_layer
    set mn [dict get $m name]
    set out {}

    # CLASS: CORE for a cell with signal pins, CORE WELLTAP or CORE SPACER
    # for one with only the rails, so that tap and filler steps find them
    set c [dict get $m class]
    set signal 0
    foreach p [dict get $m pins] {
        if {[dict get $p use] in {{} SIGNAL}} { set signal 1 }
    }
    if {$c eq ""} {
        lappend out "$mn: no CLASS (want CLASS CORE)"
    } elseif {$c ni {CORE {CORE WELLTAP} {CORE SPACER}}} {
        lappend out "$mn: CLASS [join $c] is not CORE"
    } elseif {$signal && $c ne "CORE"} {
        lappend out "$mn: CLASS [join $c] on a cell with signal pins, not CORE"
    } elseif {!$signal && $c eq "CORE"} {
        lappend out "$mn: CLASS CORE on a cell with no signal pin, not CORE WELLTAP or CORE SPACER"
    }

    # pins
    set seen {}
    foreach p [dict get $m pins] {
        set pn [dict get $p name]
        set use [dict get $p use]
        dict set seen $pn $use
        if {$use ne "" && $use ne "SIGNAL"} continue
        set d [dict get $p direction]
        if {$d eq ""} {
            lappend out "$mn: pin $pn has no DIRECTION"
        } elseif {$d ni {INPUT OUTPUT {OUTPUT TRISTATE} INOUT FEEDTHRU}} {
            lappend out "$mn: pin $pn has DIRECTION [join $d], not INPUT, OUTPUT, INOUT or FEEDTHRU"
        }
        foreach shape [dict get $p shapes] {
            lassign $shape kind layer line r
            if {$layer ne $pin_layer} continue
            if {$kind ne "RECT"} {
                lappend out "$mn: pin $pn: $pin_layer $kind (line $line) cannot be checked against the pin grid"
                continue
            }
            lassign $r x1 y1 x2 y2
            # compare doubled centres to stay in whole units
            set twice [expr {$x1 + $x2}]
            if {($twice - 2 * $pin_offset) % (2 * $site_w)} {
                set cx [halfum $twice]
                lappend out "$mn: pin $pn: $pin_layer RECT (line $line) centre x = $cx is off the pin grid ([um $pin_offset] + [um $site_w] k)"
            }
        }
    }
    foreach {pn want} {VDD POWER VSS GROUND} {
        if {![dict exists $seen $pn]} {
            lappend out "$mn: no pin $pn"
        } elseif {[dict get $seen $pn] ne $want} {
            set u [dict get $seen $pn]
            lappend out "$mn: pin $pn is [expr {$u eq "" ? "without USE" : "USE [join $u]"}], not USE $want"
        }
    }
    return $out
}

# macro names and problems of one file
proc lefcheck::check {path} {
    variable site_name
    set r [read_lef $path]
    set problems [dict get $r problems]
    set names {}
    if {[dict get $r ok]} {
        foreach m [dict get $r macros] {
            lappend names [dict get $m name]
            lappend problems {*}[check_macro $m]
        }
        if {[llength $names] == 0 && ![dict exists [dict get $r sites] $site_name]} {
            lappend problems "(file): no MACRO"
        }
    }
    return [dict create macros $names problems $problems]
}

# problems of one file, empty when it passes
proc lefcheck::check_file {path} {
    return [dict get [check $path] problems]
}

# command line, returns the exit status
proc lefcheck::main {argv} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh tests/lefcheck.tcl FILE..."
        return 2
    }
    set count 0
    set failed 0
    foreach path $argv {
        set r [check $path]
        incr count [llength [dict get $r macros]]
        foreach p [dict get $r problems] {
            puts "lefcheck: $path: $p"
            set failed 1
        }
    }
    if {$failed} {
        return 1
    }
    puts "lefcheck: $count macros passed"
    return 0
}

if {[info exists ::argv0] && [info script] ne ""
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [lefcheck::main $::argv]
}
