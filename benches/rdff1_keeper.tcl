#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# benches/rdff1_keeper.tcl
# Keeper hold figures from the bench's raw measures.
# ------------------------------------------------------------------------------
# A fault in the raw lines is an error and exit 1, never a figure.

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval rdff1_keeper {
    namespace import ::post::*
    variable count 200

    # Stopped runs: clock level and D of each, in the deck's order
    variable stops {{1 0} {1 1} {0 0} {0 1}}

    variable cycle_keys {en_end error_end en_min error_max}
    variable stop_keys  {fell t_fall span en_min error_max}
}

# --- Parsing ------------------------------------------------------------------

# A voltage outside -2 VDD to 2 VDD comes from a window that held no sample
proc rdff1_keeper::volts {text what vdd} {
    set value [number $text $what]
    if {abs($value) > 2.0 * $vdd} {
        error "$what: $value V is outside -2 VDD to 2 VDD, so its window held no sample"
    }
    return $value
}

proc rdff1_keeper::stop_name {level d} {
    return "stopped run, clock [expr {$level ? "high" : "low"}], D $d"
}

proc rdff1_keeper::parse_cycle {words vdd} {
    variable count
    variable cycle_keys
    set index [lindex $words 1]
    if {![string is integer -strict $index] || $index < 1 || $index > $count} {
        error "cycle line: index '$index' outside 1 to $count"
    }
    set what "cycle $index"
    set raw [pairs [lrange $words 2 end] $cycle_keys $what]
    set cycle [dict create]
    foreach name $cycle_keys {
        dict set cycle $name [volts [dict get $raw $name] "$what, $name" $vdd]
    }
    return [list $index $cycle]
}

proc rdff1_keeper::parse_stop {words vdd hold_span} {
    variable stops
    variable stop_keys
    lassign $words - clk_word level d_word d
    if {$clk_word ne "clk" || $d_word ne "d" || [list $level $d] ni $stops} {
        error "stop line: expected 'stop clk 0|1 d 0|1', got '[lrange $words 0 4]'"
    }
    set what [stop_name $level $d]
    set raw [pairs [lrange $words 5 end] $stop_keys $what]
    set stop [dict create fell [flag [dict get $raw fell] "$what, fell"]]
    foreach name {t_fall span} {
        dict set stop $name [number [dict get $raw $name] "$what, $name"]
    }
    foreach name {en_min error_max} {
        dict set stop $name [volts [dict get $raw $name] "$what, $name" $vdd]
    }
    dict with stop {
        if {$span < $hold_span * (1 - 1e-6)} {
            error "$what: the run lasted [format %.6g [expr {$span * 1e6}]] us after PRE_N rose, short of\
                   [format %.6g [expr {$hold_span * 1e6}]] us"
        }
        if {$fell && ($t_fall < 0 || $t_fall > $span)} {
            error "$what: fall time $t_fall s is outside the run"
        }
    }
    return [list [list $level $d] $stop]
}

# Raw lines of a run's log into a dict of vdd, hold_span, cycles (by index) and
# stops (by clock level and D)
proc rdff1_keeper::parse {text} {
    variable count
    variable stops
    set data [dict create cycles [dict create] stops [dict create]]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match rawkeep* $line]} {
            continue
        }
        set words [lrange $line 1 end]
        set kind [lindex $words 0]
        if {$kind ne "vdd" && ![dict exists $data vdd]} {
            error "$kind line before the vdd line"
        }
        switch -- $kind {
            vdd {
                if {[dict exists $data vdd]} { error "vdd line twice" }
                set head [pairs $words {vdd cycles tper hold_span} "vdd line"]
                set vdd [number [dict get $head vdd] "vdd line, vdd"]
                if {$vdd <= 0} { error "vdd line: vdd $vdd is not positive" }
                if {[dict get $head cycles] ne $count} {
                    error "vdd line: [dict get $head cycles] cycles, expected $count"
                }
                dict set data vdd $vdd
                dict set data tper [number [dict get $head tper] "vdd line, tper"]
                dict set data hold_span [number [dict get $head hold_span] "vdd line, hold_span"]
            }
            run {
                if {[dict exists $data run]} { error "run line twice" }
                set run [pairs [lrange $words 1 end] {t_stop t_last points} "run line"]
                set t_stop [number [dict get $run t_stop] "run line, t_stop"]
                set t_last [number [dict get $run t_last] "run line, t_last"]
                if {$t_last < $t_stop * (1 - 1e-9)} {
                    error [format "run line: the running clock's run ended at %.6g ns, short of %.6g ns" \
                        [expr {$t_last * 1e9}] [expr {$t_stop * 1e9}]]
                }
                dict set data run $t_last
            }
            cycle {
                lassign [parse_cycle $words [dict get $data vdd]] index cycle
                if {[dict exists $data cycles $index]} { error "cycle $index twice" }
                dict set data cycles $index $cycle
            }
            stop {
                lassign [parse_stop $words [dict get $data vdd] [dict get $data hold_span]] key stop
                if {[dict exists $data stops $key]} { error "[stop_name {*}$key] twice" }
                dict set data stops $key $stop
            }
            done {
                if {[llength $words] != 1} { error "done line garbled: '$line'" }
                dict set data done 1
            }
            default {
                error "unparsed line: '$line'"
            }
        }
    }
    foreach name {vdd run done} {
        if {![dict exists $data $name]} { error "no $name line: the run did not finish" }
    }
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $data cycles $index]} { error "cycle $index missing" }
    }
    foreach key $stops {
        if {![dict exists $data stops $key]} { error "[stop_name {*}$key] missing" }
    }
    return $data
}

# --- Judgements ---------------------------------------------------------------

# At the cycle's end en at or above 90% of VDD and ERROR at or below 10%
proc rdff1_keeper::cycle_good {cycle vdd} {
    expr {[dict get $cycle en_end] >= 0.9 * $vdd && [dict get $cycle error_end] <= 0.1 * $vdd}
}

# The stopped run's hold: the fall under 90% of VDD, or the whole run
proc rdff1_keeper::held {stop} {
    expr {[dict get $stop fell] ? [dict get $stop t_fall] : [dict get $stop span]}
}

# --- Figures ------------------------------------------------------------------

# The good cycles count from the first up to the first bad one.
proc rdff1_keeper::figures {data} {
    variable count
    variable stops
    set vdd [dict get $data vdd]
    set good 0
    while {$good < $count && [cycle_good [dict get $data cycles [expr {$good + 1}]] $vdd]} {
        incr good
    }
    set en_low 1e30
    dict for {index cycle} [dict get $data cycles] {
        set en_low [expr {min($en_low, [dict get $cycle en_min])}]
    }
    set hold 1e30
    foreach key $stops {
        set hold [expr {min($hold, [held [dict get $data stops $key]])}]
    }
    return [dict create \
        keeper_cycles    $good \
        keeper_hold_us   [expr {$hold * 1e6}] \
        en_run_min_frac  [expr {$en_low / $vdd}]]
}

# A summary for the log. No line starts with a name and '='.
proc rdff1_keeper::table {data} {
    variable count
    variable stops
    set vdd [dict get $data vdd]
    set bad {}
    set low_index 0
    set low 1e30
    set high_index 0
    set high -1e30
    for {set index 1} {$index <= $count} {incr index} {
        set cycle [dict get $data cycles $index]
        if {![cycle_good $cycle $vdd]} {
            lappend bad $index
        }
        if {[dict get $cycle en_min] < $low} {
            set low [dict get $cycle en_min]
            set low_index $index
        }
        if {[dict get $cycle error_max] > $high} {
            set high [dict get $cycle error_max]
            set high_index $index
        }
    }
    set lines [list [format "running: %d of %d cycles end with en over 90%% and ERROR under 10%% of VDD" \
        [expr {$count - [llength $bad]}] $count]]
    if {[llength $bad]} {
        set first [dict get $data cycles [lindex $bad 0]]
        lappend lines [format "running: first bad cycle %d ends with en %.3f V (%.3f of VDD), ERROR %.3f V; %d bad in all" \
            [lindex $bad 0] [dict get $first en_end] [expr {[dict get $first en_end] / $vdd}] \
            [dict get $first error_end] [llength $bad]]
    }
    lappend lines [format "running: least en %.3f V (%.3f of VDD) in cycle %d, greatest ERROR %.3f V in cycle %d" \
        $low [expr {$low / $vdd}] $low_index $high $high_index]
    foreach key $stops {
        set stop [dict get $data stops $key]
        set state [expr {[dict get $stop fell] ? "fell under 90% of VDD after" : "held for"}]
        lappend lines [format "%s: %s %.1f us, least en %.3f V, greatest ERROR %.3f V" [stop_name {*}$key] \
            $state [expr {[held $stop] * 1e6}] [dict get $stop en_min] [dict get $stop error_max]]
    }
    return [join $lines \n]
}

post::run rdff1_keeper [info script]
