# ------------------------------------------------------------------------------
# tests/paint.test
# Painter's planner and router at their limits.
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
package require knurl::paint

set nand [knurl::dict::load [file join $cases nand_stack.dict.tcl]]
set inv [knurl::dict::load [file join $cases inv.dict.tcl]]

proc columns_of {placed} {
    lmap c [dict get $placed columns] { list [lindex $c 1] [lindex $c 2] }
}

# --- Placement ----------------------------------------------------------------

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

# --- Rows ---------------------------------------------------------------------

# Two met1 pieces need 0.14 um between them (met1.2). One net may touch itself.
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

# Router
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

# Of two rows that both hold the piece, the one whose last piece ends nearest before
# it wins, whichever row that is.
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

# --- Node contacts and gate pitch ---------------------------------------------

# Node a between a 0.42 and a 0.50 n device, under a wider p diffusion
set narrow {n 0.2 1.145 0.42 nfet_01v8_lvt}
set wide   {n 0.855 2.0 0.50 nfet_01v8_lvt}
set pwide  {p 0.2 2.0 0.86 pfet_01v8}
proc node_placed {diffusions} {
    dict create columns {{1.0 node a n {}} {1.5 node b p {}}} diff $diffusions width 2.3
}
test paint-node-1 {the contact height is the wider neighbour's, narrow then wide} -body {
    knurl::paint::node_heights [node_placed [list $narrow $wide $pwide]]
} -result {1.000 0.50 1.500 0.86}
test paint-node-2 {the same, wide then narrow} -body {
    knurl::paint::node_heights [node_placed [list $wide $narrow $pwide]]
} -result {1.000 0.50 1.500 0.86}
test paint-node-3 {a diffusion that ends at the node's x is not beside it} -body {
    knurl::paint::node_heights [node_placed [list $narrow {n 1.0 2.0 0.50 nfet_01v8_lvt} $pwide]]
} -result {1.000 0.42 1.500 0.86}

# node_gate_um is max(0.34, 0.085 + 0.055 + l/2, 0.145 + 0.075 + l/2). The last term
# is 0.08 above the second for every l, so the pitch binds up to l = 0.24 um and the
# diffusion end above it: 0.34, 0.34, then 0.22 + 0.125 = 0.345.
test paint-gate-1 {l 0.23: the column pitch binds} -body {
    knurl::paint::node_gate_um 0.23
} -result 0.34
test paint-gate-2 {l 0.24: both terms give 0.34} -body {
    knurl::paint::node_gate_um 0.24
} -result 0.34
test paint-gate-3 {l 0.25: the diffusion end binds} -body {
    knurl::paint::node_gate_um 0.25
} -result 0.345
test paint-gate-4 {l 0.15 and 2.0} -body {
    list [knurl::paint::node_gate_um 0.15] [knurl::paint::node_gate_um 2.0]
} -result {0.34 1.22}

# --- Labels -------------------------------------------------------------------

test paint-label-1 {a probe lands on the metal of its segment} -body {
    lmap layer {met1 met2 met3} {
        lindex [knurl::paint::row_label [list n $layer 0 1.0 3.0 1.2 2.8 0 0] n 0] 0
    }
} -result {metal1 metal2 metal3}
test paint-label-2 {a probe box sits at the segment's first column, x 1.2} -body {
    lassign [knurl::paint::row_label {n met3 0 1.0 3.0 1.2 2.8 0 0} n 0] layer x1 y1 x2 y2 text index
    list [format %.3f $x1] [format %.3f $x2] $text $index
} -result {1.115 1.285 n 0}
test paint-label-3 {a layer that is no routing metal fails} -body {
    knurl::paint::row_label {n met4 0 1.0 3.0 1.2 2.8 0 0} n 0
} -returnCodes error -match glob -result {*met4*}

# --- Layout script ------------------------------------------------------------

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
