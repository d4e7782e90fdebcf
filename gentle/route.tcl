namespace eval gentle::route {
    # a shape is {layer net x0 y0 x1 y1} in internal units (0.005 um)
    variable supplies {VDD VSS}

    # routing trials of the cell
    variable cell_trials 400000
    variable allowance {}
    variable spent 0

    # limits of one search, whose steps also spend the cell's trials
    variable jumper_steps 5000
    variable backtrack_steps 20000
    variable move_steps 10000
    variable untangle_tries 243
    variable steps_left {}

    # doglegs, jumpers, top down, search (fill, choice or moves), short supplies
    variable variants {0 0 1 fill 0  0 0 0 fill 0  1 0 1 fill 0  1 0 0 fill 0
            0 1 1 fill 0  0 1 0 fill 0  1 1 1 fill 0  1 1 0 fill 0  1 0 1 choice 0  1 1 1 choice 0
            1 0 1 choice 1  1 0 1 moves 1}
}

proc gentle::route::allow {count} {
    variable allowance
    variable spent
    if {![string is integer -strict $count] || $count < 1} {
        error "route: the routing trial count must be a whole number of at least 1: $count"
    }
    set allowance $count
    set spent 0
}

proc gentle::route::Trial {} {
    variable allowance
    variable spent
    if {$allowance ne {} && $spent >= $allowance} {
        throw {GENTLE TRIALS} "route: all $allowance routing trials of the cell are spent"
    }
    incr spent
}

# a spent count must pass the catch of every variant and candidate
proc gentle::route::SpentStop {options} {
    return [expr {[dict exists $options -errorcode] && [dict get $options -errorcode] eq {GENTLE TRIALS}}]
}

apply {{folder} {
    foreach step {geometry fixed pins segments tracks driver estimate} {
        source [file join $folder $step.tcl]
    }
}} [file join [file dirname [file normalize [info script]]] route]

