# ------------------------------------------------------------------------------
# tests/margins.test
# Margin and shadow capture figures from raw measures.
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
source [file join $knurl_root benches rdff1_margins.tcl]

proc load_case {name} {
    rdff1_margins::parse [rdff1_margins::read_log [file join $::cases $name]]
}

# The passing case with some values of one curve replaced: index value ...
# Column 1 is Q on the det curve and en on the others; column 2 is en on det.
proc with_points {data curve column args} {
    set points [dict get $data curves $curve]
    foreach {index value} $args {
        lset points $index $column $value
    }
    dict set data curves $curve $points
    return $data
}

# The passing case with some measures of one scenario replaced
proc with {data index args} {
    foreach {name value} $args {
        dict set data scenarios $index $name $value
    }
    return $data
}

# The passing case with one column of a curve set to one value at every point
proc with_all {data curve column value} {
    set points [lmap point [dict get $data curves $curve] {lset point $column $value}]
    dict set data curves $curve $points
    return $data
}

# Search steps from {rise_x rise_pass fall_x fall_pass} rows, with the shadow
# node's values that the thresholds judge as the flags say
proc with_search {data rows} {
    set steps {}
    foreach row $rows {
        lassign $row rise_x rise_pass fall_x fall_pass
        lappend steps [dict create \
            rise [dict create x $rise_x pass $rise_pass before 1.8 after [expr {$rise_pass ? 0.0 : 1.8}]] \
            fall [dict create x $fall_x pass $fall_pass before 0.0 after [expr {$fall_pass ? 1.8 : 0.0}]]]
    }
    dict set data search $steps
    return $data
}

proc figure {data name} {
    format %.1f [dict get [rdff1_margins::figures $data] $name]
}

proc figures {data args} {
    set all [rdff1_margins::figures $data]
    lmap name $args {format %.1f [dict get $all $name]}
}

set pass [load_case margins_pass.txt]

# --- Passing run --------------------------------------------------------------

test margins-1 {a passing run gives every figure} -body {
    set all [rdff1_margins::figures $pass]
    lmap name [dict keys $all] {format "%s %.4g" $name [dict get $all $name]}
} -result {{det_margin_lo_mv 185} {det_margin_hi_mv 226.7} {det_lo_mv 475} {det_hi_mv 1167}\
    {amb_lo_mv 660} {amb_hi_mv 940} {det_gap_mv 0} {shadow_captured 8} {shadow_last_ps 16.41}}

# --- Thresholds ---------------------------------------------------------------

# VDD is 1.8 V: 90% is 1.62 V, 50% 0.9 V and 10% 0.18 V. The curves are drawn
# straight between points, so one point just inside a band adds a sliver there.
test margins-2 {Q just under 90% of VDD is ambiguous, just over is not} -body {
    list [figure [with_points $pass det 1 3 1.6199] amb_lo_mv] [figure [with_points $pass det 1 3 1.6201] amb_lo_mv]
} -result {299.9 660.0}
test margins-3 {comparator en just over 10% of VDD is ambiguous, just under is not} -body {
    list [figure [with_points $pass cmp0 1 15 0.1801] amb_hi_mv] [figure [with_points $pass cmp0 1 15 0.1799] amb_hi_mv]
} -result {1500.1 940.0}
test margins-4 {en with CLK high just under 50% of VDD detects, just over does not} -body {
    list [figures [with_points $pass det 2 15 0.8999] det_hi_mv det_gap_mv] \
         [figures [with_points $pass det 2 15 0.9001] det_hi_mv det_gap_mv]
} -result {{1500.0 333.3} {1166.7 0.0}}
test margins-5 {a curve that jumps across the band between two points still enters it} -body {
    figures [with_points $pass cmp1 1 0 1.8 1 1.8 2 0.0] amb_lo_mv amb_hi_mv
} -result {110.0 940.0}

test margins-6 {rising D: sh at the read just over 10% misses} -body {
    list [figure [with $pass 4 sh_after_max 0.1801] shadow_captured] [figure [with $pass 4 sh_after_max 0.1799] shadow_captured]
} -result {7.0 8.0}
test margins-7 {rising D: sh before the arrival just under 90% misses} -body {
    list [figure [with $pass 4 sh_before_min 1.6199] shadow_captured] [figure [with $pass 4 sh_before_min 1.6201] shadow_captured]
} -result {7.0 8.0}
test margins-8 {falling D: sh at the read just under 90% misses} -body {
    list [figure [with $pass 9 sh_after_min 1.6199] shadow_captured] [figure [with $pass 9 sh_after_min 1.6201] shadow_captured]
} -result {7.0 8.0}
test margins-9 {falling D: sh before the arrival just over 10% misses} -body {
    list [figure [with $pass 9 sh_before_max 0.1801] shadow_captured] [figure [with $pass 9 sh_before_max 0.1799] shadow_captured]
} -result {7.0 8.0}

# --- Least and greatest -------------------------------------------------------

test margins-10 {ambiguous low edge: the least of driver and comparator, in both orders} -body {
    list [figure $pass amb_lo_mv] [figure [with_points $pass det 1 7 1.8 8 1.5] amb_lo_mv]
} -result {660.0 720.0}
test margins-11 {ambiguous high edge: the greatest of driver and comparator, in both orders} -body {
    list [figure $pass amb_hi_mv] [figure [with_points $pass cmp0 1 9 0.9] amb_hi_mv]
} -result {940.0 985.7}
test margins-12 {margins follow the edges} -body {
    figures [with_points [with_points $pass det 1 7 1.8 8 1.5] cmp0 1 9 0.9] det_margin_lo_mv det_margin_hi_mv
} -result {245.0 181.0}
test margins-13 {a miss in one direction fails that arrival, in both directions} -body {
    list [figure [with $pass 6 sh_after_max 1.0] shadow_captured] [figure [with $pass 7 sh_after_min 1.0] shadow_captured] \
         [figure [with [with $pass 6 sh_after_max 1.0] 7 sh_after_min 1.0] shadow_captured]
} -result {7.0 7.0 7.0}
test margins-14 {after the falling edge: the earlier of the two directions, in both orders} -body {
    set rows_rise_later {{5E-10 1 5E-10 0} {7E-10 0 2E-10 1} {6E-10 0 3E-10 0}}
    set rows_fall_later {{5E-10 0 5E-10 1} {2E-10 1 7E-10 0} {3E-10 0 6E-10 0}}
    list [figure [with_search $pass $rows_rise_later] shadow_last_ps] [figure [with_search $pass $rows_fall_later] shadow_last_ps]
} -result {200.0 200.0}

# --- Missed arrivals ----------------------------------------------------------

test margins-15 {the last arrival missed: the latest captured one before the edge} -body {
    list [figures [with $pass 15 sh_after_min 0.0] shadow_captured shadow_last_ps] \
         [figures [with [with $pass 15 sh_after_min 0.0] 12 sh_after_max 1.8] shadow_captured shadow_last_ps]
} -result {{7.0 -312.5} {6.0 -625.0}}
test margins-16 {no arrival captured reads as the rising edge} -body {
    set data $pass
    for {set index 0} {$index < 16} {incr index 2} {
        set data [with $data $index sh_after_max 1.8]
    }
    figures $data shadow_captured shadow_last_ps
} -result {0.0 -2500.0}
test margins-17 {no search step passed: the last arrival at the edge reads 0} -body {
    figure [with_search $pass {{5E-10 0 5E-10 0} {2E-10 0 2E-10 0}}] shadow_last_ps
} -result 0.0

# --- Empty bands and bands at the sweep's ends --------------------------------

test margins-18 {an empty detection band gives -VDD} -body {
    figures [with_points $pass det 2 5 1.8 6 1.8 7 1.8 8 1.8 9 1.8 10 1.8 11 1.8 12 1.8] \
        det_margin_lo_mv det_margin_hi_mv det_lo_mv det_hi_mv
} -result {-1800.0 -1800.0 1800.0 0.0}
test margins-19 {an empty ambiguous band gives -VDD} -body {
    set data [with_all [with_all [with_all $pass det 1 1.8] cmp0 1 1.8] cmp1 1 0.06]
    figures $data det_margin_lo_mv det_margin_hi_mv amb_lo_mv amb_hi_mv
} -result {-1800.0 -1800.0 1800.0 0.0}
test margins-20 {a detection band from 0 V} -body {
    figures [with_points $pass det 2 0 0.3 1 0.3 2 0.3 3 0.3 4 0.3] det_lo_mv det_margin_lo_mv
} -result {0.0 660.0}
test margins-21 {a detection band up to VDD} -body {
    figures [with_points $pass det 2 12 0.3 13 0.3 14 0.3 15 0.3 16 0.3 17 0.3 18 0.3] det_hi_mv det_margin_hi_mv
} -result {1800.0 860.0}
test margins-22 {an ambiguous band past the detection band's edge gives a negative margin} -body {
    figures [with_points $pass det 2 5 1.8 6 1.8 7 1.2 9 0.6 10 1.8 11 1.8 12 1.8] det_margin_lo_mv det_margin_hi_mv
} -result {-73.3 -15.0}

# --- Faults that must fail ----------------------------------------------------

test margins-23 {a missing point fails} -body {
    load_case margins_missing.txt
} -returnCodes error -result {cmp1 point: index '7', expected 6}
test margins-24 {a garbled value fails} -body {
    load_case margins_garbled.txt
} -returnCodes error -result {det point 7, q: '1.5.1' is not a number}
test margins-25 {a run cut short fails} -body {
    load_case margins_cut.txt
} -returnCodes error -result {scenario 12 missing}
test margins-26 {nan is never a number} -body {
    rdff1_margins::number nan en
} -returnCodes error -result {en: 'nan' is not a number}
test margins-27 {a sweep with fewer points than its line states fails} -body {
    set text [rdff1_margins::read_log [file join $cases margins_pass.txt]]
    rdff1_margins::parse [string map {"segment cmp1 1 points 11" "segment cmp1 1 points 12"} $text]
} -returnCodes error -result {cmp1 segment 1: 11 of 12 points}
test margins-28 {a sweep that stops short of VDD fails} -body {
    set text [rdff1_margins::read_log [file join $cases margins_pass.txt]]
    rdff1_margins::parse [string map {"rawmar det 18 1.8 " "rawmar det 18 1.6 "} $text]
} -returnCodes error -result {curve det: s runs from 0.0 to 1.6 V, not from 0 to 1.8 V}
test margins-29 {a window without a sample fails} -body {
    set text [rdff1_margins::read_log [file join $cases margins_pass.txt]]
    rdff1_margins::parse [regsub {(scenario 8 .*?sh_after_max) 0.0002} $text {\1 1000}]
} -returnCodes error -result {scenario 8, sh_after_max: 1000.0 V is outside -2 VDD to 2 VDD}
test margins-30 {a missing search step fails} -body {
    set text [rdff1_margins::read_log [file join $cases margins_pass.txt]]
    rdff1_margins::parse [regsub {rawmar search rise 6.5625E-11[^\n]*\n} $text {}]
} -returnCodes error -result {5 search steps, expected 6}
test margins-31 {a search step that the deck judged otherwise fails} -body {
    set text [rdff1_margins::read_log [file join $cases margins_pass.txt]]
    rdff1_margins::figures [rdff1_margins::parse [string map {"fall 1.64062E-11 pass 1" "fall 1.64062E-11 pass 0"} $text]]
} -returnCodes error -result {search, fall at 1.64062e-11 s: the deck judged 0, the thresholds give 1}
test margins-32 {D not back at its old value at the read fails} -body {
    rdff1_margins::figures [with $pass 3 d_after_min 1.5]
} -returnCodes error -result {scenario 3: D is 1.5 V at the read, not back at VDD}
test margins-33 {an unknown raw line fails} -body {
    rdff1_margins::parse "rawmar vdd 1.8 dc_coarse 0.1 dc_fine 0.01 arrivals 8 thigh 2.5E-09 shadow_hold 1.25E-09 x_top 1.05E-09 search_steps 6\nrawmar curves 0"
} -returnCodes error -result {unparsed line: 'rawmar curves 0'}
test margins-34 {a scenario of the wrong direction fails} -body {
    set text [rdff1_margins::read_log [file join $cases margins_pass.txt]]
    rdff1_margins::parse [string map {"scenario 6 dir rise" "scenario 6 dir fall"} $text]
} -returnCodes error -result {scenario 6: is 'fall k 4', expected 'rise k 4'}

# --- Fine sweeps ---------------------------------------------------------------

test margins-38 {a fine sweep's points join the coarse ones in order of s} -body {
    lrange [lmap point [dict get $pass curves cmp1] {lindex $point 0}] 6 10
} -result {0.6 0.7 0.71 0.72 0.73}
test margins-39 {a sweep out of order fails} -body {
    set text [rdff1_margins::read_log [file join $cases margins_pass.txt]]
    rdff1_margins::parse [string map {"segment cmp1 1 points 11" "segment cmp1 2 points 11"} $text]
} -returnCodes error -result {curve cmp1: segment '2', expected 1}
test margins-40 {a fine sweep wider than its step fails} -body {
    set text [rdff1_margins::read_log [file join $cases margins_pass.txt]]
    rdff1_margins::parse [string map {"rawmar cmp1 10 0.8 1.8" "rawmar cmp1 10 0.95 1.8"} $text]
} -returnCodes error -result {curve cmp1 segment 1: s steps from 0.79 to 0.95 V}
test margins-41 {the log marks band edges that no fine sweep holds} -body {
    regexp -all -inline -line {^band (?:detection|comparator1) .*$} [rdff1_margins::table $pass]
} -result {{band detection    475.0 to 1166.7 mV  (both edges from the coarse sweep only)}\
    {band comparator1  740.7 to 749.5 mV}}

# --- Command line -------------------------------------------------------------

test margins-35 {the script exits non-zero on a garbled value} -body {
    set status [catch {exec [info nameofexecutable] [file join $knurl_root benches rdff1_margins.tcl] \
        [file join $cases margins_garbled.txt]} message]
    list $status $message
} -result {1 {rdff1_margins.tcl: det point 7, q: '1.5.1' is not a number}}
test margins-36 {the script exits non-zero on a missing log} -body {
    catch {exec [info nameofexecutable] [file join $knurl_root benches rdff1_margins.tcl] \
        [file join $cases no_such.txt]} message
} -result 1
test margins-37 {the script prints every figure as name = value} -body {
    set output [exec [info nameofexecutable] [file join $knurl_root benches rdff1_margins.tcl] \
        [file join $cases margins_pass.txt]]
    regexp -all -inline -line {^\w+ = \S+$} $output
} -result {{det_margin_lo_mv = 185} {det_margin_hi_mv = 226.667} {det_lo_mv = 475} {det_hi_mv = 1166.67}\
    {amb_lo_mv = 660} {amb_hi_mv = 940} {det_gap_mv = 0} {shadow_captured = 8} {shadow_last_ps = 16.4062}}

cleanupTests
