# ------------------------------------------------------------------------------
# knurl/spice.tcl
# One ngspice session driven through its pipe mode.
# ------------------------------------------------------------------------------
# The deck is read once, so the models load once; each step sends commands and
# reads ngspice's answer up to a marker that it echoes. An answer that holds an
# error, or a session that ends before its marker, fails the step.

package require Tcl 8.6

namespace eval knurl::spice {
    variable program ngspice
    variable serial 0
    # ngspice's own words for a failed step
    variable failures {
        {^\s*Error}
        {[Ee]rror:}
        {doAnalyses: }
        {[Tt]imestep too small}
        {simulation\(s\) aborted}
        {[Cc]ould not find a valid modelname}
        {[Uu]nknown (subckt|model|parameter)}
        {no such vector}
    }
}

# A .spiceinit in folder `dir` that keeps ngspice to one thread
proc knurl::spice::init {dir} {
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    puts $f "set ngbehavior=hsa"
    puts $f "set ng_nomodcheck"
    close $f
}

# Open a session on `deck` in folder `dir`. Returns the session's channel.
proc knurl::spice::open_session {deck dir} {
    variable program
    if {![file isfile $deck]} { error "knurl::spice: no deck $deck" }
    if {[auto_execok $program] eq ""} { error "knurl::spice: $program is not installed" }
    init $dir
    set here [pwd]
    cd $dir
    try {
        set chan [open [list | $program -p [file normalize $deck] 2>@1] r+]
    } finally {
        cd $here
    }
    fconfigure $chan -buffering line -translation lf
    step $chan {}
    return $chan
}

# Send `commands` (a list of lines) and return ngspice's answer as a list of lines
proc knurl::spice::step {chan commands} {
    variable serial
    variable failures
    set marker "knurl_step_[incr serial]"
    foreach line $commands { puts $chan $line }
    puts $chan "echo $marker"
    set answer {}
    while {1} {
        if {[gets $chan line] < 0} {
            set tail [join [lrange $answer end-5 end] "\n"]
            catch {close $chan}
            error "knurl::spice: ngspice ended during [lindex $commands 0]\n$tail"
        }
        if {[string trim $line] eq $marker} break
        lappend answer $line
    }
    foreach line $answer {
        # ngspice's prompt echoes each command, whose words are not its answer
        if {[regexp {^ngspice [0-9]+ -> } $line]} continue
        foreach pattern $failures {
            if {[regexp -- $pattern $line]} {
                error "knurl::spice: ngspice failed at '[lindex $commands 0]': [string trim $line]"
            }
        }
    }
    return $answer
}

# A whole deck with its own .control section, run once in batch mode in folder
# `dir`; its output goes to `log`, and a run that ngspice ends with an error fails
proc knurl::spice::batch {deck dir log} {
    variable program
    if {![file isfile $deck]} { error "knurl::spice: no deck $deck" }
    if {[auto_execok $program] eq ""} { error "knurl::spice: $program is not installed" }
    init $dir
    set here [pwd]
    cd $dir
    try {
        exec $program -b [file normalize $deck] > $log 2>@1
    } on error message {
        error "knurl::spice: $deck failed (log $log): $message"
    } finally {
        cd $here
    }
}

proc knurl::spice::close_session {chan} {
    puts $chan quit
    catch {close $chan}
}

package provide knurl::spice 0.1
