# all.tcl -- run every *.test file in this folder with tcltest.
#
#   tclsh gentle/tests/all.tcl ?tcltest options?
#
# Prints tcltest's summary and exits 1 if any test failed or any test file
# failed to source (or exited with an error), 0 otherwise.  Each file runs in
# its own tclsh unless -singleproc 1 is given.  Unless -tmpdir is given,
# tcltest's temporary files (makeFile, makeDirectory) go to a fresh folder
# under the system temporary directory, not into the repository, and that
# folder is removed afterwards.

package require Tcl 8.6
package require tcltest 2.2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]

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
