# knurl/config.tcl: loads the project's configuration files (config/slice.tcl, the
# template; config/corners.tcl, the corners) and knows the repository's root, so that
# the commands and tests find cells/ from any working directory.

package require Tcl 8.6

namespace eval knurl::config {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The repository's root folder (absolute).
    proc root {} {
        variable root
        return $root
    }
}

source [file join $knurl::config::root config slice.tcl]
source [file join $knurl::config::root config corners.tcl]

package provide knurl::config 0.1
