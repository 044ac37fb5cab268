# ------------------------------------------------------------------------------
# knurl/timing.tcl
# Clock-to-Q, setup, hold and energy of a flip-flop.
# ------------------------------------------------------------------------------
# Runs benches/timing.sp with the cell's own line in one ngspice session. Each probe
# is one transient re-timed with alterparam; the measures are taken in Tcl from
# the waveform that ngspice writes. Times in seconds, energies in joules, until
# the figures are printed in ps and fJ.

package require Tcl 8.6
package require knurl::spice
package require knurl::wave
package require knurl::search

namespace eval knurl::timing {
    # Bench timing, as benches/timing.sp has it
    variable tper        5e-9
    variable thigh       2.5e-9
    variable t_first     1.5e-9
    variable d_late      1.25e-9   ;# a D that meets setup changes this long after CLK falls

    # Searches: brackets of D's 50% point against the measured edge, the tolerance
    # and the most transients of one search
    variable setup_span  {-0.3e-9 2.0e-9}
    variable hold_span   {-1.0e-9 1.5e-9}
    variable tolerance   1e-12
    variable calls       30
    variable degradation 0.10      ;# setup: clock-to-Q this much above its settled value
    variable disturbance 0.10      ;# hold: Q moved by this fraction of VDD

    # Energy: settling cycles, then the measured ones
    variable settle      2
    variable measured    4

    variable vectors     {v(clk) v(d) v(q) i(vvpwr) i(vclk) i(vd)}
}

# --- Session ------------------------------------------------------------------

proc knurl::timing::start {deck dir} {
    set chan [knurl::spice::open_session $deck $dir]
    knurl::spice::step $chan {{set wr_singlescale} {set wr_vecnames} {option numdgt=10}}
    return [dict create chan $chan dir $dir]
}

# One transient with the bench's parameters set as given; returns the waveform
proc knurl::timing::transient {session parameters stop} {
    variable vectors
    set chan [dict get $session chan]
    set file [file join [dict get $session dir] wave.txt]
    file delete -force $file
    set commands {}
    dict for {name value} $parameters { lappend commands "alterparam $name=$value" }
    lappend commands reset
    # A 50 ps largest step moved clock-to-Q by under 0.3 ps against 10 ps, at a
    # quarter of the time
    lappend commands [format "tran 20p %.6g 0 50p" $stop]
    lappend commands "wrdata $file $vectors"
    knurl::spice::step $chan $commands
    return [knurl::wave::read $file]
}

# --- Probes -------------------------------------------------------------------

# The edge that the probes measure: CLK's second rising edge
proc knurl::timing::edge {} {
    variable t_first
    variable tper
    return [expr {$t_first + $tper}]
}

# D's levels before and after its step, for Q rising or falling
proc knurl::timing::levels {direction} {
    switch -- $direction {
        rise { return {0 1} }
        fall { return {1 0} }
        default { error "knurl::timing: direction must be rise or fall, not '$direction'" }
    }
}

# Clock-to-Q with D's 50% point `setup` before the edge; Q that does not follow
# within the positive phase reads as the whole phase
proc knurl::timing::clk_to_q {session direction setup vdd} {
    variable thigh
    set te [edge]
    lassign [levels $direction] first second
    set wave [transient $session [dict create d_first $first d_second $second \
        d_delay [expr {$te - $setup}] d_width 1e-6 d_period 2e-6] [expr {$te + $thigh + 0.2e-9}]]
    return [clk_to_q_of $wave $direction $vdd $te $thigh]
}

proc knurl::timing::clk_to_q_of {wave direction vdd te window} {
    set tq [knurl::wave::cross $wave v(q) [expr {$vdd / 2.0}] $direction $te [expr {$te + $window}]]
    if {$tq eq ""} { return $window }
    return [expr {$tq - $te}]
}

# How far Q moves from its old level when D's 50% point stands `hold` after the
# edge (before it where negative), in volts, up to just before the next edge
proc knurl::timing::disturbance {session direction hold vdd} {
    variable tper
    set te [edge]
    lassign [levels $direction] first second
    set stop [expr {$te + $tper - 0.4e-9}]
    set wave [transient $session [dict create d_first $first d_second $second \
        d_delay [expr {$te + $hold}] d_width 1e-6 d_period 2e-6] $stop]
    return [disturbance_of $wave [expr {$first * $vdd}] $te [expr {$stop - 0.1e-9}]]
}

proc knurl::timing::disturbance_of {wave old from to} {
    lassign [knurl::wave::extremes $wave v(q) $from $to] low high
    return [expr {max(abs($high - $old), abs($old - $low))}]
}

# --- Searches -----------------------------------------------------------------

# Setup of one direction: the least setup whose clock-to-Q is within the
# degradation of the settled value. Returns {settled setup clk_to_q_at_setup calls}.
proc knurl::timing::setup {session direction vdd} {
    variable setup_span
    variable tolerance
    variable calls
    lassign $setup_span early late
    set settled [clk_to_q $session $direction $late $vdd]
    set limit [setup_limit $settled]
    set found [knurl::search::root [list knurl::timing::setup_excess $session $direction $vdd $limit] \
        $early $late $tolerance $calls]
    set at [dict get $found below]
    return [list $settled $at [expr {[dict get $found f_below] + $limit}] [dict get $found calls]]
}

proc knurl::timing::setup_excess {session direction vdd limit setup} {
    return [expr {[clk_to_q $session $direction $setup $vdd] - $limit}]
}

# Hold of one direction: the earliest D step after the edge that leaves Q within
# the disturbance. Returns {hold calls}.
proc knurl::timing::hold {session direction vdd} {
    variable hold_span
    variable tolerance
    variable calls
    lassign $hold_span early late
    set limit [hold_limit $vdd]
    set found [knurl::search::root [list knurl::timing::hold_excess $session $direction $vdd $limit] \
        $early $late $tolerance $calls]
    return [list [dict get $found below] [dict get $found calls]]
}

proc knurl::timing::hold_excess {session direction vdd limit hold} {
    return [expr {[disturbance $session $direction $hold $vdd] - $limit}]
}

# Limits: a clock-to-Q or a movement of Q equal to its limit still passes
proc knurl::timing::setup_limit {settled} {
    variable degradation
    return [expr {(1.0 + $degradation) * $settled}]
}

proc knurl::timing::hold_limit {vdd} {
    variable disturbance
    return [expr {$disturbance * $vdd}]
}

# --- Energy -------------------------------------------------------------------

# Energy of one run over the measured cycles, per cycle: from VPWR, and into the
# CLK and D pins (the charge that each source pushes in, times VDD)
proc knurl::timing::energy {session d_parameters vdd} {
    variable t_first
    variable tper
    variable settle
    variable measured
    set from [expr {$t_first + $settle * $tper}]
    set to [expr {$from + $measured * $tper}]
    set wave [transient $session $d_parameters [expr {$to + 0.2e-9}]]
    return [energy_of $wave $vdd $from $to $measured]
}

# A source's current i(V) flows into its + node from the circuit, so the charge
# that it delivers is the integral of -i
proc knurl::timing::energy_of {wave vdd from to cycles} {
    set supply [expr {-[knurl::wave::integral $wave i(vvpwr) $from $to] * $vdd / $cycles}]
    set clock  [expr {-[knurl::wave::integral $wave i(vclk) $from $to negative] * $vdd / $cycles}]
    set data   [expr {-[knurl::wave::integral $wave i(vd) $from $to negative] * $vdd / $cycles}]
    return [dict create supply $supply clock $clock data $data]
}

# --- Figures ------------------------------------------------------------------

# The worse of two edges: the greater
proc knurl::timing::worse {a b} {
    return [expr {max($a, $b)}]
}

# Every figure of the bench, printed in ps and fJ: a dict name -> value
proc knurl::timing::measure {deck dir vdd} {
    variable tper
    variable thigh
    variable t_first
    variable d_late
    set session [start $deck $dir]
    set chan [dict get $session chan]
    try {
        set figures [dict create]
        foreach direction {rise fall} {
            lassign [setup $session $direction $vdd] settled at at_q setup_calls
            lassign [hold $session $direction $vdd] hold_at hold_calls
            dict set figures clk_to_q_${direction}_ps [ps $settled]
            dict set figures setup_${direction}_ps [ps $at]
            dict set figures objective_${direction}_ps [ps [expr {$at + $at_q}]]
            dict set figures hold_${direction}_ps [ps $hold_at]
            dict set figures transients_${direction} [expr {$setup_calls + $hold_calls + 1}]
        }
        foreach name {clk_to_q setup objective hold} {
            dict set figures ${name}_ps [worse [dict get $figures ${name}_rise_ps] [dict get $figures ${name}_fall_ps]]
        }

        # D steady at each level, and D toggling every cycle with setup met
        set steady {}
        foreach level {0 1} {
            lappend steady [energy $session [dict create d_first $level d_second $level \
                d_delay 1e-6 d_width 1e-6 d_period 2e-6] $vdd]
        }
        set toggle [energy $session [dict create d_first 0 d_second 1 \
            d_delay [expr {$t_first + $thigh + $d_late}] d_width $tper d_period [expr {2 * $tper}]] $vdd]
        set mean_supply [expr {([dict get [lindex $steady 0] supply] + [dict get [lindex $steady 1] supply]) / 2.0}]
        set mean_clock [expr {([dict get [lindex $steady 0] clock] + [dict get [lindex $steady 1] clock]) / 2.0}]
        dict set figures energy_steady_fJ [fj $mean_supply]
        dict set figures energy_switch_fJ [fj [dict get $toggle supply]]
        dict set figures energy_clk_fJ [fj $mean_clock]
        dict set figures energy_d_fJ [fj [dict get $toggle data]]
    } finally {
        knurl::spice::close_session $chan
    }
    return $figures
}

proc knurl::timing::ps {seconds} { return [format %.1f [expr {$seconds * 1e12}]] }
proc knurl::timing::fj {joules} { return [format %.2f [expr {$joules * 1e15}]] }

package provide knurl::timing 0.1
