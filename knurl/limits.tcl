# ------------------------------------------------------------------------------
# knurl/limits.tcl
# Reads the corner tables of signoff's limits file.
# ------------------------------------------------------------------------------

# tcllib has no TOML reader. This one takes the subset that the limits file uses:
# comments, [table] and [[array]] headers, and one-line `key = value` (a string, a
# number, true or false, or a one-line array of these). Any other line fails with the
# file and line named, so nothing is skipped.

package require Tcl 8.6

namespace eval knurl::limits {
    variable number_re   {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$}
    variable string_re   {^"((?:[^"\\]|\\.)*)"}
    variable key_re      {^([A-Za-z0-9_.-]+)\s*=\s*(.*)$}
    variable array_re    {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$}
    variable table_re    {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$}
    variable corner_keys {name process vdd temp}
}

# Corners in the file's order, each a dict of name process vdd temp
proc knurl::limits::corners {path} {
    variable corner_keys
    variable number_re
    variable key_re
    variable array_re
    variable table_re
    if {![file isfile $path]} {
        error "$path: no such limits file"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan

    # Tables: each {header_line kind keys key_lines}; the first is the root table.
    set tables [list [list 0 "" {} {}]]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp -- $array_re $line -> name]} {
            lappend tables [list $line_number $name {} {}]
            continue
        }
        if {[regexp -- $table_re $line -> name]} {
            lappend tables [list $line_number "" {} {}]
            continue
        }
        if {![regexp -- $key_re $line -> key raw]} {
            error "$path:$line_number: not a TOML line that knurl reads: $line"
        }
        if {[catch {value $raw} value]} {
            error "$path:$line_number: $key: $value"
        }
        lassign [lindex $tables end] header_line kind keys key_lines
        if {[dict exists $keys $key]} {
            error "$path:$line_number: key '$key' given twice in one table (first at line [dict get $key_lines $key])"
        }
        dict set keys $key $value
        dict set key_lines $key $line_number
        lset tables end [list $header_line $kind $keys $key_lines]
    }

    # Corners
    set result {}
    set first_lines [dict create]
    foreach table $tables {
        lassign $table header_line kind corner key_lines
        if {$kind ne "corner"} { continue }
        foreach key $corner_keys {
            if {![dict exists $corner $key]} {
                error "$path: the \[\[corner\]\] table at line $header_line has no '$key'"
            }
        }
        foreach key {vdd temp} {
            if {![regexp -- $number_re [dict get $corner $key]]} {
                error "$path:[dict get $key_lines $key]: corner [dict get $corner name]: $key '[dict get $corner $key]' is not a number"
            }
        }
        set name [dict get $corner name]
        set name_line [dict get $key_lines name]
        if {[dict exists $first_lines $name]} {
            error "$path:$name_line: corner $name given twice (first at line [dict get $first_lines $name])"
        }
        dict set first_lines $name $name_line
        lappend result [dict filter $corner key {*}$corner_keys]
    }
    if {[llength $result] == 0} {
        error "$path: no \[\[corner\]\] table"
    }
    return $result
}

# One TOML value, the text after `=` with an optional comment. An array becomes a list.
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

# Leading scalar of the text, as {value rest}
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
