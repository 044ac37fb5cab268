# ------------------------------------------------------------------------------
# tests/width.test
# Least width counts against hand counts.
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
package require knurl::place

# Hand counts use: pad 0.27, poly space 0.21, cell side to gate edge 0.42, an
# unhidden break between n chain ends 0.80 + 0.15 - 0.48 = 0.47 (0.14 + 0.085 +
# 0.04 to each diffusion's end and 0.27 between), a missing flank sqrt(0.74^2 -
# 0.6^2) + 0.15 - 0.48 = 0.103. Ends beside two short pads: 2 x 0.42 - 2 x (0.27 -
# 0.15) / 2 = 0.72.

proc count {sizing} {
    set result [knurl::place::least_width [knurl::dict::validate $sizing (test)]]
    return [list [dict get $result lines] [dict get $result breaks] [dict get $result windows] \
                 [dict get $result total_um] [dict get $result sites]]
}

proc device {type role d g s b} {
    set bounds [expr {[string match n* $type] ? {w {0.42 0.51}} : {w {0.42 0.865}}}]
    return [list type $type role $role w 0.42 l 0.15 nf 1 bounds $bounds d $d g $g s $s b $b]
}

# --- Inverter -----------------------------------------------------------------

test width-1 {inverter: one line, 0.27 + 0.72 = 0.99 um, 3 sites} -body {
    count [knurl::dict::load [file join $cases inv.dict.tcl]]
} -result {1 0 0 0.990 3}

# --- NAND2 --------------------------------------------------------------------

# Lines A and B: 0.27 + 0.21 + 0.27 = 0.75; n chain Y-x-VGND and p loop VPWR-Y-VPWR
# are each one chain, so no break: 0.75 + 0.72 = 1.47 um, 4 sites.
set nand2 [dict create cell nand2 drive 1 ports {A B Y VPWR VGND VPB VNB} devices [dict create \
    MNA [device nfet_01v8_lvt main Y A x VNB] \
    MNB [device nfet_01v8_lvt main x B VGND VNB] \
    MPA [device pfet_01v8 main Y A VPWR VPB] \
    MPB [device pfet_01v8 main Y B VPWR VPB]]]
test width-2 {NAND2: no break, 1.47 um} -body {
    count $nand2
} -result {2 0 0 1.470 4}

# --- Odd-degree node ----------------------------------------------------------

# n fingers a-b, b-c, b-d: a, b, c and d have odd degree, two chains, one break.
# The p finger shares line A, so every line holds an n finger and the break hides
# nowhere: 4 x 0.27 + 3 x 0.21 + 0.72 + 0.47 = 2.90 um, 7 sites.
set branch [dict create cell branch drive 1 ports {A B C c d VPWR VGND VPB VNB} devices [dict create \
    M1 [device nfet_01v8_lvt main b A a VNB] \
    M2 [device nfet_01v8_lvt main c B b VNB] \
    M3 [device nfet_01v8_lvt main d C b VNB] \
    M4 [device nfet_01v8_lvt main VGND A c VNB] \
    MP [device pfet_01v8 main a A VPWR VPB]]]
test width-3 {an odd-degree node costs one break} -body {
    count $branch
} -result {4 1 0 2.900 7}
test width-4 {the same break hides beside a line with no n gate} -body {
    set hidden $branch
    dict set hidden devices MQ [device pfet_01v8 main d PRE VPWR VPB]
    dict set hidden ports {A B C c d PRE VPWR VGND VPB VNB}
    count $hidden
} -result {5 0 0 2.910 7}

# --- Threshold window ---------------------------------------------------------

# An hvt pfet may not share a line with an lvt nfet (lvtn.9): two lines, and the
# hvt line lacks a flank on its inner side: 0.75 + 0.72 + 0.103 = 1.573 um, 4 sites.
set hvt [dict create cell hvt drive 1 ports {A Y VPWR VGND VPB VNB} devices [dict create \
    MP [device pfet_01v8_hvt detector Y A VPWR VPB] \
    MN [device nfet_01v8_lvt detector Y A VGND VNB]]]
test width-5 {an hvt pfet over an lvt nfet: one window} -body {
    count $hvt
} -result {2 0 1 1.573 4}
test width-6 {over an svt nfet it shares the line: no window} -body {
    set svt $hvt
    dict set svt devices MN type nfet_01v8
    count $svt
} -result {1 0 0 0.990 3}

# --- Long lines ---------------------------------------------------------------

# The p row's Y is contacted between MPA and MPB: 0.575 + 0.28 = 0.855 against the
# pads' 0.845, so 0.01 more.
test width-7 {a long line is as wide as its gate: 1.0 + 0.21 + 0.27 + 2 x 0.42 - 0.06 + 0.01 = 2.27} -body {
    set long $nand2
    dict set long devices MNA l 1.0
    dict set long devices MPA l 1.0
    count $long
} -result {2 0 0 2.270 5}

# --- Garbled input ------------------------------------------------------------

test width-8 {a garbled dict fails} -body {
    knurl::place::least_width [knurl::dict::load [file join $cases garbled_brace.dict.tcl]]
} -returnCodes error -match glob -result {*garbled_brace.dict.tcl*}
test width-9 {a sizing without devices fails} -body {
    knurl::place::least_width {cell x drive 1 ports {VPWR VGND VPB VNB}}
} -returnCodes error -match glob -result {*(dict given to knurl::place): top level: missing key 'devices'*}

# --- Drawn width --------------------------------------------------------------

test width-10 {the LEF's SIZE gives the drawn width} -body {
    knurl::place::lef_width [makeFile "MACRO x\n  SIZE 83.720 BY 2.720 ;\nEND x" one.lef]
} -result 83.720
test width-11 {a LEF without SIZE fails} -body {
    knurl::place::lef_width [makeFile "MACRO x\nEND x" none.lef]
} -returnCodes error -match glob -result {*has 0 SIZE lines, not one}
test width-12 {a LEF with two SIZE lines fails} -body {
    knurl::place::lef_width [makeFile "  SIZE 1 BY 2 ;\n  SIZE 3 BY 2 ;" two.lef]
} -returnCodes error -match glob -result {*has 2 SIZE lines, not one}
test width-13 {a garbled SIZE fails} -body {
    knurl::place::lef_width [makeFile "  SIZE 8x.7 BY 2.72 ;" garbled.lef]
} -returnCodes error -match glob -result {*SIZE width '8x.7' is not a positive number}
test width-14 {a missing LEF fails} -body {
    knurl::place::lef_width [file join $cases no_such.lef]
} -returnCodes error -match glob -result {*no LEF*}

# Two macros in one library LEF, as the kit's
set library [makeFile "MACRO a_1\n  SIZE 1.380 BY 2.720 ;\nEND a_1\nMACRO b_1\n  SIZE 7.360 BY 2.720 ;\nEND b_1\nEND LIBRARY" library.lef]

test width-15 {a named macro's SIZE in a library LEF, either macro} -body {
    list [knurl::place::lef_size $library b_1] [knurl::place::lef_size $library a_1]
} -result {{7.360 2.720} {1.380 2.720}}
test width-16 {the area by hand: 7.36 x 2.72 um is 20.02 um2} -body {
    lassign [knurl::place::lef_size $library b_1] w h
    format %.2f [expr {$w * $h}]
} -result 20.02
test width-17 {a macro that the library lacks fails} -body {
    knurl::place::lef_size $library c_1
} -returnCodes error -match glob -result {*has no macro c_1}
test width-18 {a garbled height fails} -body {
    knurl::place::lef_size [makeFile "  SIZE 7.36 BY 2,72 ;" height.lef]
} -returnCodes error -match glob -result {*SIZE height '2,72' is not a positive number}

# --- Parts of the count -------------------------------------------------------

test width-19 {lines by gate net, each row's chains and lines with no gate, long gates past their pads} -body {
    set long $nand2
    dict set long devices MNA l 1.0
    set result [knurl::place::least_width $long]
    list [dict get $result by_net] [dict get $result rows] [dict get $result long_um]
} -result {{A 1 B 1} {n {1 0} p {1 0}} 0.730}

# The next dict's n row has 8 chains, so 7 breaks, and 7 lines with no n gate. pre_p
# and the four keeper pfets (pfet_01v8) hide five; the hvt pfets err_p and nsb_p hide
# two and need 4 flanks, the chain ends at cd1, ckd, ps and fn (cd1_n, ckd_n, ps_n and
# shf_r_n are no lvt devices). No window. At en, det_ck_n (L 1.0, W 0.42) and
# cmp_ck_n (W 0.51) step in width: 0.575 + 0.325 - 0.845 = 0.055. 48 x 0.27 + 0.73
# past det_ck_n's pad + 47 x 0.21 + 0.72 + 0.055 = 24.335 um, 52.9 so 53 sites.
set next [knurl::dict::load [file join $knurl_root cells knurl_rdff_1 next knurl_rdff_1.dict.tcl]]
test width-20 {the next dict: seven breaks hidden, four flanks, no window} -body {
    set result [knurl::place::least_width $next]
    list [dict get $result lines] [dict get $result breaks] [dict get $result rows] \
         [dict get $result hiding] [dict get $result windows] [dict get $result total_um] [dict get $result sites]
} -result {48 0 {n {8 7} p {8 11}} {5 2} 0 24.335 53}

# shf_r_n as lvt leaves 3 chain ends for 4 flanks: 1 window. VGND then holds 3 svt
# and 23 lvt fingers, so one pair steps in threshold: 0.15 + 0.415 - 0.48 = 0.085.
# 24.335 + 0.1031 + 0.085 = 24.523 um, 53.3 so 54 sites.
test width-21 {one flank short: one window and a site more} -body {
    set short $next
    dict set short devices shf_r_n type nfet_01v8_lvt
    set result [knurl::place::least_width $short]
    list [dict get $result windows] [dict get $result total_um] [dict get $result sites]
} -result {1 24.523 54}

# The keeper as pfet_01v8_hvt: six hvt lines hide, 12 flanks against 4 chain ends,
# 8 windows: 24.335 + 8 x 0.1031 = 25.160 um, 55 sites.
test width-22 {an hvt keeper needs eight windows} -body {
    set hvt $next
    foreach name {kp_p kp2_p kp3_p kp4_p} { dict set hvt devices $name type pfet_01v8_hvt }
    set result [knurl::place::least_width $hvt]
    list [dict get $result hiding] [dict get $result windows] [dict get $result total_um] [dict get $result sites]
} -result {{1 6} 8 25.160 55}

# Three keeper pfets hide one break fewer: 47 lines, 23.08 + 0.72 + 0.47 + 0.055 =
# 24.325 um.
test width-23 {with three keeper pfets one break is left exposed} -body {
    set three $next
    dict unset three devices kp4_p
    dict set three devices kp3_p s VPWR
    set result [knurl::place::least_width $three]
    list [dict get $result lines] [dict get $result breaks] [dict get $result hiding] \
         [dict get $result windows] [dict get $result total_um] [dict get $result sites]
} -result {47 1 {4 2} 0 24.325 53}

# Six lvt inverter nfets make 3 chains of the n row, so 2 breaks, and two hvt pfets
# with no n gate hide them, each standing alone between two chains. Its flanks are
# the fingers that end those chains, all lvt here: 4 windows. 8 lines: 8 x 0.27 +
# 7 x 0.21 + 0.72 + 4 x 0.1031 = 4.763 um, 11 sites. An svt nfet ends a chain at
# its odd output: 3 windows. At VGND it leaves 1 svt and 5 lvt fingers, so one pair
# steps in threshold, 0.085: 4.763 - 0.103 + 0.085 = 4.744 um.
proc inverters {count hiders} {
    set sizing [dict create cell hiders drive 1 devices [dict create]]
    set ports {}
    for {set k 1} {$k <= $count} {incr k} {
        dict set sizing devices M$k [device nfet_01v8_lvt detector o$k g$k VGND VNB]
        lappend ports o$k g$k
    }
    for {set k 1} {$k <= $hiders} {incr k} {
        dict set sizing devices Q$k [device pfet_01v8_hvt detector o$k h$k VPWR VPB]
        lappend ports h$k
    }
    dict set sizing ports [concat $ports {VPWR VGND VPB VNB}]
    return $sizing
}
proc windows_total {sizing} {
    set result [knurl::place::least_width $sizing]
    return [list [dict get $result breaks] [dict get $result hiding] [dict get $result windows] \
                 [dict get $result total_um] [dict get $result sites]]
}
test width-24 {two hvt lines that each hide a break, flanked by lvt chain ends: four windows} -body {
    windows_total [inverters 6 2]
} -result {0 {0 2} 4 4.763 11}
test width-25 {an svt nfet ends one chain at its odd net: three windows} -body {
    set flanked [inverters 6 2]
    dict set flanked devices M1 type nfet_01v8
    windows_total $flanked
} -result {0 {0 2} 3 4.744 11}

# Four inverters, 2 chains, one break hidden by one hvt line: 5 x 0.27 + 4 x 0.21 +
# 0.72 = 2.91 um and 2, 1 or 0 windows of 0.1031 um with 0, 1 or 2 svt chain ends.
# One svt nfet among three lvt at VGND steps in threshold (0.085); two do not.
test width-26 {one hiding hvt line: two windows, one, none} -body {
    set none [inverters 4 1]
    set one $none
    dict set one devices M1 type nfet_01v8
    set two $one
    dict set two devices M2 type nfet_01v8
    list [windows_total $none] [windows_total $one] [windows_total $two]
} -result {{0 {0 1} 2 3.116 7} {0 {0 1} 1 3.098 7} {0 {0 1} 0 2.910 7}}

# An svt nfet on a net of even degree ends no chain there
test width-27 {an svt nfet between two even nets flanks nothing} -body {
    set even [inverters 4 1]
    dict set even devices M5 [device nfet_01v8 detector VGND g5 VGND VNB]
    dict set even ports [linsert [dict get $even ports] 0 g5]
    set result [knurl::place::least_width $even]
    list [dict get $result windows]
} -result {2}

# --- Neighbours in a diffusion ------------------------------------------------

proc neighbours_of {sizing} {
    set result [knurl::place::least_width $sizing]
    return [list [dict get $result neighbours_um] [dict get $result total_um] [dict get $result sites]]
}

# NAND2 with one nfet of each threshold: x joins them, so they step (lvtn.3b), 0.15 +
# 0.415 - 0.48 = 0.085: 1.47 + 0.085 = 1.555 um.
test width-28 {an lvt and an svt nfet in series step in threshold, in either order} -body {
    set one $nand2
    dict set one devices MNB type nfet_01v8
    dict set one devices MNB role detector
    set other $nand2
    dict set other devices MNA type nfet_01v8
    dict set other devices MNA role detector
    list [neighbours_of $one] [neighbours_of $other]
} -result {{0.085 1.555 4} {0.085 1.555 4}}

# A line with no n gate to spare lets the chain break at x instead: 1.47 + 0.48 for
# the line and no step, 1.95 um.
test width-29 {a spare line with no n gate takes the step's place} -body {
    set spare $nand2
    dict set spare devices MNB type nfet_01v8
    dict set spare devices MNB role detector
    dict set spare devices MQ [device pfet_01v8 main Y C VPWR VPB]
    dict set spare ports {A B C Y VPWR VGND VPB VNB}
    neighbours_of $spare
} -result {0.000 1.950 5}

# A step in width over an uncontacted node needs 0.325 (poly.7, poly.4). Beside an
# L 0.15 gate it costs nothing up to L 0.16, (0.16 + 0.15) / 2 + 0.325 = 0.48, and
# 0.005 at L 0.17.
test width-30 {a step in width beside a longer gate: none at L 0.16, 0.005 at L 0.17} -body {
    set out {}
    foreach l {0.16 0.17} {
        set step $nand2
        dict set step devices MNA w 0.51
        dict set step devices MNA l $l
        lappend out [lindex [neighbours_of $step] 0]
    }
    set out
} -result {0.000 0.005}

# Node o has two svt fingers and one lvt, an odd count. The lvt one ends the chain and
# the svt pair shares o at no cost, both orders of the dict alike. Ending it on an
# svt finger, as an lvtn.9 flank needs, leaves an svt and lvt pair: 0.085 more.
proc three_at_o {order} {
    set devices [dict create \
        S1 [device nfet_01v8 detector o g1 a VNB] \
        S2 [device nfet_01v8 detector o g2 b VNB] \
        L1 [device nfet_01v8_lvt detector o g3 c VNB]]
    if {$order eq "reversed"} {
        set devices [dict create L1 [dict get $devices L1] S2 [dict get $devices S2] S1 [dict get $devices S1]]
    }
    return [dict create cell o drive 1 ports {o g1 g2 g3 a b c VNB} devices $devices]
}
test width-31 {the least pairing at a node of three, and the flank's cost, in both orders} -body {
    set out {}
    foreach order {given reversed} {
        set sizing [three_at_o $order]
        set row [knurl::place::neighbours [knurl::place::fingers $sizing] n {}]
        lappend out [list [dict get $row um] [lmap um [dict get $row flank] {format %.3f $um}]]
    }
    set out
} -result {{0.0 {0.000 0.000 0.085}} {0.0 {0.000 0.000 0.085}}}

# Four lvt inverters and an hvt line that hides their one break, as width-26, with
# two svt nfets at o1 (S1, S2 to VGND). o1 flanks at 0.085, less than a window, and
# the other flank is a window: 7 x 0.27 + 6 x 0.21 + 0.72 + 0.085 + 0.1031 = 4.058 um.
# With S1 and S2 at L 1.0 and M1 at L 0.25 the pair at o1 costs 2 x 0.5 + 0.28 - 1.0
# - 0.21 = 0.07, as does their pair at VGND, and the flank 0.195, 0.125 more, so two
# windows are cheaper: 5 x 0.27 + 2 x 1.0 + 6 x 0.21 + 0.72 + 2 x 0.07 + 2 x 0.1031 =
# 5.676 um.
proc flanked_by_pair {long} {
    set sizing [inverters 4 1]
    dict set sizing devices S1 [device nfet_01v8 detector o1 s1 VGND VNB]
    dict set sizing devices S2 [device nfet_01v8 detector o1 s2 VGND VNB]
    dict set sizing ports [concat {s1 s2} [dict get $sizing ports]]
    if {$long} {
        dict set sizing devices S1 l 1.0
        dict set sizing devices S2 l 1.0
        dict set sizing devices M1 l 0.25
    }
    set result [knurl::place::least_width $sizing]
    return [list [dict get $result windows] [dict get $result neighbours_um] [dict get $result total_um]]
}
test width-32 {a flank that costs less than a window is taken, and one that costs more is not} -body {
    list [flanked_by_pair 0] [flanked_by_pair 1]
} -result {{1 0.085 4.058} {2 0.140 5.676}}

# Four p inverters of W 0.42 need one break, hidden by an n line. All four chain ends
# need 0.06 along x: two stand at the cell's sides, and two at the break, 0.84 + 0.15
# against the 0.96 of two pitches, 0.03. One of W 0.44 leaves 0.01, and at W 0.43
# they are still 0.03: 5 x 0.27 + 4 x 0.21 + 0.72 = 2.91, then 2.94, 2.92, 2.94 um.
proc p_inverters {w first} {
    set sizing [dict create cell pinv drive 1 devices [dict create]]
    set ports {}
    for {set k 1} {$k <= 4} {incr k} {
        dict set sizing devices P$k [device pfet_01v8 main o$k g$k VPWR VPB]
        dict set sizing devices P$k w [expr {$k == 1 ? $first : $w}]
        lappend ports o$k g$k
    }
    dict set sizing devices N1 [device nfet_01v8_lvt main o1 h VGND VNB]
    dict set sizing ports [concat $ports {h VPWR VGND VPB VNB}]
    return [lindex [neighbours_of $sizing] 1]
}
test width-33 {p chain ends of W 0.42 and 0.43 widen a hidden break, and of 0.44 less} -body {
    list [p_inverters 0.44 0.44] [p_inverters 0.42 0.42] [p_inverters 0.42 0.44] [p_inverters 0.43 0.43]
} -result {2.910 2.940 2.920 2.940}

test width-34 {a node with more ways to pair than the count allows fails} -body {
    set saved $knurl::place::pairing_states
    set knurl::place::pairing_states 10
    set code [catch {knurl::place::neighbours [knurl::place::fingers [three_at_o given]] n {}} message]
    set knurl::place::pairing_states $saved
    list $code $message
} -result {1 {knurl::place: 12 pairings of one node's fingers, more than 10}}

# A spare line with no p gate lets a break stand beside two lines, with room for
# chain ends of 0.06 along x: four p inverters of W 0.42 and two n lines, 6 x 0.27 +
# 5 x 0.21 + 0.72 = 3.39 um, against 3.42 with the ends charged.
test width-35 {a spare line widens a break, so its chain ends cost nothing} -body {
    set sizing [dict create cell pinv drive 1 devices [dict create]]
    for {set k 1} {$k <= 4} {incr k} {
        dict set sizing devices P$k [device pfet_01v8 main o$k g$k VPWR VPB]
    }
    dict set sizing devices N1 [device nfet_01v8_lvt main o1 h1 VGND VNB]
    dict set sizing devices N2 [device nfet_01v8_lvt main o2 h2 VGND VNB]
    dict set sizing ports {o1 g1 o2 g2 o3 g3 o4 g4 h1 h2 VPWR VGND VPB VNB}
    neighbours_of $sizing
} -result {0.000 3.390 8}

# An hvt pfet beside an lvt pfet of L 0.35 over Q needs 0.74 (lvtn.9): (a + 0.35) / 2
# + 0.74 - (0.27 + 0.35) / 2 - 0.21 past the pads, 0.47 at a = L 0.15 and 0.52 at
# 0.25. With no spare line an exposed break, 0.47, is cheaper than the second.
# Lines A and B: 0.27 + 0.35 + 0.21 = 0.83, ends 0.84 - 0.06 (or 0.01) = 0.78 (0.83).
proc hvt_beside_lvt {l} {
    set sizing [dict create cell step drive 1 ports {A B Q Y VPWR VGND VPB VNB} devices [dict create \
        P1 [device pfet_01v8_hvt detector Q A VPWR VPB] \
        P2 [device pfet_01v8_lvt detector Y B Q VPB] \
        N1 [device nfet_01v8 detector Y A VGND VNB] \
        N2 [device nfet_01v8 detector Y B VGND VNB]]]
    dict set sizing devices P1 l $l
    dict set sizing devices P2 l 0.35
    return [neighbours_of $sizing]
}
test width-36 {a step dearer than an exposed break is counted as the break} -body {
    list [hvt_beside_lvt 0.15] [hvt_beside_lvt 0.25]
} -result {{0.470 2.080 5} {0.470 2.130 5}}

# The next dict with the nfets at VGND spread over W 0.42 to 0.51: 24 kinds at one
# node pair as a few classes, and the count is as at its own sizes.
test width-37 {a node of many finger widths is counted} -body {
    set spread $next
    set widths {0.42 0.43 0.44 0.45 0.46 0.47 0.48 0.49 0.50 0.51}
    set k 0
    foreach name [knurl::dict::devices $next] {
        set device [knurl::dict::device $next $name]
        if {[knurl::dict::polarity [dict get $device type]] ne "n"} continue
        if {"VGND" ni [list [dict get $device d] [dict get $device s]]} continue
        lassign [dict get $device bounds w] low high
        if {$low == $high} continue
        dict set spread devices $name w [lindex $widths [expr {$k % 10}]]
        incr k
    }
    list $k [dict get [knurl::place::least_width $spread] total_um]
} -result {24 24.335}

cleanupTests
