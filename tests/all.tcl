# ------------------------------------------------------------------------------
# tests/all.tcl
# Runs every test file and totals the results.
# ------------------------------------------------------------------------------

# Each file runs in its own tclsh. A file that reports no totals (it crashed or exited
# early) counts as one failure, and a skipped test counts as failed, so a check that
# cannot run fails.

set tests_dir [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $tests_dir *.test]]
if {[llength $files] == 0} {
    puts "no tests/*.test found"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output]
    puts $output
    # tcltest's cleanupTests prints: NAME:<tab>Total<tab>N<tab>Passed<tab>N<tab>Skipped<tab>N<tab>Failed<tab>N
    if {![regexp -line "^[string map {. \\.} $name]:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> n_total n_passed n_skipped n_failed]} {
        puts "$name: no totals (the file did not run to its end): counted as 1 failed"
        incr failed
        continue
    }
    if {$n_skipped > 0} {
        puts "$name: $n_skipped skipped, counted as failed"
    }
    if {$status != 0 && $n_failed + $n_skipped == 0} {
        puts "$name: exited with an error after its totals: counted as 1 failed"
        incr failed
    }
    incr passed $n_passed
    incr failed [expr {$n_failed + $n_skipped}]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
