# Runs every *.test file in this folder, exits 1 on any failure

package require tcltest 2.5

set folder [file dirname [file normalize [info script]]]
if {![llength [glob -nocomplain -directory $folder *.test]]} {
    puts stderr "no test files in $folder"
    exit 1
}
tcltest::configure -testdir $folder -singleproc 1 {*}$argv

# true after a failed test or a test file that stopped with an error
if {[tcltest::runAllTests]} {
    exit 1
}
