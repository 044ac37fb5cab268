# ------------------------------------------------------------------------------
# knurl/pkgIndex.tcl
# Package index of the knurl packages.
# ------------------------------------------------------------------------------
package ifneeded knurl::config  0.1 [list source [file join $dir config.tcl]]
package ifneeded knurl::dict    0.1 [list source [file join $dir dict.tcl]]
package ifneeded knurl::cdl     0.1 [list source [file join $dir cdl.tcl]]
package ifneeded knurl::limits  0.1 [list source [file join $dir limits.tcl]]
package ifneeded knurl::paint   0.1 [list source [file join $dir paint.tcl]]
package ifneeded knurl::verilog 0.1 [list source [file join $dir verilog.tcl]]
package ifneeded knurl::place   0.1 [list source [file join $dir place.tcl]]
package ifneeded knurl::compact 0.1 [list source [file join $dir compact.tcl]]
package ifneeded knurl::wave    0.1 [list source [file join $dir wave.tcl]]
package ifneeded knurl::search  0.1 [list source [file join $dir search.tcl]]
package ifneeded knurl::spice   0.1 [list source [file join $dir spice.tcl]]
package ifneeded knurl::deck    0.1 [list source [file join $dir deck.tcl]]
package ifneeded knurl::timing  0.1 [list source [file join $dir timing.tcl]]
package ifneeded knurl::measure 0.1 [list source [file join $dir measure.tcl]]
