# tests/paint.test: the painter's planner and router (knurl/paint.tcl), without Magic.
# Placement, the inner-node rule, the cut by device type, the row search and its
# spacing, each at a limit and just past it; the best-fit pick in both orders; a
# missing or garbled layout script.
source [file join [file dirname [info script]] common.tcl]
package require knurl::paint

set nand [knurl::dict::load [file join $cases nand_stack.dict.tcl]]
set inv [knurl::dict::load [file join $cases inv.dict.tcl]]

proc columns_of {placed} {
    lmap c [dict get $placed columns] { list [lindex $c 1] [lindex $c 2] }
}

test paint-place-1 {every device is drawn: a device in no stack fails} -body {
    columns_of [knurl::paint::place $nand {{MNA MNB}}]
} -returnCodes error -match glob -result {*device 'MPA' is in no stack*}
test paint-place-2 {every device is drawn once: a device in two stacks fails} -body {
    knurl::paint::place $inv {{MN} {MN} {MP}}
} -returnCodes error -match glob -result {*device 'MN' is in two stacks*}
test paint-place-3 {the inner series node x has no column; Y, A, B, VGND do} -body {
    set p [knurl::paint::place $nand {{MNA MNB} {MPA} {MPB}}]
    lrange [columns_of $p] 0 3
} -result {{node Y} {gate A} {gate B} {node VGND}}
test paint-place-4 {the width is whole sites of 0.46 um} -body {
    set w [dict get [knurl::paint::place $inv {{MN} {MP}}] width]
    expr {abs($w / 0.46 - round($w / 0.46)) < 1e-9}
} -result 1
test paint-split-1 {a stack is cut where the device type changes} -body {
    set pieces [knurl::paint::split_by_type [dict get $nand devices] {{MPA MPB}}]
    list [llength $pieces] [lindex $pieces 0 0] [lindex $pieces 1 0]
} -result {2 MPA MPB}
test paint-split-2 {a stack of one type stays whole} -body {
    llength [knurl::paint::split_by_type [dict get $nand devices] {{MNA MNB}}]
} -result 1
test paint-orient-1 {neighbours that share no node fail, naming the device} -body {
    knurl::paint::orient_chain [dict get $nand devices] {MNB MPA}
} -returnCodes error -match glob -result {*device 'MNB' shares no diffusion node*}
test paint-orient-2 {a chain turns each device so that neighbours share a node} -body {
    lmap d [knurl::paint::orient_chain [dict get $nand devices] {MNA MNB}] { lrange $d 1 2 }
} -result {{Y x} {x VGND}}

# fits: two met1 pieces need 0.14 um between them (met1.2); one net may touch itself.
test paint-fits-1 {a gap of exactly 0.14 um fits} -body {
    knurl::paint::fits {{0.0 1.0 a}} 1.14 2.0 0.14 b
} -result 1
test paint-fits-2 {a gap of 0.13 um does not} -body {
    knurl::paint::fits {{0.0 1.0 a}} 1.13 2.0 0.14 b
} -result 0
test paint-fits-3 {a piece of the same net may overlap} -body {
    knurl::paint::fits {{0.0 1.0 a}} 0.5 2.0 0.14 a
} -result 1
test paint-rows-1 {rows by distance: the own row, then nearer ones, lower first} -body {
    knurl::paint::rows_by_distance 2 5
} -result {2 1 3 0 4}

# The router: segments between neighbouring terminals; too close terminals fail.
proc fake_placed {cols} {
    dict create columns [lmap c $cols {list [lindex $c 0] node [lindex $c 1] n {}}] width 10.0
}
test paint-route-1 {two overlapping nets take two rows} -body {
    set r [knurl::paint::route [fake_placed {{1.0 a} {3.0 a} {2.0 b} {4.0 b}}] {}]
    lsort -unique [lmap s $r { lrange $s 1 2 }]
} -result {{met1 0} {met1 1}}
test paint-route-2 {terminals 0.36 um apart (two mcon at ct.2) route} -body {
    llength [knurl::paint::route [fake_placed {{1.0 a} {1.36 a}}] {}]
} -result 1
test paint-route-3 {terminals 0.35 um apart fail, naming the net} -body {
    knurl::paint::route [fake_placed {{1.0 a} {1.35 a}}] {}
} -returnCodes error -match glob -result {*net 'a' has terminals at x 1.0 and 1.35 um*}
test paint-route-4 {more overlapping ports than met1 rows fail, not a silent skip} -body {
    set cols {}
    foreach n {p1 p2 p3 p4 p5 p6} { lappend cols [list 1.0 $n] [list 5.0 $n] }
    knurl::paint::route [fake_placed $cols] {p1 p2 p3 p4 p5 p6}
} -returnCodes error -match glob -result {*the rows cannot hold every segment*}
test paint-route-5 {a gate on a rail is refused} -body {
    knurl::paint::route [dict create columns {{1.0 gate VGND n {}}} width 5.0] {}
} -returnCodes error -match glob -result {*a gate on rail net VGND*}

# best fit: of two rows that both hold the piece, the one whose last piece ends nearest
# before it wins, whichever row that is.
proc occ_with {row0 row1} {
    set occ [dict create]
    foreach layer {met1 met2 met3} { foreach r {0 1 2 3 4} { dict set occ $layer/$r {} } }
    dict set occ met1/0 $row0
    dict set occ met1/1 $row1
    return $occ
}
set item {n 5.0 6.0 5.16 5.84 {{met1 0} {met1 1}}}
test paint-bestfit-1 {the nearer end on row 1 wins} -body {
    lindex [knurl::paint::best_fit [list $item] [occ_with {{0.0 2.0 a}} {{0.0 4.5 b}}]] 0 2
} -result 1
test paint-bestfit-2 {the nearer end on row 0 wins} -body {
    lindex [knurl::paint::best_fit [list $item] [occ_with {{0.0 4.5 a}} {{0.0 2.0 b}}]] 0 2
} -result 0

# The layout script: a missing, garbled or empty one fails.
test paint-layout-1 {a missing layout script fails} -body {
    knurl::paint::read_layout [file join $cases no_such.layout.tcl]
} -returnCodes error -match glob -result {*no such layout script file*}
test paint-layout-2 {a garbled layout script fails} -body {
    knurl::paint::read_layout [makeFile "set stacks \{\{MN\}" garbled.layout.tcl]
} -returnCodes error -match glob -result {*garbled.layout.tcl:*}
test paint-layout-3 {a script that sets no stacks fails} -body {
    knurl::paint::read_layout [makeFile "set other 1" empty.layout.tcl]
} -returnCodes error -match glob -result {*sets no variable 'stacks'*}

cleanupTests
