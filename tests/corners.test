# tests/corners.test: config/corners.tcl holds the corners of architecture section 4, and
# its CI corners equal the locked limits' (signoff/knurl.limits.toml, never edited here).
source [file join [file dirname [info script]] common.tcl]
package require knurl::config
package require knurl::limits

set locked_file [file join $knurl_root signoff knurl.limits.toml]

test corners-1 {the corner list, in order} -body {
    lmap name [knurl::corners::names] {
        dict values [knurl::corners::get $name]
    }
} -result {{tt tt 1.80 25} {ss ss 1.60 100} {ff ff 1.95 -40} {sf sf 1.80 25} {fs fs 1.80 25}}
test corners-2 {CI runs tt and ss} -body {
    knurl::corners::ci_names
} -result {tt ss}
test corners-3 {an unknown corner fails} -body {
    knurl::corners::get snf
} -returnCodes error -match glob -result {*no corner 'snf'*}
test corners-4 {the locked limits' corners are CI's, in order} -body {
    lmap corner [knurl::limits::corners $locked_file] { dict get $corner name }
} -result [knurl::corners::ci_names]
test corners-5 {each CI corner equals the locked one: process, vdd, temp} -body {
    set differences {}
    foreach locked [knurl::limits::corners $locked_file] {
        set ours [knurl::corners::get [dict get $locked name]]
        if {[dict get $locked process] ne [dict get $ours process]
                || abs([dict get $locked vdd] - [dict get $ours vdd_v]) > 1e-9
                || abs([dict get $locked temp] - [dict get $ours temp_c]) > 1e-9} {
            lappend differences [list locked $locked ours $ours]
        }
    }
    set differences
} -result {}
test corners-6 {a garbled value fails, naming file and line} -body {
    knurl::limits::corners [file join $cases garbled.limits.toml]
} -returnCodes error -match glob -result {*garbled.limits.toml:7: vdd: garbled value: 1.8.0}
test corners-7 {a corner without vdd fails} -body {
    knurl::limits::corners [file join $cases no_vdd.limits.toml]
} -returnCodes error -match glob -result {*no_vdd.limits.toml: the \[\[corner\]\] table at line 8 has no 'vdd'}
test corners-8 {a line that is no TOML fails} -body {
    knurl::limits::corners [file join $cases bad_line.limits.toml]
} -returnCodes error -match glob -result {*bad_line.limits.toml:2: not a TOML line that knurl reads: \[\[corner\]}
test corners-9 {a missing limits file fails} -body {
    knurl::limits::corners [file join $cases absent.limits.toml]
} -returnCodes error -match glob -result {*absent.limits.toml: no such limits file}
test corners-10 {values: strings, numbers, arrays, comments} -body {
    list [knurl::limits::value {"a \"b\"" # note}] [knurl::limits::value -40] \
         [knurl::limits::value {["ss", "tt"]}] [knurl::limits::value true]
} -result {{a "b"} -40 {ss tt} true}

cleanupTests
