# ------------------------------------------------------------------------------
# knurl/deck.tcl
# Decks of knurl's own runs, one per corner.
# ------------------------------------------------------------------------------
# A deck loads the kit's models once for its corner, sets vdd and the temperature,
# includes the extracted netlist and the bench bodies, and holds no .control
# section: knurl::spice drives it.

package require Tcl 8.6
package require knurl::config

namespace eval knurl::deck {
    variable library sky130A/libs.tech/combined/sky130.lib.spice
}

# The kit's model library for a corner: `.lib` line and the corner's settings
proc knurl::deck::header {corner} {
    global env
    variable library
    if {![info exists env(PDK_ROOT)]} { error "knurl::deck: PDK_ROOT is not set" }
    set path [file join $env(PDK_ROOT) $library]
    if {![file isfile $path]} { error "knurl::deck: no model library $path" }
    set c [knurl::corners::get $corner]
    return [list \
        [format "* corner %s: %s, %.2f V, %d C" $corner [dict get $c process] [dict get $c vdd_v] [dict get $c temp_c]] \
        ".lib $path [dict get $c process]" \
        ".temp [dict get $c temp_c]" \
        ".param vdd=[dict get $c vdd_v]" \
        ".option seed=1"]
}

# Write a deck: `header` a list of lines (knurl::deck::header, or a header file that
# signoff wrote, given as {include PATH}), then the netlist and every body
proc knurl::deck::write {path title header netlist bodies} {
    foreach file [concat [list $netlist] $bodies] {
        if {![file isfile $file]} { error "knurl::deck: no file $file" }
    }
    set lines [list $title]
    if {[lindex $header 0] eq "include"} {
        set file [lindex $header 1]
        if {![file isfile $file]} { error "knurl::deck: no header file $file" }
        lappend lines ".include [file normalize $file]"
    } else {
        lappend lines {*}$header
    }
    lappend lines ".include [file normalize $netlist]"
    foreach body $bodies { lappend lines ".include [file normalize $body]" }
    lappend lines .end
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    return $path
}

# A whole bench deck with knurl's header and netlist in place of signoff's: the
# bench's own title line gives way to `title`, and the rest of it follows as written
proc knurl::deck::write_bench {path title header netlist bench} {
    foreach file [list $netlist $bench] {
        if {![file isfile $file]} { error "knurl::deck: no file $file" }
    }
    set f [open $bench]
    set lines [split [read $f] \n]
    close $f
    if {![regexp -line {^\.end\s*$} [join $lines \n]]} { error "knurl::deck: $bench has no .end line" }
    set text [list $title {*}$header ".include [file normalize $netlist]" {*}[lrange $lines 1 end]]
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f [join $text \n]
    close $f
    return $path
}

package provide knurl::deck 0.1
