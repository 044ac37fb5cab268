# ------------------------------------------------------------------------------
# tests/cdl.test
# CDL writer against a hand-written inverter netlist.
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
package require knurl::cdl

set inv [knurl::dict::load [file join $cases inv.dict.tcl]]

proc read_text {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# Netlist lines, without comments
proc netlist {text} {
    lsearch -all -inline -not -glob [split [string trimright $text \n] \n] {\**}
}

test cdl-1 {the inverter's CDL reads as the hand-written one} -body {
    set written [netlist [read_text [file join $cases inv.cdl]]]
    set generated [netlist [knurl::cdl::text $inv]]
    list [llength $written] [expr {$generated eq $written}]
} -result {4 1}
test cdl-2 {write puts the text in the file, and only the file} -setup {
    set dir [makeDirectory cdl_out]
} -body {
    set path [knurl::cdl::write $inv [file join $dir inv.cdl]]
    list [string equal [read_text $path] [knurl::cdl::text $inv]] \
         [glob -nocomplain -directory $dir -tails *]
} -cleanup {
    removeDirectory cdl_out
} -result {1 inv.cdl}
test cdl-3 {nf > 1 adds m=nf, w stays per finger} -body {
    set sizing $inv
    dict set sizing devices MN nf 2
    lsearch -inline [split [knurl::cdl::text $sizing] \n] XMN*
} -result {XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=2}
test cdl-4 {numbers are printed plainly} -body {
    set sizing $inv
    dict set sizing devices MN w 4.2e-1
    dict set sizing devices MN l 0.150
    dict set sizing devices MP w 0.86
    lsearch -all -inline [split [knurl::cdl::text $sizing] \n] X*
} -result {{XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15} {XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15}}
test cdl-5 {ports keep the dict's order} -body {
    set sizing $inv
    dict set sizing ports {VNB VPB VGND VPWR Y A}
    lindex [split [knurl::cdl::text $sizing] \n] 1
} -result {.subckt inv VNB VPB VGND VPWR Y A}
test cdl-6 {an invalid dict writes no CDL} -setup {
    set dir [makeDirectory cdl_bad]
} -body {
    set sizing $inv
    dict set sizing devices MN w 0.41
    list [catch {knurl::cdl::write $sizing [file join $dir inv.cdl]} message] \
         [string match "*device MN: W 0.41 um is below 0.42 um*" $message] \
         [glob -nocomplain -directory $dir *]
} -cleanup {
    removeDirectory cdl_bad
} -result {1 1 {}}

test cdl-7 {the first line is a comment, so no title line is taken for a device} -body {
    string index [knurl::cdl::text $inv] 0
} -result *
test cdl-8 {a garbled dict fails} -body {
    knurl::cdl::text {cell inv drive}
} -returnCodes error -match glob -result {*(dict given to knurl::cdl): top level: not a dict*}

cleanupTests
