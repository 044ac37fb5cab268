# ------------------------------------------------------------------------------
# tests/timing.test
# Waveform measures, the secant search and the ngspice session.
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
package require knurl::wave
package require knurl::search
package require knurl::spice
package require knurl::deck
package require knurl::timing

# A wrdata file from rows of numbers, under the names given
proc wave_file {name names rows} {
    set lines [list [join $names "  "]]
    foreach row $rows { lappend lines [join $row "  "] }
    makeFile [join $lines \n] $name
}

proc wave_of {names rows} {
    knurl::wave::read [wave_file wave.txt $names $rows]
}

# Q rising through 0.9 V between 1.0 ns and 1.2 ns, a step of 0.6 V to 1.2 V
set step [wave_of {time v(q)} {{0 0} {1e-9 0.6} {1.2e-9 1.2} {2e-9 1.8}}]

# --- Reading ------------------------------------------------------------------

test timing-1 {a waveform file reads into columns} -body {
    llength [knurl::wave::column $step v(q)]
} -result 4

test timing-2 {a value that is not a number fails} -body {
    wave_of {time v(q)} {{0 0} {1e-9 nan} {2e-9 1}}
} -returnCodes error -match glob -result {*'nan' is not a number}

test timing-3 {a row with a value missing fails} -body {
    wave_of {time v(q)} {{0 0} {1e-9} {2e-9 1}}
} -returnCodes error -match glob -result {*line 3 has 1 values for 2 names}

test timing-4 {a missing file fails} -body {
    knurl::wave::read [file join $test_tmp none.txt]
} -returnCodes error -match glob -result {*no waveform file*}

test timing-5 {time running backwards fails} -body {
    wave_of {time v(q)} {{0 0} {2e-9 1} {1e-9 1}}
} -returnCodes error -match glob -result {*time runs backwards*}

test timing-6 {a vector that the file lacks fails} -body {
    knurl::wave::column $step v(d)
} -returnCodes error -match glob -result {knurl::wave: no vector 'v(d)'*}

# --- Crossings and extremes ---------------------------------------------------

test timing-7 {a rising crossing is interpolated: 1.0 + 0.3/0.6 of 0.2 ns} -body {
    format %.4g [knurl::wave::cross $step v(q) 0.9 rise 0 3e-9]
} -result 1.1e-09

test timing-8 {a node already past the level at the window's start has no crossing} -body {
    knurl::wave::cross $step v(q) 0.9 rise 1.2e-9 3e-9
} -result {}

test timing-9 {a falling crossing of a rising node is none} -body {
    knurl::wave::cross $step v(q) 0.9 fall 0 3e-9
} -result {}

test timing-10 {extremes of a window} -body {
    knurl::wave::extremes $step v(q) 0.5e-9 1.5e-9
} -result {0.6 1.2}

test timing-11 {a window without a sample fails} -body {
    knurl::wave::extremes $step v(q) 1.3e-9 1.5e-9
} -returnCodes error -match glob -result {knurl::wave: no sample of v(q)*}

# --- Integrals ----------------------------------------------------------------

# -1 mA for 1 ns and +1 mA for 1 ns, crossing zero halfway between 1 and 2 ns
set current [wave_of {time i(v)} {{0 -1e-3} {1e-9 -1e-3} {2e-9 1e-3} {3e-9 1e-3}}]

test timing-12 {a whole integral: the two parts cancel} -body {
    expr {abs([knurl::wave::integral $current i(v) 0 3e-9]) < 1e-24}
} -result 1

test timing-13 {the negative part alone: 1 pC and the half ramp's 0.25 pC} -body {
    format %.4g [knurl::wave::integral $current i(v) 0 3e-9 negative]
} -result -1.25e-12

test timing-14 {the positive part alone, with the window's end interpolated} -body {
    format %.4g [knurl::wave::integral $current i(v) 1.5e-9 2.5e-9 positive]
} -result 7.5e-13

test timing-15 {an integral past the run's end fails} -body {
    knurl::wave::integral $current i(v) 0 4e-9
} -returnCodes error -match glob -result {*outside the run*}

# --- Search -------------------------------------------------------------------

proc cube {x} { expr {$x ** 3 - 2.0} }
proc falling_step {x} { expr {$x < 0.37 ? 1.0 : -1.0} }
proc flat {x} { return 1.0 }
proc broken {x} { return nan }

test timing-16 {the search finds the cube root of 2 within the tolerance} -body {
    set found [knurl::search::root cube 0.0 3.0 1e-6 60]
    list [expr {[dict get $found below] - 2.0 ** (1.0 / 3) <= 1e-6}] \
         [expr {abs([dict get $found above] - [dict get $found below]) <= 1e-6}] \
         [expr {[dict get $found f_below] <= 0 && [dict get $found f_above] > 0}]
} -result {1 1 1}

test timing-17 {a falling step: below is the end where f is not positive, in both orders of the ends} -body {
    set one [knurl::search::root falling_step 0.0 1.0 1e-3 40]
    set two [knurl::search::root falling_step 1.0 0.0 1e-3 40]
    list [expr {[dict get $one below] >= 0.37 && [dict get $one below] - 0.37 <= 1e-3}] \
         [expr {[dict get $two below] >= 0.37 && [dict get $two below] - 0.37 <= 1e-3}]
} -result {1 1}

test timing-18 {a bracket with no sign change fails} -body {
    knurl::search::root flat 0.0 1.0 1e-3 40
} -returnCodes error -match glob -result {knurl::search: no sign change*}

test timing-19 {a search that needs more calls than its count fails} -body {
    knurl::search::root cube 0.0 3.0 1e-9 5
} -returnCodes error -match glob -result {*not within 1e-9 after 5 calls*}

test timing-20 {a function that gives nan fails} -body {
    knurl::search::root broken 0.0 1.0 1e-3 40
} -returnCodes error -match glob -result {*gave 'nan', not a number}

# --- Figures of one run -------------------------------------------------------

test timing-21 {clock-to-Q from the edge at 0.5 ns: 0.6 ns} -body {
    format %.4g [knurl::timing::clk_to_q_of $step rise 1.8 0.5e-9 2e-9]
} -result 6e-10

test timing-22 {Q that never follows reads as the whole window} -body {
    knurl::timing::clk_to_q_of $step fall 1.8 0.5e-9 2e-9
} -result 2e-9

test timing-23 {the disturbance is the farther extreme from the old level, either way} -body {
    set low [wave_of {time v(q)} {{0 1.8} {1e-9 1.2} {2e-9 1.8}}]
    set high [wave_of {time v(q)} {{0 0} {1e-9 0.3} {2e-9 0}}]
    list [format %.3g [knurl::timing::disturbance_of $low 1.8 0 2e-9]] \
         [format %.3g [knurl::timing::disturbance_of $high 0.0 0 2e-9]]
} -result {0.6 0.3}

test timing-24 {energy by hand: 1 mA from VPWR for 4 ns at 1.8 V over 4 cycles is 1.8 pJ a cycle} -body {
    # i(vvpwr) is -1 mA (current out of the source's + node); CLK and D draw 1 mA
    # for 1 ns and give it back for 1 ns
    set run [wave_of {time i(vvpwr) i(vclk) i(vd)} {
        {0 -1e-3 -1e-3 0} {1e-9 -1e-3 -1e-3 0} {1.001e-9 -1e-3 1e-3 0} {2e-9 -1e-3 1e-3 0}
        {2.001e-9 -1e-3 0 0} {4e-9 -1e-3 0 0}}]
    set e [knurl::timing::energy_of $run 1.8 0 4e-9 4]
    list [format %.4g [dict get $e supply]] [format %.3g [dict get $e clock]] [expr {abs([dict get $e data])}]
} -result {1.8e-12 4.5e-13 0.0}

test timing-25 {the worse of two edges is the greater, in both orders} -body {
    list [knurl::timing::worse 120.5 98.0] [knurl::timing::worse 98.0 120.5]
} -result {120.5 120.5}

test timing-34 {setup: clock-to-Q at 110% of 500 ps passes, 0.1 ps more fails} -body {
    set limit [knurl::timing::setup_limit 500e-12]
    list [expr {550e-12 - $limit <= 1e-18}] [expr {550.1e-12 - $limit <= 1e-18}]
} -result {1 0}

test timing-35 {hold: Q moved by 10% of 1.8 V passes, 1 mV more fails} -body {
    set limit [knurl::timing::hold_limit 1.8]
    list [expr {0.18 - $limit <= 1e-12}] [expr {0.181 - $limit <= 1e-12}]
} -result {1 0}

proc at_limit {x} { expr {$x < 0.37 ? 1.0 : 0.0} }

test timing-36 {the search counts f = 0, a figure at its limit, on the passing side} -body {
    set found [knurl::search::root at_limit 0.0 1.0 1e-3 40]
    list [expr {[dict get $found below] >= 0.37}] [dict get $found f_below] [dict get $found f_above]
} -result {1 0.0 1.0}

# --- Session and deck ---------------------------------------------------------

set rc_deck [file join $cases timing_rc.sp]

test timing-26 {a session runs a transient and measures a known RC delay, ln 2 RC} -body {
    set dir [makeDirectory rc]
    set chan [knurl::spice::open_session $rc_deck $dir]
    knurl::spice::step $chan {{set wr_singlescale} {set wr_vecnames}}
    knurl::spice::step $chan [list {tran 1p 5n} "wrdata [file join $dir rc.txt] v(b)"]
    knurl::spice::close_session $chan
    set wave [knurl::wave::read [file join $dir rc.txt]]
    format %.3g [knurl::wave::cross $wave v(b) 0.5 rise 0 5e-9]
} -result 6.93e-10

test timing-27 {a command that ngspice refuses fails the step} -body {
    set dir [makeDirectory rc_bad]
    set chan [knurl::spice::open_session $rc_deck $dir]
    try {
        knurl::spice::step $chan {{tran 1p 5n} {wrdata x.txt v(nowhere)}}
    } finally {
        knurl::spice::close_session $chan
    }
} -returnCodes error -match glob -result {knurl::spice: ngspice failed at 'tran 1p 5n'*}

test timing-28 {a program that is not installed fails} -body {
    set knurl::spice::program ngspice_not_here
    try {
        knurl::spice::open_session $rc_deck [makeDirectory rc_none]
    } finally {
        set knurl::spice::program ngspice
    }
} -returnCodes error -result {knurl::spice: ngspice_not_here is not installed}

test timing-37 {a batch run writes its deck's output to the log} -body {
    set deck [makeFile "RC batch\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho knurl_batch_current = \$&i(V1)\n.endc\n.end" batch.sp]
    set dir [makeDirectory batch]
    knurl::spice::batch $deck $dir [file join $dir run.log]
    set f [open [file join $dir run.log]]
    set text [read $f]
    close $f
    regexp {knurl_batch_current = (\S+)} $text -> current
    format %.3g $current
} -result -0.001

test timing-38 {a batch deck that is missing fails} -body {
    knurl::spice::batch [file join $test_tmp none.sp] [makeDirectory batch_none] [file join $test_tmp none.log]
} -returnCodes error -match glob -result {knurl::spice: no deck *none.sp}

test timing-39 {a batch deck that ngspice refuses fails, naming its log} -body {
    set deck [makeFile "bad\nX1 a 0 nosuchsub\n.control\nop\n.endc\n.end" bad.sp]
    set dir [makeDirectory batch_bad]
    knurl::spice::batch $deck $dir [file join $dir run.log]
} -returnCodes error -match glob -result {knurl::spice: *bad.sp failed (log *run.log)*}

test timing-29 {a corner that the table lacks fails} -body {
    knurl::deck::header nokit
} -returnCodes error -match glob -result {*no corner 'nokit'*}

test timing-30 {a deck with a missing netlist fails} -body {
    knurl::deck::write [file join $test_tmp deck.sp] title [knurl::deck::header tt] \
        [file join $test_tmp none.spice] {}
} -returnCodes error -match glob -result {knurl::deck: no file *none.spice}

test timing-31 {the tt header loads the kit's tt section at 1.80 V and 25 C} -body {
    set lines [knurl::deck::header tt]
    list [regexp {\.lib .*/sky130A/libs.tech/combined/sky130.lib.spice tt$} [lindex $lines 1]] \
         [lindex $lines 2] [lindex $lines 3]
} -result {1 {.temp 25} {.param vdd=1.80}}

test timing-32 {a whole bench deck keeps all but its title line, after the header and netlist} -body {
    set bench [makeFile "old title\nR1 a 0 1k\n.end" bench.sp]
    set netlist [makeFile "* netlist" netlist.spice]
    set path [knurl::deck::write_bench [file join $test_tmp bench_deck.sp] "new title" {{.temp 25}} $netlist $bench]
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    list [lindex $lines 0] [lindex $lines 1] [string match {.include *netlist.spice} [lindex $lines 2]] [lrange $lines 3 end]
} -result {{new title} {.temp 25} 1 {{R1 a 0 1k} .end {}}}

test timing-33 {a bench deck without its .end fails} -body {
    set bench [makeFile "title\nR1 a 0 1k" cut.sp]
    knurl::deck::write_bench [file join $test_tmp cut_deck.sp] title {} [makeFile "* netlist" n2.spice] $bench
} -returnCodes error -match glob -result {knurl::deck: *cut.sp has no .end line}

cleanupTests
