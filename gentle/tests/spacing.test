package require tcltest 2.2
namespace import -force ::tcltest::*

set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $repo gentle spacing.tcl]

# a row of diffusion 0 to 400 by 0 to 100, cut by gates at 100 and 250,
# with a contact on each of its three pieces
proc row {layer y nets} {
    set contact [expr {$layer eq "pdiff" ? "pdiffc" : "ndiffc"}]
    set shapes [list [list $layer $layer 0 $y 400 [expr {$y + 100}]] \
        [list gate g1 100 [expr {$y - 20}] 126 [expr {$y + 120}]] \
        [list gate g2 250 [expr {$y - 20}] 276 [expr {$y + 120}]]]
    foreach net $nets x {50 190 340} {
        lappend shapes [list $contact $net [expr {$x - 16}] [expr {$y + 30}] [expr {$x + 16}] [expr {$y + 70}]]
    }
    return $shapes
}

test spacing-1.1 {two pieces across one gate are the gate's length apart} -body {
    gentle::spacing::lines [row ndiff 0 {N1 N2 N3}] {N1 N2}
} -result {{diffusion spacing N1 N2 0.130 um}}

test spacing-1.2 {pieces in two rows are apart by the straight line between their nearest corners} -body {
    # N1 at 0..100 in the N row, N2 at 276..400 in the P row 400 units up:
    # hypot(176, 300) = 347.8 units, 1.739 um
    set shapes [concat [row ndiff 0 {N1 a b}] [row pdiff 400 {c d N2}]]
    gentle::spacing::lines $shapes {N2 N1}
} -result {{diffusion spacing N1 N2 1.739 um}}

test spacing-1.3 {the least distance is kept whichever piece of a net comes first} -body {
    set result {}
    foreach nets {{N1 N2 N1} {N1 N1 N2}} {
        lappend result [gentle::spacing::lines [row ndiff 0 $nets] {N1 N2}]
    }
    set result
} -result {{{diffusion spacing N1 N2 0.130 um}} {{diffusion spacing N1 N2 0.130 um}}}

test spacing-1.4 {a net on no diffusion gets no line, and a piece without a contact belongs to no net} -body {
    set shapes [lrange [row ndiff 0 {N1 N2 N3}] 0 end-1]
    list [gentle::spacing::lines $shapes {N1 N3}] [gentle::spacing::lines $shapes {N1 N2 X9}]
} -result {{} {{diffusion spacing N1 N2 0.130 um}}}

cleanupTests
