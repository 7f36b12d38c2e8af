# ------------------------------------------------------------------
# test_crossover.tcl  known answers for the ring pair lock search
# ------------------------------------------------------------------

source [file join $root benches lib measure.tcl]
source [file join $root benches lib wake.tcl]

# Crossings of a ring at frequency over [0, stop], first one at offset
# periods, optionally with a sine phase wobble of amplitude periods.
proc ring_crossings {frequency stop {offset 0.0} {wobble 0.0} {beat 0.64e6}} {
    set pi [expr {acos(-1)}]
    set times {}
    for {set n 0} {$n < 100000} {incr n} {
        set time [expr {($n + $offset) / $frequency}]
        set time [expr {$time + $wobble / $frequency * sin(2 * $pi * $beat * $time)}]
        if {$time > $stop} break
        lappend times $time
    }
    return $times
}

# Sweep of 21 steps of 0.5 mV, ratio = slope * offset, with a fixed
# pseudo-random scatter of uniform values in +-scatter
proc sweep {slope {centre 0.0} {scatter 1e-7}} {
    set inputs {}
    set ratios {}
    set seed 12345
    for {set k -10} {$k <= 10} {incr k} {
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set noise [expr {$scatter * (2.0 * $seed / 2147483648.0 - 1.0)}]
        set x [expr {0.5 * $k}]
        lappend inputs $x
        lappend ratios [expr {$slope * ($x - $centre) + $noise}]
    }
    return [list $inputs $ratios]
}

# Phase drift that free rings show over 8 periods of ring B
proc free_drifts {ratios {cycles 8.0}} {
    return [lmap ratio $ratios {list [expr {$ratio * $cycles}] [expr {abs($ratio) * $cycles}]}]
}

# ------------------------------------------------------------------
# Frequency by fitted crossings
# ------------------------------------------------------------------

check fitted_frequency_exact {
    set sets [list [ring_crossings 4e6 3e-6] [ring_crossings 4e6 3e-6 0.3]]
    near [measure::fitted_frequency $sets 1e-6 3e-6] 4e6 1e-3
}

check fitted_frequency_not_doubled_by_both_edges {
    set rise [ring_crossings 4e6 3e-6]
    set fall [ring_crossings 4e6 3e-6 0.5]
    near [measure::fitted_frequency [list $rise $fall] 1e-6 3e-6] 4e6 1e-3
}

check fitted_frequency_averages_wobble {
    # 0.01 period of wobble moves the window's end phase by up to 1e-3 of
    # eight periods, and the fit by far less
    set sets [list [ring_crossings 4e6 3e-6 0.0 0.01] [ring_crossings 4e6 3e-6 0.25 0.01]]
    near [measure::fitted_frequency $sets 1e-6 3e-6] 4e6 [expr {4e6 * 5e-4}]
    near [measure::fitted_frequency [list [ring_crossings 4.001e6 3e-6]] 1e-6 3e-6] 4.001e6 1e-3
}

check fitted_frequency_bad_inputs_fail {
    fails {measure::fitted_frequency [list {1e-6 2e-6}] 0 3e-6} *three*
    fails {measure::fitted_frequency [list {1e-6 3e-6 2e-6 4e-6}] 0 5e-6} *order*
    fails {measure::fitted_frequency [list {1e-6 x 3e-6}] 0 5e-6} *number*
    fails {measure::fitted_frequency {} 0 5e-6} *sets*
    fails {measure::fitted_frequency [list [ring_crossings 4e6 3e-6]] 3e-6 1e-6} *window*
}

# ------------------------------------------------------------------
# Phase difference
# ------------------------------------------------------------------

check phase_drift_of_faster_ring_a {
    # ring A 1e-3 faster: 8 periods of B over 2 us gain 8e-3 of A
    set sets_a [list [ring_crossings 4.004e6 3.5e-6]]
    set sets_b [list [ring_crossings 4e6 3.5e-6 0.4]]
    lassign [measure::phase_difference_drift $sets_a $sets_b 1e-6 3e-6 17] drift spread
    near $drift 8.0e-3 2e-4
    near $spread 8.0e-3 2e-4
}

check phase_drift_sign_swaps_with_rings {
    set sets_a [list [ring_crossings 4e6 3.5e-6 0.4]]
    set sets_b [list [ring_crossings 4.004e6 3.5e-6]]
    lassign [measure::phase_difference_drift $sets_a $sets_b 1e-6 3e-6 17] drift spread
    near $drift -8.0e-3 2e-4
    near $spread 8.0e-3 2e-4
}

check phase_drift_of_locked_rings_is_zero {
    set sets_a [list [ring_crossings 4e6 3.5e-6 0.1] [ring_crossings 4e6 3.5e-6 0.6]]
    set sets_b [list [ring_crossings 4e6 3.5e-6 0.4] [ring_crossings 4e6 3.5e-6 0.9]]
    lassign [measure::phase_difference_drift $sets_a $sets_b 1e-6 3e-6 17] drift spread
    near $drift 0.0 1e-9
    near $spread 0.0 1e-9
}

check phase_drift_window_ends_on_last_crossing {
    # the window ends on a set's last crossing, where rounding of the
    # last sample time must not step past it
    set sets_a [list [ring_crossings 3.997e6 1.15e-6 0.13]]
    set sets_b [list [ring_crossings 3.9994e6 1.15e-6 0.71]]
    lassign [measure::phase_difference_drift $sets_a $sets_b 0.35e-6 1.15e-6 33] drift spread
    near $spread [expr {abs($drift)}] 1e-9
}

check phase_drift_bad_inputs_fail {
    set ring [list [ring_crossings 4e6 3.5e-6]]
    fails {measure::phase_difference_drift $ring {} 1e-6 3e-6 17} *sets*
    fails {measure::phase_difference_drift $ring $ring 1e-6 3e-6 1} *two*
    fails {measure::phase_difference_drift $ring [list {1e-6}] 1e-6 3e-6 17} "*two crossings*"
    set short [list [ring_crossings 4e6 1.5e-6]]
    fails {measure::phase_difference_drift $ring $short 1e-6 3e-6 17} *half*
}

# ------------------------------------------------------------------
# Line fit and scatter
# ------------------------------------------------------------------

check line_fit_exact {
    lassign [measure::line_fit {-1 0 1 2} {-1 1 3 5}] intercept slope
    near $intercept 1.0 1e-12
    near $slope 2.0 1e-12
    lassign [measure::line_fit {2 1 0 -1} {-3 -1 1 3}] intercept slope
    near $slope -2.0 1e-12
}

check line_fit_bad_inputs_fail {
    fails {measure::line_fit {1 2 3} {1 2}} *length*
    fails {measure::line_fit {1 2} {1 2}} *three*
    fails {measure::line_fit {1 1 1} {1 2 3}} *equal*
    fails {measure::line_fit {1 2 3} {1 oops 3}} *number*
}

check scatter_of_line_is_zero {
    near [measure::sequence_scatter {1 2 3 4 5 6 7}] 0.0 1e-12
    near [measure::sequence_scatter {1 4 9 16 25 36}] 0.0 1e-12
}

check scatter_of_alternation {
    # second differences of +-e alternate +-4e, four of each, so the
    # median is 0, every deviation 4e, and sigma = 1.4826 * 4e / sqrt 6
    set values {1e-6 -1e-6 1e-6 -1e-6 1e-6 -1e-6 1e-6 -1e-6 1e-6 -1e-6}
    near [measure::sequence_scatter $values] [expr {1.4826 * 4e-6 / sqrt(6.0)}] 1e-9
}

check scatter_needs_five {
    fails {measure::sequence_scatter {1 2 3 4}} *five*
}

# ------------------------------------------------------------------
# Lock search
# ------------------------------------------------------------------

check straight_line_has_no_lock {
    lassign [sweep 5e-4] inputs ratios
    set result [measure::lock_search $inputs $ratios [free_drifts $ratios] 8.0]
    near [dict get $result width] 0.0 1e-12
    near [dict get $result slope] 5e-4 1e-8
    near [dict get $result residual_max] 1e-7 2e-8
}

check straight_line_slope_sign {
    lassign [sweep -5e-4 0.7] inputs ratios
    set result [measure::lock_search $inputs $ratios [free_drifts $ratios] 8.0]
    near [dict get $result width] 0.0 1e-12
    near [dict get $result slope] -5e-4 1e-8
    near [dict get $result intercept] 3.5e-4 1e-7
}

check curved_line_has_no_lock {
    # 0.6 per volt of curvature on 0.5 per volt: 0.3 per volt squared
    lassign [sweep 5e-4] inputs ratios
    set ratios [lmap x $inputs ratio $ratios {expr {$ratio + 0.3e-6 * $x * $x}}]
    set result [measure::lock_search $inputs $ratios [free_drifts $ratios] 8.0]
    near [dict get $result width] 0.0 1e-12
}

# Sweep whose ratio is held at zero within half of centre (mV)
proc held_at_zero {centre half} {
    lassign [sweep 5e-4 $centre] inputs ratios
    set ratios [lmap x $inputs ratio $ratios {expr {abs($x - $centre) <= $half ? 0.0 : $ratio}}]
    return [measure::lock_search $inputs $ratios [free_drifts $ratios] 8.0]
}

check flat_interval_width {
    # ratio held at zero over -1 to +1 mV: five steps of 0.5 mV
    set result [held_at_zero 0.0 1.0]
    near [dict get $result width] 2.5 1e-9
    equal [lrange [dict get $result states] 7 13] {F L L I L L F}
}

check flat_interval_off_centre {
    # crossover at +2 mV, ratio held at zero over 1 to 3 mV
    set result [held_at_zero 2.0 1.0]
    near [dict get $result width] 2.5 1e-9
}

check wide_flat_interval_width {
    # ratio held at zero over -2.5 to +2.5 mV: eleven steps
    set result [held_at_zero 0.0 2.5]
    near [dict get $result width] 5.5 1e-9
    near [dict get $result residual_max] [expr {[dict get $result slope] * 2.5 - [dict get $result intercept]}] 1e-5
}

check bent_sweep_keeps_half_the_steps {
    # a sweep that bends hard everywhere still gives a line and a result
    lassign [sweep 5e-4] inputs ratios
    set ratios [lmap x $inputs ratio $ratios {expr {$ratio + 2e-5 * $x * $x * $x}}]
    set result [measure::lock_search $inputs $ratios [free_drifts $ratios] 8.0]
    if {[dict get $result slope] <= 0} {
        error "slope [dict get $result slope] lost its sign"
    }
}

check lock_both_orders {
    lassign [sweep 5e-4] inputs ratios
    set ratios [lmap x $inputs ratio $ratios {expr {abs($x) <= 1.0 ? 0.0 : $ratio}}]
    set forward [measure::lock_search $inputs $ratios [free_drifts $ratios] 8.0]
    set backward [measure::lock_search [lreverse $inputs] [lreverse $ratios] \
        [lreverse [free_drifts $ratios]] 8.0]
    near [dict get $backward width] [dict get $forward width] 1e-12
    near [dict get $backward residual_max] [dict get $forward residual_max] 1e-15
    near [dict get $backward slope] [dict get $forward slope] 1e-15
    equal [dict get $backward states] [lreverse [dict get $forward states]]
}

check residual_max_picks_largest_either_sign {
    lassign [sweep 5e-4 0.0 0.0] inputs ratios
    lset ratios 3 [expr {[lindex $ratios 3] + 2e-5}]
    lset ratios 17 [expr {[lindex $ratios 17] - 3e-5}]
    set first [measure::lock_search $inputs $ratios [free_drifts $ratios] 8.0]
    lset ratios 3 [expr {[lindex $ratios 3] - 5e-5}]
    lset ratios 17 [expr {[lindex $ratios 17] + 5e-5}]
    set second [measure::lock_search $inputs $ratios [free_drifts $ratios] 8.0]
    near [dict get $first residual_max] [dict get $second residual_max] 1e-7
    near [dict get $first residual_max] 3e-5 5e-6
}

check departure_away_from_zero_is_not_lock {
    # a step pushed away from zero is a fault of another kind, not a lock
    lassign [sweep 5e-4] inputs ratios
    lset ratios 14 [expr {[lindex $ratios 14] + 5e-4}]
    set result [measure::lock_search $inputs $ratios [free_drifts $ratios] 8.0]
    near [dict get $result width] 0.0 1e-12
}

check constant_phase_is_lock {
    # ratios follow the line but the phase stays put at two steps
    lassign [sweep 5e-4] inputs ratios
    set drifts [free_drifts $ratios]
    lset drifts 12 {0.0 0.0}
    lset drifts 13 {0.0 0.0}
    set result [measure::lock_search $inputs $ratios $drifts 8.0]
    near [dict get $result width] 1.0 1e-9
}

check lock_search_bad_inputs_fail {
    lassign [sweep 5e-4] inputs ratios
    set drifts [free_drifts $ratios]
    fails {measure::lock_search $inputs [lrange $ratios 1 end] $drifts 8.0} *length*
    fails {measure::lock_search [lrange $inputs 0 3] [lrange $ratios 0 3] [lrange $drifts 0 3] 8.0} *five*
    set garbled [lreplace $ratios 5 5 nan?]
    fails {measure::lock_search $inputs $garbled $drifts 8.0} *number*
    fails {measure::lock_search $inputs $ratios [lreplace $drifts 2 2 {0.1}] 8.0} *pair*
    fails {measure::lock_search $inputs $ratios [lreplace $drifts 2 2 {0.1 x}] 8.0} *number*
    fails {measure::lock_search $inputs $ratios $drifts 0} *positive*
    fails {measure::lock_search [lreplace $inputs 4 4 -2.9] $ratios $drifts 8.0} *spaced*
    fails {measure::lock_search [lreplace $inputs 1 1 -5.0] $ratios $drifts 8.0} *differ*
}
