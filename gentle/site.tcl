# writes the SITE of the slice template as LEF: tclsh gentle/site.tcl OUT.lef

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gentle rules.tcl]
source [file join $root tech slice.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh gentle/site.tcl OUT.lef"
    exit 2
}
if {[catch {
    gentle::rules::load
    gentle::slice::derive
} message]} {
    puts stderr $message
    exit 1
}
set out [lindex $argv 0]
file mkdir [file dirname $out]
set f [open $out.tmp w]
puts $f "# Written by gentle/site.tcl from tech/slice.tcl; do not edit."
puts $f "VERSION 5.7 ;"
puts $f "BUSBITCHARS \"\[\]\" ;"
puts $f "DIVIDERCHAR \"/\" ;"
puts $f ""
puts $f "SITE gentle_site"
puts $f "  CLASS CORE ;"
puts $f "  SYMMETRY Y ;"
puts $f "  SIZE [gentle::slice::um [gentle::slice::get site]] BY [gentle::slice::um [gentle::slice::get height]] ;"
puts $f "END gentle_site"
puts $f ""
puts $f "END LIBRARY"
close $f
file rename -force $out.tmp $out
