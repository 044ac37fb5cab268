# tests/bounds.test: the procedures of tests/paint_bounds.tcl: the sizings it draws (at
# the bounds, and seed draws inside them, the same on every run), the verdict it reads
# from a report.json (a missing, garbled or incomplete report fails; an open check passes
# only as open), and the listed misses it reads from signoff/pending.
source [file join [file dirname [info script]] common.tcl]
set paint_bounds_no_main 1
source [file join $knurl_root tests paint_bounds.tcl]

set inv [knurl::dict::load [file join $cases inv.dict.tcl]]

test bounds-1 {min and max take every device to its bounds} -body {
    set c [bounds_cases $inv]
    list [dict get $c min devices MN w] [dict get $c max devices MN w] \
         [dict get $c min devices MP nf] [dict get $c max devices MP nf]
} -result {0.42 0.51 1 2}
test bounds-2 {a seed draw lies inside the bounds and repeats} -body {
    set a [dict get [bounds_cases $inv] seed3 devices MP w]
    set b [dict get [bounds_cases $inv] seed3 devices MP w]
    list [expr {$a >= 0.42 && $a <= 0.86}] [expr {$a == $b}]
} -result {1 1}

# Reports in tests/cases, written here: report_drc_DRC_lvs_LVS.json, one without lvs,
# one cut short.
proc report {name} { return [file join $::cases report_$name.json] }
test bounds-verdict-1 {drc and lvs pass: pass} -body {
    lindex [report_verdict [report drc_pass_lvs_pass] c k] 0
} -result pass
test bounds-verdict-2 {lvs failed: fail} -body {
    lindex [report_verdict [report drc_pass_lvs_fail] c k] 0
} -result fail
test bounds-verdict-3 {drc failed, lvs passed (the other order): fail} -body {
    lindex [report_verdict [report drc_fail_lvs_pass] c k] 0
} -result fail
test bounds-verdict-4 {drc open on listed items: pass, and said} -body {
    lindex [report_verdict [report drc_open_lvs_pass] c k] 0
} -result pass -output "      c k: drc open on items listed in signoff/pending: c/x\n"
test bounds-verdict-5 {a check missing from the report: fail} -body {
    report_verdict [report no_lvs] c k
} -result {fail {lvs: not in the report}}
test bounds-verdict-6 {a missing report: fail} -body {
    lindex [report_verdict [report no_such] c k] 0
} -result fail
test bounds-verdict-7 {a garbled report: fail} -body {
    report_verdict [report garbled] c k
} -result {fail {report.json is not readable JSON}}
test bounds-listed-1 {listed misses come from plan:bounds rows only} -body {
    set root [makeDirectory fakeroot]
    file mkdir [file join $root signoff]
    set f [open [file join $root signoff pending] w]
    puts $f "plan:bounds:c:max  a reason"
    puts $f "knurl:drc:c/LU.2  another"
    close $f
    listed_misses $root
} -result {plan:bounds:c:max}

cleanupTests
