# ------------------------------------------------------------------------------
# benches/timing.tcl
# The timing bench as signoff runs it, one corner a call.
# ------------------------------------------------------------------------------
# tclsh benches/timing.tcl BODY: signoff gives the corner's models and settings in
# $SIGNOFF_HEADER, the extracted netlist in $SIGNOFF_NETLIST and a folder in
# $SIGNOFF_DIR. Prints every figure as `name = value`; any failure exits 1.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root knurl]
package require knurl::deck
package require knurl::timing

proc main {argv} {
    global env root
    if {[llength $argv] != 1} { error "usage: tclsh benches/timing.tcl BODY" }
    set body [file join $root [lindex $argv 0]]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} { error "\$$name is not set" }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} { error "\$SIGNOFF_VDD '$vdd' is not a voltage" }
    set header $env(SIGNOFF_HEADER)
    if {![file isfile $header]} { error "\$SIGNOFF_HEADER '$header' is no file" }
    set dir [file join $env(SIGNOFF_DIR) timing]
    set deck [knurl::deck::write [file join $dir timing.sp] "knurl timing bench at $env(SIGNOFF_CORNER)" \
        [list include $header] $env(SIGNOFF_NETLIST) [list [file join $root benches timing.sp] $body]]
    dict for {name value} [knurl::timing::measure $deck $dir $vdd] {
        puts "$name = $value"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "benches/timing.tcl: $message"
    exit 1
}
