# ------------------------------------------------------------------------------
# knurl/measure.tcl
# Figures from a run's log, the log line, file hashes.
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval knurl::measure {
    # Decimal only, without leading zeros, since Tcl reads 010 as octal 8
    variable number_re   {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$}
    variable figure_re   {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$}

    # ngspice's meas follows the value with where it was taken:
    # `targ= T trig= T`, `at= T` or `from= T to= T`.
    variable meas_tail_re {^(\s+(targ|trig|at|from|to)=\s*\S+)+$}

    # A value under this magnitude in a unit of these suffixes reads as seconds,
    # joules or volts that were never scaled.
    variable prefix_limit    1e-3
    variable prefix_suffixes {_ps _fj _mv _us}

    variable columns {
        point worker corner dict_hash netlist netlist_hash verdict reason
        clk_to_q_ps setup_ps hold_ps objective_ps
        energy_steady_fJ energy_switch_fJ overhead_pct area_um2
        det_margin_lo_mv det_margin_hi_mv
    }
    variable figure_columns {
        clk_to_q_ps setup_ps hold_ps objective_ps
        energy_steady_fJ energy_switch_fJ overhead_pct area_um2
        det_margin_lo_mv det_margin_hi_mv
    }
    # measured: a row of bin/knurl measure, which judges nothing
    variable verdicts {accepted rejected measured}
}

# --- Figures ------------------------------------------------------------------

# Names match whatever their case, because ngspice's meas and print write names in
# lower case (energy_steady_fj) where echo keeps them as written.
proc knurl::measure::parse {text names} {
    variable figure_re
    variable meas_tail_re

    if {[llength $names] == 0} {
        error "parse: no figure names given"
    }
    set wanted [dict create]
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "parse: '$name' is not a figure name"
        }
        set key [string tolower $name]
        if {[dict exists $wanted $key]} {
            error "parse: figure $name named twice"
        }
        dict set wanted $key $name
    }

    # Printed values by name
    set printed [dict create]
    foreach line [split $text \n] {
        if {![regexp -- $figure_re [string trimright $line] -> found rest]} { continue }
        set key [string tolower $found]
        if {![dict exists $wanted $key]} { continue }
        set name [dict get $wanted $key]

        set rest [string trim $rest]
        if {$rest eq ""} {
            error "$name: no value printed"
        }
        regexp {^(\S+)(.*)$} $rest -> word tail
        if {$tail ne "" && ![regexp -- $meas_tail_re $tail]} {
            error "$name: '$rest' is not a decimal number"
        }
        set value [number $word $name]

        if {[dict exists $printed $key]} {
            set first [dict get $printed $key]
            if {$value != $first} {
                error "$name: printed twice with different values, $first and $value"
            }
            continue
        }
        dict set printed $key $value
    }

    # Every name, in the order given
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $printed $key]} {
            error "$name: not printed"
        }
        dict set result $name [dict get $printed $key]
    }
    return $result
}

# One printed value as a double, refused when it is not a finite decimal number or
# when its size shows a lost unit prefix
proc knurl::measure::number {text name} {
    variable number_re
    variable prefix_limit
    variable prefix_suffixes

    if {![regexp -- $number_re $text -> integer fraction]} {
        error "$name: '$text' is not a decimal number"
    }
    set value [expr {double($text)}]
    if {$value in {Inf -Inf}} {
        error "$name: '$text' is out of range"
    }

    # A nonzero mantissa that reads as zero has underflowed
    if {$value == 0.0 && [regexp {[1-9]} "$integer$fraction"]} {
        error "$name: '$text' is out of range"
    }

    set lower [string tolower $name]
    foreach suffix $prefix_suffixes {
        if {[string match *$suffix $lower] && $value != 0.0 && abs($value) < $prefix_limit} {
            error "$name: $text seems to lack its unit prefix (under $prefix_limit in magnitude)"
        }
    }
    return $value
}

# --- The log line -------------------------------------------------------------

proc knurl::measure::log_columns {} {
    variable columns
    return [list {*}$columns]
}

# Appends one row to a tab-separated log, the header first on a new or empty file
proc knurl::measure::append_log {path row} {
    variable columns
    variable figure_columns
    variable number_re
    variable verdicts

    # Row
    if {[catch {dict size $row} size] || [llength $row] != 2 * $size} {
        error "log row: not a dict of column and value, each column once"
    }
    foreach column $columns {
        if {![dict exists $row $column]} {
            error "log row: column $column missing"
        }
    }
    dict for {column value} $row {
        if {$column ni $columns} {
            error "log row: unknown column '$column'"
        }
        if {[regexp {[\t\n\r]} $value]} {
            error "log row: $column holds a tab or a line break"
        }
        if {$value eq ""} {
            error "log row: $column is empty (a figure not measured is written none)"
        }
    }
    foreach column $figure_columns {
        set value [dict get $row $column]
        if {$value ne "none" && ![regexp -- $number_re $value]} {
            error "log row: $column '$value' is neither a decimal number nor none"
        }
    }
    if {[dict get $row verdict] ni $verdicts} {
        error "log row: verdict '[dict get $row verdict]' is not one of $verdicts"
    }

    # Header
    set header [join $columns \t]
    set text ""
    if {[file exists $path] && ![file isfile $path]} {
        error "$path: not a file"
    }
    if {![file exists $path] || [file size $path] == 0} {
        append text $header \n
    } else {
        set channel [open $path r]
        fconfigure $channel -translation binary
        set first [gets $channel]
        seek $channel -1 end
        set last [read $channel 1]
        close $channel
        if {$first ne $header} {
            error "$path: its first line is not the log header of [llength $columns] columns"
        }
        # A last line without its newline would run into the new row
        if {$last ne "\n"} {
            error "$path: ends in a line without its newline"
        }
    }

    # Row and header go out in one write, so a row is never split
    append text [join [lmap column $columns {dict get $row $column}] \t] \n
    set channel [open $path {WRONLY APPEND CREAT}]
    fconfigure $channel -translation lf -encoding utf-8 -buffering full
    puts -nonewline $channel $text
    close $channel
    return
}

# --- Hashes -------------------------------------------------------------------

# tcllib's sha256 is pure Tcl here and takes about 6 s a megabyte; sha256sum
# serves when tcllib is not installed.
proc knurl::measure::file_hash {path {methods {tcllib sha256sum}}} {
    if {![file isfile $path]} {
        error "file_hash: no file $path"
    }
    foreach method $methods {
        switch -- $method {
            tcllib {
                if {[catch {package require sha256}]} { continue }
                return [sha2::sha256 -hex -filename $path]
            }
            sha256sum {
                if {[auto_execok sha256sum] eq ""} { continue }
                set output [exec sha256sum -b -- $path]
                if {![regexp {^([0-9a-f]{64}) } $output -> hash]} {
                    error "file_hash: sha256sum printed '$output'"
                }
                return $hash
            }
            default {
                error "file_hash: unknown method '$method'"
            }
        }
    }
    error "file_hash: cannot hash $path, since neither tcllib's sha256 package nor sha256sum is installed"
}

package provide knurl::measure 0.1
