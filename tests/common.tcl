# ------------------------------------------------------------------------------
# tests/common.tcl
# Shared setup sourced by every test file.
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*
tcltest::configure {*}$argv

# Packages and inputs
set knurl_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $knurl_root knurl]
set cases [file join $knurl_root tests cases]

# makeFile and makeDirectory write to a folder of this process, never into the
# repository.
set test_tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] knurl-tests-[pid]]
file mkdir $test_tmp
tcltest::configure -tmpdir $test_tmp
proc tcltest::cleanupTestsHook {} {
    file delete -force $::test_tmp
}
