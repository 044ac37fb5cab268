# ------------------------------------------------------------------------------
# knurl/search.tcl
# Bracketing secant search for setup and hold.
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval knurl::search {}

# Root of `f` (a command prefix that takes x and returns a number) between `a` and
# `b`, where f changes sign, to within `tolerance`, in at most `count` calls of f.
# Secant steps with the Illinois halving keep the bracket, and a bisection follows
# any step that did not halve it, so a step-like f takes at most about twice the
# bisection's calls. Returns a dict:
# below (the end where f <= 0), above (the end where f > 0), f_below, f_above,
# calls.
proc knurl::search::root {f a b tolerance count} {
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        error "knurl::search: tolerance '$tolerance' must be a positive number"
    }
    if {![string is integer -strict $count] || $count < 3} {
        error "knurl::search: count '$count' must be a whole number of 3 or more"
    }
    set calls 0
    set fa [value $f $a]
    set fb [value $f $b]
    set calls 2
    if {$fa <= 0 && $fb <= 0 || $fa > 0 && $fb > 0} {
        error "knurl::search: no sign change from $a (f $fa) to $b (f $fb)"
    }

    # Keep x_low where f <= 0 and x_high where f > 0
    if {$fa <= 0} {
        lassign [list $a $fa $b $fb] x_low f_low x_high f_high
    } else {
        lassign [list $b $fb $a $fa] x_low f_low x_high f_high
    }
    set g_low $f_low
    set g_high $f_high
    set kept ""
    set widths {}
    while {abs($x_high - $x_low) > $tolerance} {
        if {$calls >= $count} {
            error "knurl::search: not within $tolerance after $calls calls (bracket $x_low to $x_high)"
        }
        set width [expr {abs($x_high - $x_low)}]
        set x [expr {$x_low - $g_low * ($x_high - $x_low) / ($g_high - $g_low)}]
        # a step that did not halve the bracket, or one at an end, is followed by a bisection
        if {[llength $widths] >= 1 && $width > [lindex $widths end] / 2.0
                || min(abs($x - $x_low), abs($x - $x_high)) < $tolerance / 2.0} {
            set x [expr {($x_low + $x_high) / 2.0}]
        }
        lappend widths $width
        set fx [value $f $x]
        incr calls
        if {$fx <= 0} {
            set x_low $x
            set f_low $fx
            set g_low $fx
            if {$kept eq "high"} { set g_high [expr {$g_high / 2.0}] }
            set kept high
        } else {
            set x_high $x
            set f_high $fx
            set g_high $fx
            if {$kept eq "low"} { set g_low [expr {$g_low / 2.0}] }
            set kept low
        }
    }
    return [dict create below $x_low above $x_high f_below $f_low f_above $f_high calls $calls]
}

proc knurl::search::value {f x} {
    set y [{*}$f $x]
    if {![string is double -strict $y] || $y != $y || abs($y) == Inf} {
        error "knurl::search: f($x) gave '$y', not a number"
    }
    return $y
}

package provide knurl::search 0.1
