source [file join [file dirname [file normalize [info script]]] netlist.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh gentle/check_netlist.tcl NETLIST"
    exit 2
}
if {[catch {gentle::netlist::read [lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
