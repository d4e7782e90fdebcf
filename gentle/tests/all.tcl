package require Tcl 8.6
package require tcltest 2.2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]

# keep tcltest's temporary files out of the repository
set ownTmp ""
if {"-tmpdir" ni $argv} {
    close [file tempfile probe]
    set ownTmp [file join [file dirname $probe] gentle-tests-[pid]-[clock clicks]]
    file delete $probe
    file mkdir $ownTmp
    tcltest::configure -tmpdir $ownTmp
}

tcltest::configure -testdir $here -file *.test
tcltest::configure {*}$argv

set status 0
if {[catch {tcltest::runAllTests} failed]} {
    puts stderr "all.tcl: $failed"
    set status 1
} elseif {$failed} {
    set status 1
}

if {$ownTmp ne ""} {
    file delete -force $ownTmp
}

if {$status} {
    puts "all.tcl: FAILED"
} else {
    puts "all.tcl: all test files passed"
}
exit $status
