# knurl/limits.tcl: reads the [[corner]] tables of signoff's limits file
# (signoff/knurl.limits.toml, TOML), so that a test can hold config/corners.tcl equal to
# the locked corners. tcllib has no TOML reader; this one reads what the limits file uses:
# comments, [table] and [[array]] headers, and `key = value` on one line (a string,
# a number, true/false, or a one-line array of these). Any other line fails, with the
# file and the line named; it is never skipped.

package require Tcl 8.6

namespace eval knurl::limits {
    variable number_re {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$}
    variable string_re {^"((?:[^"\\]|\\.)*)"}
    variable corner_keys {name process vdd temp}
}

# The corners of a limits file: a list of dicts, each with name process vdd temp, in
# the file's order.
proc knurl::limits::corners {path} {
    variable corner_keys
    variable number_re
    if {![file isfile $path]} {
        error "$path: no such limits file"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan

    set corners {}
    set corner {}
    set in_corner 0
    set corner_line 0
    set line_no 0
    foreach line [split $text \n] {
        incr line_no
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> table]} {
            if {$in_corner} { lappend corners [list $corner_line $corner] }
            set in_corner [expr {$table eq "corner"}]
            set corner {}
            set corner_line $line_no
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line]} {
            if {$in_corner} { lappend corners [list $corner_line $corner] }
            set in_corner 0
            continue
        }
        if {![regexp {^([A-Za-z0-9_.-]+)\s*=\s*(.*)$} $line -> key raw]} {
            error "$path:$line_no: not a TOML line that knurl reads: $line"
        }
        if {[catch {value $raw} value]} {
            error "$path:$line_no: $key: $value"
        }
        if {$in_corner} {
            if {[dict exists $corner $key]} {
                error "$path:$line_no: \[\[corner\]\] key '$key' given twice"
            }
            dict set corner $key $value
        }
    }
    if {$in_corner} { lappend corners [list $corner_line $corner] }

    if {[llength $corners] == 0} {
        error "$path: no \[\[corner\]\] table"
    }
    set result {}
    set names {}
    foreach entry $corners {
        lassign $entry corner_line corner
        foreach key $corner_keys {
            if {![dict exists $corner $key]} {
                error "$path: the \[\[corner\]\] table at line $corner_line has no '$key'"
            }
        }
        foreach key {vdd temp} {
            if {![regexp -- $number_re [dict get $corner $key]]} {
                error "$path: corner [dict get $corner name]: $key '[dict get $corner $key]' is not a number"
            }
        }
        if {[dict get $corner name] in $names} {
            error "$path: corner [dict get $corner name] given twice"
        }
        lappend names [dict get $corner name]
        lappend result [dict filter $corner key {*}$corner_keys]
    }
    return $result
}

# One TOML value (the text after `=`, a comment may follow) as a Tcl value; an array
# becomes a list. Fails on anything else.
proc knurl::limits::value {raw} {
    set rest [string trim $raw]
    if {[string index $rest 0] eq "\["} {
        set items {}
        set rest [string trimleft [string range $rest 1 end]]
        while {[string index $rest 0] ne "\]"} {
            if {$rest eq ""} { error "array without its closing \]" }
            lassign [scalar $rest] item rest
            lappend items $item
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string trimleft [string range $rest 1 end]]
            } elseif {[string index $rest 0] ne "\]"} {
                error "garbled array: $raw"
            }
        }
        set value $items
        set rest [string range $rest 1 end]
    } else {
        lassign [scalar $rest] value rest
    }
    set rest [string trim $rest]
    if {$rest ne "" && [string index $rest 0] ne "#"} {
        error "garbled value: $raw"
    }
    return $value
}

# The scalar at the start of text: {value rest}.
proc knurl::limits::scalar {text} {
    variable number_re
    variable string_re
    if {[regexp -- $string_re $text whole body]} {
        return [list [subst -nocommands -novariables $body] [string range $text [string length $whole] end]]
    }
    if {[regexp {^([^\s,\]#]+)(.*)$} $text -> word rest]
            && ([regexp -- $number_re $word] || $word in {true false})} {
        return [list $word $rest]
    }
    error "garbled value: $text"
}

package provide knurl::limits 0.1
