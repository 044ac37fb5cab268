# tests/common.tcl: sourced by every tests/*.test: tcltest, the knurl packages on
# auto_path, where the test inputs are, and a temporary folder of the file's own
# (tcltest's makeFile and makeDirectory write there, never into the repository).
package require tcltest 2.5
namespace import ::tcltest::*
tcltest::configure {*}$argv

set knurl_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $knurl_root knurl]
set cases [file join $knurl_root tests cases]

set test_tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] knurl-tests-[pid]]
file mkdir $test_tmp
tcltest::configure -tmpdir $test_tmp
proc tcltest::cleanupTestsHook {} {
    file delete -force $::test_tmp
}
