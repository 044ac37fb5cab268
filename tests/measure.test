# ------------------------------------------------------------------------------
# tests/measure.test
# Printed figures, the log line and file hashes.
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
package require knurl::measure

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# One figure parsed from one printed line
proc one {name value} {
    knurl::measure::parse "$name = $value" [list $name]
}

# A full log row with some columns replaced
proc row {args} {
    set row [dict create \
        point            7 \
        worker           w2 \
        corner           tt \
        dict_hash        [string repeat a 64] \
        netlist          runs/tune/knurl_rdff_1/w2/build/extracted/knurl_rdff_1.spice \
        netlist_hash     [string repeat b 64] \
        verdict          accepted \
        reason           none \
        clk_to_q_ps      123.4 \
        setup_ps         45.6 \
        hold_ps          -12 \
        objective_ps     169 \
        energy_steady_fJ 8.5 \
        energy_switch_fJ 21.3 \
        overhead_pct     31.2 \
        area_um2         104.04 \
        det_margin_lo_mv none \
        det_margin_hi_mv none]
    foreach {column value} $args {
        dict set row $column $value
    }
    return $row
}

# A log path in this run's folder, not yet written
proc fresh_log {name} {
    set path [file join [temporaryDirectory] $name]
    file delete $path
    return $path
}

proc lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    split [string trimright $text \n] \n
}

set figure_names {clk_to_q_ps setup_ps hold_ps energy_steady_fJ area_um2 det_margin_lo_mv
    err_late_frac shadow_captured restore_ok}

# --- Figures ------------------------------------------------------------------

test measure-1 {a passing text gives exactly the names asked for} -body {
    knurl::measure::parse [read_case measure_pass.txt] $figure_names
} -result {clk_to_q_ps 123.4 setup_ps 45.6 hold_ps -12.0 energy_steady_fJ 8.5 area_um2 104.04\
    det_margin_lo_mv 0.0 err_late_frac 0.97 shadow_captured 8.0 restore_ok 1.0}
test measure-2 {ngspice's meas spacing, its where-taken words and its lower-case names} -body {
    knurl::measure::parse [read_case measure_meas.txt] {clk_to_q_ps energy_steady_fJ det_margin_lo_mv setup_ps}
} -result {clk_to_q_ps 123.4 energy_steady_fJ 8.5 det_margin_lo_mv 185.0 setup_ps 45.6}
test measure-3 {a name not printed fails} -body {
    knurl::measure::parse [read_case measure_pass.txt] [linsert $figure_names end hold_ps_fall]
} -returnCodes error -result {hold_ps_fall: not printed}
test measure-4 {a garbled value fails} -body {
    one setup_ps 45.6.1
} -returnCodes error -result {setup_ps: '45.6.1' is not a decimal number}
test measure-5 {nan fails} -body {
    one setup_ps nan
} -returnCodes error -result {setup_ps: 'nan' is not a decimal number}
test measure-6 {inf fails} -body {
    one setup_ps -inf
} -returnCodes error -result {setup_ps: '-inf' is not a decimal number}
test measure-7 {hex fails} -body {
    one shadow_captured 0x8
} -returnCodes error -result {shadow_captured: '0x8' is not a decimal number}
test measure-8 {a trailing unit word fails} -body {
    one setup_ps {45.6 ps}
} -returnCodes error -result {setup_ps: '45.6 ps' is not a decimal number}
test measure-9 {an empty value fails} -body {
    one setup_ps {}
} -returnCodes error -result {setup_ps: no value printed}
test measure-10 {a leading zero fails, since Tcl reads it as octal} -body {
    one shadow_captured 010
} -returnCodes error -result {shadow_captured: '010' is not a decimal number}
test measure-11 {a value that underflows to zero fails} -body {
    one restore_ok 1e-400
} -returnCodes error -result {restore_ok: '1e-400' is out of range}

# --- Lost unit prefix ---------------------------------------------------------

test measure-12 {seconds under a _ps name fail} -body {
    one clk_to_q_ps 4.2e-10
} -returnCodes error -result {clk_to_q_ps: 4.2e-10 seems to lack its unit prefix (under 1e-3 in magnitude)}
test measure-13 {just above 1e-3 in magnitude passes} -body {
    list [one clk_to_q_ps 1.001e-3] [one hold_ps -1.001e-3]
} -result {{clk_to_q_ps 0.001001} {hold_ps -0.001001}}
test measure-14 {just under 1e-3 in magnitude fails} -body {
    one energy_steady_fJ 9.99e-4
} -returnCodes error -result {energy_steady_fJ: 9.99e-4 seems to lack its unit prefix (under 1e-3 in magnitude)}
test measure-15 {a negative value just under 1e-3 in magnitude fails} -body {
    one det_margin_hi_mv -9.99e-4
} -returnCodes error -result {det_margin_hi_mv: -9.99e-4 seems to lack its unit prefix (under 1e-3 in magnitude)}
test measure-16 {a small fraction is no lost prefix} -body {
    one err_ontime_frac 2e-5
} -result {err_ontime_frac 2e-5}

# --- A name printed twice -----------------------------------------------------

test measure-17 {equal values printed twice pass} -body {
    knurl::measure::parse "setup_ps = 12.5\nsetup_ps         =  1.250000e+01" setup_ps
} -result {setup_ps 12.5}
test measure-18 {unequal values printed twice fail, in both orders} -body {
    list [catch {knurl::measure::parse "setup_ps = 12.5\nsetup_ps = 13" setup_ps} first] $first \
         [catch {knurl::measure::parse "setup_ps = 13\nsetup_ps = 12.5" setup_ps} second] $second
} -result {1 {setup_ps: printed twice with different values, 12.5 and 13.0}\
    1 {setup_ps: printed twice with different values, 13.0 and 12.5}}
test measure-19 {names equal but for case are one figure} -body {
    knurl::measure::parse "energy_steady_fJ = 8.5\nenergy_steady_fj = 8.6" energy_steady_fJ
} -returnCodes error -result {energy_steady_fJ: printed twice with different values, 8.5 and 8.6}

# --- The log line -------------------------------------------------------------

test measure-20 {the log's columns in order} -body {
    knurl::measure::log_columns
} -result {point worker corner dict_hash netlist netlist_hash verdict reason clk_to_q_ps setup_ps hold_ps\
    objective_ps energy_steady_fJ energy_switch_fJ overhead_pct area_um2 det_margin_lo_mv det_margin_hi_mv}
test measure-21 {the header is written once across two appends} -body {
    set path [fresh_log header_once.tsv]
    knurl::measure::append_log $path [row]
    knurl::measure::append_log $path [row point 8 verdict rejected reason "DRC" clk_to_q_ps none]
    set lines [lines $path]
    list [llength $lines] [expr {[lindex $lines 0] eq [join [knurl::measure::log_columns] \t]}] \
        [lrange [split [lindex $lines 2] \t] 6 8]
} -result {3 1 {rejected DRC none}}
test measure-22 {an empty file gets the header} -body {
    set path [makeFile {} empty.tsv]
    set channel [open $path w]
    close $channel
    knurl::measure::append_log $path [row]
    llength [lines $path]
} -result 2
test measure-23 {a row missing a column fails} -body {
    knurl::measure::append_log [fresh_log missing.tsv] [dict remove [row] hold_ps]
} -returnCodes error -result {log row: column hold_ps missing}
test measure-24 {a row with an extra column fails} -body {
    knurl::measure::append_log [fresh_log extra.tsv] [row hold_fall_ps 3]
} -returnCodes error -result {log row: unknown column 'hold_fall_ps'}
test measure-25 {a tab in a value fails} -body {
    knurl::measure::append_log [fresh_log tab.tsv] [row reason "margin\tlow"]
} -returnCodes error -result {log row: reason holds a tab or a line break}
test measure-26 {a line break in a value fails} -body {
    knurl::measure::append_log [fresh_log newline.tsv] [row reason "margin\nlow"]
} -returnCodes error -result {log row: reason holds a tab or a line break}
test measure-27 {an empty value fails} -body {
    knurl::measure::append_log [fresh_log empty_value.tsv] [row setup_ps {}]
} -returnCodes error -result {log row: setup_ps is empty (a figure not measured is written none)}
test measure-28 {a figure that is neither a number nor none fails} -body {
    knurl::measure::append_log [fresh_log word.tsv] [row setup_ps nan]
} -returnCodes error -result {log row: setup_ps 'nan' is neither a decimal number nor none}
test measure-29 {a file with another header fails and is left alone} -body {
    set path [makeFile "point\tcorner\tverdict" other_header.tsv]
    set status [catch {knurl::measure::append_log $path [row]} message]
    list $status $message [lines $path]
} -result [list 1 "[file join [temporaryDirectory] other_header.tsv]: its first line is not the log header of 18 columns"\
    [list "point\tcorner\tverdict"]]
test measure-30 {a file whose last line lacks its newline fails} -body {
    set path [fresh_log cut.tsv]
    knurl::measure::append_log $path [row]
    set channel [open $path a]
    puts -nonewline $channel "8\tw3"
    close $channel
    knurl::measure::append_log $path [row]
} -returnCodes error -match glob -result {*cut.tsv: ends in a line without its newline}
test measure-31 {a verdict other than accepted, rejected or measured fails} -body {
    knurl::measure::append_log [fresh_log verdict.tsv] [row verdict passed]
} -returnCodes error -result {log row: verdict 'passed' is not one of accepted rejected measured}

# --- Hashes -------------------------------------------------------------------

test measure-32 {file_hash equals sha256sum of the file} -body {
    set path [file join $cases measure_hash.txt]
    expr {[knurl::measure::file_hash $path] eq [lindex [exec sha256sum $path] 0]}
} -result 1
test measure-33 {the sha256sum route gives the same hash} -body {
    knurl::measure::file_hash [file join $cases measure_hash.txt] sha256sum
} -result e806a8357225caf48ed4e63775cd48182aba6d7eb564d5459a404eb4e53d3125
test measure-34 {no way to hash fails} -body {
    knurl::measure::file_hash [file join $cases measure_hash.txt] {}
} -returnCodes error -match glob -result {file_hash: cannot hash *measure_hash.txt, since neither*}
test measure-35 {a missing file fails} -body {
    knurl::measure::file_hash [file join $cases measure_no_such.txt]
} -returnCodes error -match glob -result {file_hash: no file *measure_no_such.txt}

cleanupTests
