set testDir [file dirname [file normalize [info script]]]
set repo    [file dirname [file dirname $testDir]]
set cases   [file join $repo tests cases place]
foreach part {rules netlist place route paint} {
    source [file join $repo gentle $part.tcl]
}
source [file join $repo tech slice.tcl]

# fail rather than skip without the kit rule file
set kitFailed [catch {gentle::rules::load; gentle::slice::derive} kitMessage]

proc R {name} { gentle::rule $name }

# box W wide and 100 tall at X Y
proc box {layer net x y {w 100}} {
    list $layer $net $x $y [expr {$x + $w}] [expr {$y + 100}]
}

# wide enough that no test shape comes near a side
set W 960

# cell, uses and candidates of a case netlist
proc prep {name} {
    set cell [gentle::netlist::read [file join $::cases $name.spice]]
    set fingers [gentle::place::fingers [dict get $cell devices]]
    set uses [gentle::place::net_uses $fingers [dict get $cell ports]]
    set cs [gentle::place::candidates [gentle::place::columns $fingers] $uses 8]
    return [list $cell $uses $cs]
}

proc uses {order} {
    set fingers {}
    foreach c $order { lappend fingers [dict get $c p] [dict get $c n] }
    gentle::place::net_uses $fingers {}
}

# the routing variants that keep every supply contact whole
proc fullSupplies {} {
    set kept {}
    foreach {doglegs jumpers downward search short} $gentle::route::variants {
        if {!$short} { lappend kept $doglegs $jumpers $downward $search $short }
    }
    return $kept
}

proc routeOf {cell uses candidate} {
    lassign $candidate order sites density gates
    gentle::route::RoutePlacement $order $gates $sites [dict get $cell ports] $uses
}

proc routeWith {name variants {moveSteps {}}} {
    set keptVariants $gentle::route::variants
    set keptSteps $gentle::route::move_steps
    set gentle::route::variants $variants
    if {$moveSteps ne {}} { set gentle::route::move_steps $moveSteps }
    lassign [prep $name] cell uses cs
    gentle::route::allow 400000
    set failed [catch {routeOf $cell $uses [lindex $cs 0]} message]
    set gentle::route::variants $keptVariants
    set gentle::route::move_steps $keptSteps
    list $failed $message
}
