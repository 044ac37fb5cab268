# ------------------------------------------------------------------------------
# tests/keeper.test
# Keeper bench figures from raw measures.
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
source [file join $knurl_root benches rdff1_keeper.tcl]

set pass_text [rdff1_keeper::read_log [file join $cases keeper_pass.txt]]
set pass [rdff1_keeper::parse $pass_text]

# The passing case with some measures of cycles or stopped runs replaced
proc with_cycle {data indices args} {
    foreach index $indices {
        foreach {name value} $args {
            dict set data cycles $index $name $value
        }
    }
    return $data
}
proc with_stop {data level d args} {
    foreach {name value} $args {
        dict set data stops [list $level $d] $name $value
    }
    return $data
}

proc figure {data name} {
    format %.5f [dict get [rdff1_keeper::figures $data] $name]
}

# The passing text with one raw line's words after a prefix replaced
proc edited {prefix rest} {
    regsub -line "^rawkeep $prefix .*\$" $::pass_text "rawkeep $prefix $rest"
}

# --- Passing run --------------------------------------------------------------

test keeper-1 {a passing run gives every figure} -body {
    set figures [rdff1_keeper::figures $pass]
    lmap name [dict keys $figures] {format "%s %.4g" $name [dict get $figures $name]}
} -result {{keeper_cycles 200} {keeper_hold_us 1200} {en_run_min_frac 0.6112}}

# --- Thresholds ---------------------------------------------------------------

# VDD is 1.6 V: 90% is 1.44 V and 10% is 0.16 V.
test keeper-2 {en at the first cycle's end just under and just over 90% of VDD} -body {
    list [figure [with_cycle $pass 1 en_end 1.4399] keeper_cycles] \
         [figure [with_cycle $pass 1 en_end 1.4401] keeper_cycles]
} -result {0.00000 200.00000}
test keeper-3 {ERROR at the first cycle's end just over and just under 10% of VDD} -body {
    list [figure [with_cycle $pass 1 error_end 0.1601] keeper_cycles] \
         [figure [with_cycle $pass 1 error_end 0.1599] keeper_cycles]
} -result {0.00000 200.00000}
test keeper-4 {only the cycle's end counts, not how low en went within it} -body {
    figure [with_cycle $pass 8 en_min 0.0 error_max 1.6] keeper_cycles
} -result 200.00000

# --- A break in the run -------------------------------------------------------

test keeper-5 {the count stops at the first bad cycle, not the total of good ones} -body {
    list [figure [with_cycle $pass 57 en_end 1.2] keeper_cycles] \
         [figure [with_cycle $pass {57 150} error_end 1.5] keeper_cycles] \
         [figure [with_cycle $pass 200 en_end 1.2] keeper_cycles]
} -result {56.00000 56.00000 199.00000}

# --- Stopped clock ------------------------------------------------------------

test keeper-6 {a node that never falls holds for the run's length} -body {
    set longer $pass
    foreach key {{1 0} {1 1} {0 0} {0 1}} {
        set longer [with_stop $longer {*}$key span 0.0012004]
    }
    figure $longer keeper_hold_us
} -result 1200.40000
test keeper-7 {a fall just under and just over 1000 us} -body {
    list [figure [with_stop $pass 0 1 fell 1 t_fall 0.000999999] keeper_hold_us] \
         [figure [with_stop $pass 0 1 fell 1 t_fall 0.001000001] keeper_hold_us]
} -result {999.99900 1000.00100}
test keeper-8 {the lower of the two clock phases, in both orders} -body {
    set high_first [with_stop [with_stop $pass 1 1 fell 1 t_fall 0.0004] 0 0 fell 1 t_fall 0.0007]
    set low_first [with_stop [with_stop $pass 1 1 fell 1 t_fall 0.0007] 0 0 fell 1 t_fall 0.0004]
    list [figure $high_first keeper_hold_us] [figure $low_first keeper_hold_us]
} -result {400.00000 400.00000}
test keeper-9 {a fall flag of 0 ignores the fall time} -body {
    figure [with_stop $pass 1 0 fell 0 t_fall 0.0001] keeper_hold_us
} -result 1200.00000

# --- Faults that must fail ----------------------------------------------------

test keeper-10 {a missing cycle fails} -body {
    rdff1_keeper::parse [regsub -line {^rawkeep cycle 117 .*\n} $pass_text {}]
} -returnCodes error -result {cycle 117 missing}
test keeper-11 {a garbled value fails} -body {
    rdff1_keeper::parse [edited {cycle 42} {en_end 1.59.2 error_end 6E-05 en_min 0.96 error_max 0.03}]
} -returnCodes error -result {cycle 42, en_end: '1.59.2' is not a number}
test keeper-12 {nan is never a number} -body {
    rdff1_keeper::parse [edited {stop clk 0 d 0} {fell 0 t_fall nan span 0.0012 en_min 1.6 error_max 0}]
} -returnCodes error -result {stopped run, clock low, D 0, t_fall: 'nan' is not a number}
test keeper-13 {a missing measure fails} -body {
    rdff1_keeper::parse [edited {cycle 9} {en_end 1.59 en_min 0.96 error_max 0.03}]
} -returnCodes error -result {cycle 9: measure 'error_end' missing}
test keeper-14 {a measure without a value fails} -body {
    rdff1_keeper::parse [edited {cycle 9} {en_end 1.59 error_end 6E-05 en_min 0.96 error_max}]
} -returnCodes error -result {cycle 9: odd number of words, a name has no value}
test keeper-15 {a missing stopped run fails} -body {
    rdff1_keeper::parse [regsub -line {^rawkeep stop clk 0 d 1 .*\n} $pass_text {}]
} -returnCodes error -result {stopped run, clock low, D 1 missing}
test keeper-16 {a cycle twice fails} -body {
    rdff1_keeper::parse [regsub -line {^(rawkeep cycle 5 .*\n)} $pass_text {\1\1}]
} -returnCodes error -result {cycle 5 twice}
test keeper-17 {a run cut short fails} -body {
    rdff1_keeper::parse [rdff1_keeper::read_log [file join $cases keeper_cut.txt]]
} -returnCodes error -result {no done line: the run did not finish}
test keeper-18 {a running clock that stopped early fails} -body {
    rdff1_keeper::parse [edited run {t_stop 1.00605E-06 t_last 5E-07 points 100}]
} -returnCodes error -result {run line: the running clock's run ended at 500 ns, short of 1006.05 ns}
test keeper-19 {a stopped run shorter than the hold span fails} -body {
    rdff1_keeper::parse [edited {stop clk 1 d 1} {fell 0 t_fall 0 span 0.0011 en_min 1.6 error_max 0}]
} -returnCodes error -result {stopped run, clock high, D 1: the run lasted 1100 us after PRE_N rose, short of 1200 us}
test keeper-20 {a window without a sample fails} -body {
    rdff1_keeper::parse [edited {cycle 30} {en_end 1001.59 error_end 6E-05 en_min 0.96 error_max 0.03}]
} -returnCodes error -match glob -result {cycle 30, en_end: 1001.59 V is outside*}
test keeper-21 {a fall flag other than 0 or 1 fails} -body {
    rdff1_keeper::parse [edited {stop clk 1 d 0} {fell 2 t_fall 0 span 0.0012 en_min 1.6 error_max 0}]
} -returnCodes error -result {stopped run, clock high, D 0, fell: flag '2' is neither 0 nor 1}
test keeper-22 {another cycle count fails} -body {
    rdff1_keeper::parse [edited vdd {1.6 cycles 100 tper 5E-09 hold_span 0.0012}]
} -returnCodes error -result {vdd line: 100 cycles, expected 200}
test keeper-23 {an unknown raw line fails} -body {
    rdff1_keeper::parse "$pass_text\nrawkeep cycles 0"
} -returnCodes error -result {unparsed line: 'rawkeep cycles 0'}

# --- Command line -------------------------------------------------------------

proc run_script {args} {
    set status [catch {exec [info nameofexecutable] [file join $::knurl_root benches rdff1_keeper.tcl] {*}$args} output]
    list $status $output
}

test keeper-24 {the script exits non-zero on a run cut short} -body {
    run_script [file join $cases keeper_cut.txt]
} -result {1 {rdff1_keeper.tcl: no done line: the run did not finish}}
test keeper-25 {the script exits non-zero on a missing log} -body {
    lindex [run_script [file join $cases no_such.txt]] 0
} -result 1
test keeper-26 {the script exits non-zero when the deck ran at another VDD} -body {
    set env(SIGNOFF_VDD) 1.8
    try {
        run_script [file join $cases keeper_pass.txt]
    } finally {
        unset env(SIGNOFF_VDD)
    }
} -result {1 {rdff1_keeper.tcl: the deck ran at 1.6 V, the corner's VDD is 1.8 V}}
test keeper-27 {the script prints every figure as name = value} -body {
    lassign [run_script [file join $cases keeper_pass.txt]] status output
    list $status [regexp -all -inline -line {^\w+ = \S+$} $output]
} -result {0 {{keeper_cycles = 200} {keeper_hold_us = 1200} {en_run_min_frac = 0.611155}}}

cleanupTests
