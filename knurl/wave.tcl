# ------------------------------------------------------------------------------
# knurl/wave.tcl
# Waveforms from ngspice's wrdata and their measures.
# ------------------------------------------------------------------------------
# A waveform is a dict of name -> list of samples, with the common time axis under
# "time". Every measure fails on a window that holds no sample or a name that the
# file lacks, and never returns a zero in their place.

package require Tcl 8.6

namespace eval knurl::wave {
    variable number_re {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# --- Reading ------------------------------------------------------------------

# wrdata with wr_singlescale and wr_vecnames: a header of names, then one row a
# time point, every value a number
proc knurl::wave::read {path} {
    variable number_re
    if {![file isfile $path]} { error "knurl::wave: no waveform file $path" }
    set f [open $path]
    set text [string trim [::read $f]]
    close $f
    set lines [split $text \n]
    if {[llength $lines] < 3} { error "knurl::wave: $path holds [llength $lines] lines, too few for a waveform" }
    set names [lindex $lines 0]
    if {[lindex $names 0] ne "time"} { error "knurl::wave: $path: the first column is '[lindex $names 0]', not time" }
    set count [llength $names]
    set columns [lrepeat $count {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $count} {
            error "knurl::wave: $path line $row has [llength $line] values for $count names"
        }
        set k 0
        foreach value $line {
            if {![regexp $number_re $value]} { error "knurl::wave: $path line $row: '$value' is not a number" }
            lset columns $k end+1 [expr {double($value)}]
            incr k
        }
    }
    set wave [dict create]
    foreach name $names column $columns {
        if {[dict exists $wave $name]} { error "knurl::wave: $path names '$name' twice" }
        dict set wave $name $column
    }
    set previous -Inf
    foreach t [dict get $wave time] {
        if {$t < $previous} { error "knurl::wave: $path: time runs backwards at $t" }
        set previous $t
    }
    return $wave
}

proc knurl::wave::column {wave name} {
    if {![dict exists $wave $name]} {
        error "knurl::wave: no vector '$name' (the file has [join [dict keys $wave] {, }])"
    }
    return [dict get $wave $name]
}

# --- Measures -----------------------------------------------------------------

# First time after `from` at which `name` crosses `level` in direction rise or fall,
# by linear interpolation; a crossing needs a sample on the near side at or after
# `from` first. Returns "" when there is none up to `to`.
proc knurl::wave::cross {wave name level direction from to} {
    if {$direction ni {rise fall}} { error "knurl::wave: direction must be rise or fall, not '$direction'" }
    set time [column $wave time]
    set values [column $wave $name]
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set armed 0
    set t0 ""
    set v0 ""
    foreach t $time v $values {
        if {$t < $from} continue
        if {$t > $to} break
        set above [expr {$sign * ($v - $level) >= 0}]
        if {$armed && $above} {
            if {$v == $v0} { return $t }
            return [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        if {!$above} { set armed 1 }
        set t0 $t
        set v0 $v
    }
    return ""
}

# Greatest and least of `name` from `from` to `to`
proc knurl::wave::extremes {wave name from to} {
    set time [column $wave time]
    set values [column $wave $name]
    set low Inf
    set high -Inf
    foreach t $time v $values {
        if {$t < $from} continue
        if {$t > $to} break
        if {$v < $low} { set low $v }
        if {$v > $high} { set high $v }
    }
    if {$low == Inf} { error "knurl::wave: no sample of $name from $from to $to" }
    return [list $low $high]
}

# Integral of `name` from `from` to `to` by the trapezoid rule, with the ends
# interpolated; with `part` positive or negative, of that part alone
proc knurl::wave::integral {wave name from to {part all}} {
    if {$part ni {all positive negative}} { error "knurl::wave: part must be all, positive or negative" }
    if {$to <= $from} { error "knurl::wave: integral from $from to $to is empty" }
    set time [column $wave time]
    set values [column $wave $name]
    if {[lindex $time 0] > $from || [lindex $time end] < $to} {
        error "knurl::wave: $name from $from to $to lies outside the run ([lindex $time 0] to [lindex $time end])"
    }
    set sum 0.0
    set previous_t ""
    set previous_v ""
    foreach t $time v $values {
        if {$previous_t ne "" && $t > $from && $previous_t < $to} {
            set a [expr {max($previous_t, $from)}]
            set b [expr {min($t, $to)}]
            set slope [expr {$t > $previous_t ? ($v - $previous_v) / ($t - $previous_t) : 0.0}]
            set va [expr {$previous_v + $slope * ($a - $previous_t)}]
            set vb [expr {$previous_v + $slope * ($b - $previous_t)}]
            set sum [expr {$sum + [segment $a $va $b $vb $part]}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $sum
}

# One trapezoid, split where it crosses zero when only one part counts
proc knurl::wave::segment {a va b vb part} {
    if {$part eq "all"} { return [expr {($va + $vb) / 2.0 * ($b - $a)}] }
    set sign [expr {$part eq "positive" ? 1.0 : -1.0}]
    set pa [expr {max(0.0, $sign * $va)}]
    set pb [expr {max(0.0, $sign * $vb)}]
    if {($sign * $va >= 0) == ($sign * $vb >= 0)} {
        return [expr {$sign * ($pa + $pb) / 2.0 * ($b - $a)}]
    }
    # the zero crossing
    set tz [expr {$a + $va / ($va - $vb) * ($b - $a)}]
    return [expr {$sign * ($pa * ($tz - $a) + $pb * ($b - $tz)) / 2.0}]
}

package provide knurl::wave 0.1
