# ------------------------------------------------------------------------------
# knurl/config.tcl
# Project root and configuration files.
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval knurl::config {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Repository root, absolute
    proc root {} {
        variable root
        return $root
    }
}

# Template and corners
source [file join $knurl::config::root config slice.tcl]
source [file join $knurl::config::root config corners.tcl]

package provide knurl::config 0.1
