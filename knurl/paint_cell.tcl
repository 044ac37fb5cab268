# knurl/paint_cell.tcl: the Magic batch script behind `bin/knurl paint CELL`. Magic runs
# it as `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# knurl/paint_cell.tcl` with KNURL_ROOT (the project root) and KNURL_CELL set. It paints
# cells/CELL/CELL.mag (a product, never committed) from the sizing dict and
# CELL.layout.tcl, writes the LEF to build/paint/CELL.lef (`bin/knurl views` installs it
# as the committed cells/CELL/CELL.lef, so painting never overwrites a committed view),
# and last writes build/paint/CELL.done; bin/knurl reads a missing .done as a failure.

set knurl_root $env(KNURL_ROOT)
set knurl_cell $env(KNURL_CELL)
lappend auto_path [file join $knurl_root knurl]
set done [file join $knurl_root build paint $knurl_cell.done]
file delete -force $done
if {[catch {
    package require knurl::paint
    set sizing [knurl::dict::load [knurl::dict::path $knurl_cell]]
    set dir [file join $knurl_root cells $knurl_cell]
    set stacks [knurl::paint::read_layout [file join $dir $knurl_cell.layout.tcl]]
    set plan [knurl::paint::plan $sizing $stacks]
    knurl::paint::emit $knurl_cell $plan
    # The LEF first: saving under a path renames the cell in Magic to that path.
    file mkdir [file join $knurl_root build paint]
    knurl::paint::write_lef $knurl_cell [file join $knurl_root build paint $knurl_cell.lef]
    knurl::paint::save_mag $knurl_cell [file join $dir $knurl_cell.mag]
    file mkdir [file dirname $done]
    set f [open $done w]
    puts $f "width_um [dict get $plan width]"
    puts $f "gates [llength [dict get $plan placed gates]]"
    close $f
} message]} {
    puts stderr "knurl paint $knurl_cell: $::errorInfo"
}
quit -noprompt
