# ------------------------------------------------------------------------------
# tests/corners.test
# Corner list and the locked limits file's reader.
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
package require knurl::config
package require knurl::limits

set locked_file [file join $knurl_root signoff knurl.limits.toml]

# --- Corners ------------------------------------------------------------------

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
# --- Reader -------------------------------------------------------------------

test corners-6 {a garbled value fails, naming file and line} -body {
    knurl::limits::corners [file join $cases garbled.limits.toml]
} -returnCodes error -match glob -result {*garbled.limits.toml:10: vdd: garbled value: 1.8.0}
test corners-7 {a corner without vdd fails} -body {
    knurl::limits::corners [file join $cases no_vdd.limits.toml]
} -returnCodes error -match glob -result {*no_vdd.limits.toml: the \[\[corner\]\] table at line 11 has no 'vdd'}
test corners-8 {a line that is no TOML fails} -body {
    knurl::limits::corners [file join $cases bad_line.limits.toml]
} -returnCodes error -match glob -result {*bad_line.limits.toml:5: not a TOML line that knurl reads: \[\[corner\]}
test corners-9 {a missing limits file fails} -body {
    knurl::limits::corners [file join $cases absent.limits.toml]
} -returnCodes error -match glob -result {*absent.limits.toml: no such limits file}
test corners-10 {values: strings, numbers, arrays, comments} -body {
    list [knurl::limits::value {"a \"b\"" # note}] [knurl::limits::value -40] \
         [knurl::limits::value {["ss", "tt"]}] [knurl::limits::value true]
} -result {{a "b"} -40 {ss tt} true}

# Limits file of a corner table per name, each closed by the lines of `more`
proc limits_file {file names {more {}}} {
    set lines {}
    foreach name $names {
        lappend lines {[[corner]]} "name = \"$name\"" {process = "tt"} {vdd = 1.8} {temp = 25} {*}$more
    }
    return [makeFile [join $lines \n] $file]
}

test corners-11 {two corners of different names pass, in both orders} -body {
    list [lmap corner [knurl::limits::corners [limits_file two.limits.toml {tt ss}]] { dict get $corner name }] \
         [lmap corner [knurl::limits::corners [limits_file two.limits.toml {ss tt}]] { dict get $corner name }]
} -result {{tt ss} {ss tt}}
test corners-12 {a corner given twice fails, naming file and line} -body {
    knurl::limits::corners [limits_file twice.limits.toml {tt ss tt}]
} -returnCodes error -match glob -result {*twice.limits.toml:12: corner tt given twice (first at line 2)}
test corners-13 {the other corner given twice fails the same way} -body {
    knurl::limits::corners [limits_file twice.limits.toml {ss tt ss}]
} -returnCodes error -match glob -result {*twice.limits.toml:12: corner ss given twice (first at line 2)}
test corners-14 {a key given twice in a corner fails, naming file and line} -body {
    knurl::limits::corners [limits_file key_twice.limits.toml {tt} {{vdd = 1.6}}]
} -returnCodes error -match glob -result {*key_twice.limits.toml:6: key 'vdd' given twice in one table (first at line 4)}
test corners-15 {a key given twice in another table fails, naming file and line} -body {
    knurl::limits::corners [file join $cases key_twice.limits.toml]
} -returnCodes error -match glob -result {*key_twice.limits.toml:9: key 'min' given twice in one table (first at line 7)}
test corners-16 {a key given twice at the top fails, naming file and line} -body {
    knurl::limits::corners [makeFile "kind = \"cells\"\nkind = \"cells\"" top_twice.limits.toml]
} -returnCodes error -match glob -result {*top_twice.limits.toml:2: key 'kind' given twice in one table (first at line 1)}
test corners-17 {a non-numeric temp fails, naming file and line} -body {
    set text [join {{[[corner]]} {name = "tt"} {process = "tt"} {vdd = 1.8} {temp = "hot"}} \n]
    knurl::limits::corners [makeFile $text temp.limits.toml]
} -returnCodes error -match glob -result {*temp.limits.toml:5: corner tt: temp 'hot' is not a number}
test corners-18 {a file without a corner fails} -body {
    knurl::limits::corners [makeFile "kind = \"cells\"" none.limits.toml]
} -returnCodes error -match glob -result {*none.limits.toml: no \[\[corner\]\] table}

cleanupTests
