# ------------------------------------------------------------------
# test_counter.tcl  known answers for the counter function post
# ------------------------------------------------------------------

source [file join $root benches counter_post.tcl]

namespace eval synth {
    variable period 31.25e-9
    variable start  10e-9
    variable cycles 24
    variable supply 1.8
}

# Digital waveform with 0.1 ns ramps centred on each transition time
proc synth::wave {initial transitions stop} {
    variable supply
    set level $initial
    set times [list 0.0]
    set values [list [expr {$level * $supply}]]
    foreach time [lsort -real $transitions] {
        lappend times [expr {$time - 0.05e-9}] [expr {$time + 0.05e-9}]
        lappend values [expr {$level * $supply}]
        set level [expr {1 - $level}]
        lappend values [expr {$level * $supply}]
    }
    lappend times $stop
    lappend values [expr {$level * $supply}]
    return [list $times $values]
}

proc synth::clock_edges {} {
    variable period
    variable start
    variable cycles
    set edges {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend edges [expr {$start + $k * $period}]
    }
    return $edges
}

# Counter outputs for phase transitions (phase starts low). q1 takes the
# phase at each rising edge (or falling edge with edge = fall), y follows
# q1 after delay_y, e rises delay_d after the phase and falls delay_q after
# q1 changes. A phase edge listed in early, just after a clock edge,
# counts at that edge.
proc synth::run {phase {options {}}} {
    variable period
    variable supply
    variable cycles
    set settings [dict merge {edge rise delay_y 0.4e-9 delay_d 0.1e-9 delay_q 0.3e-9
        early {} invert_e 0 stretch 0 hold_high 0 clamp_slip 0} $options]
    dict with settings {}

    set clocks [clock_edges]
    set stop [expr {[lindex $clocks end] + $period}]
    set clock_transitions {}
    foreach time $clocks {
        lappend clock_transitions $time [expr {$time + $period / 2}]
    }

    set samples {}
    foreach time $clocks {
        set at [expr {$edge eq "rise" ? $time : $time + $period / 2}]
        set level 0
        foreach transition $phase {
            set when $transition
            if {$transition in $early} { set when [expr {$transition - 0.1e-9}] }
            if {$when <= $at} { set level [expr {1 - $level}] }
        }
        lappend samples [list $at $level]
    }

    # q1 steps, y transitions and e transitions
    set q1_steps {}
    set q1 0
    foreach sample $samples {
        lassign $sample at level
        if {$level != $q1} {
            lappend q1_steps [expr {$at + $delay_q}]
            set q1 $level
        }
    }
    set y_transitions {}
    set previous 0
    set q 0
    set y 0
    foreach sample $samples {
        lassign $sample at level
        set now [expr {$level ^ $q}]
        if {$now != $y} {
            lappend y_transitions [expr {$at + $delay_y}]
            set y $now
        }
        set q $level
    }
    set events {}
    foreach time $phase { lappend events [list [expr {$time + $delay_d}] d] }
    foreach time $q1_steps {
        set shift [expr {$stretch ? $period : 0}]
        lappend events [list [expr {$time + $shift}] q]
    }
    set e_transitions {}
    set d 0
    set q 0
    set e $invert_e
    foreach event [lsort -real -index 0 $events] {
        lassign $event at kind
        if {$kind eq "d"} { set d [expr {1 - $d}] } else { set q [expr {1 - $q}] }
        set now [expr {($d ^ $q) ^ $invert_e}]
        if {$now != $e} {
            lappend e_transitions $at
            set e $now
        }
    }

    # hold low from 20 ns to three cycles before the end
    set release 20e-9
    set clamp [expr {[lindex $clocks end] - 3 * $period + 5e-9}]
    set hold [wave 1 [list $release $clamp] $stop]
    set y_wave [wave 0 $y_transitions $stop]
    if {$clamp_slip} {
        set y_wave [wave 0 [concat $y_transitions [list [expr {$clamp + 10e-9}]]] $stop]
    }
    return [counter::figures \
        [wave 0 $clock_transitions $stop] \
        [wave 0 $phase $stop] $y_wave [wave $invert_e $e_transitions $stop] \
        [wave 0 $phase $stop] $y_wave $hold $supply]
}

# Phase edges well inside cycles 3, 5, 7 (two) and 10
proc synth::phase {} {
    variable period
    variable start
    set edges {}
    foreach {cycle offset} {3 10e-9 5 25e-9 7 5e-9 7 20e-9 10 3e-9} {
        lappend edges [expr {$start + $cycle * $period + $offset}]
    }
    return $edges
}

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

check clean_run_has_no_errors {
    set result [synth::run [synth::phase]]
    equal [dict get $result errcnt_y_errors] 0
    equal [dict get $result dcocnt_y_errors] 0
    equal [dict get $result error_pulse_errors] 0
    equal [dict get $result function_failures] 0
    # pulses in cycles 3, 5, 7 and 10, each 0.2 ns wider than d to clock
    equal [dict get $result error_pulses] 4
    near [dict get $result error_width_error_ns] 0.2 0.01
    near [dict get $result hold_level_mv] 0.0 1e-9
}

check falling_edge_counter_fails {
    set result [synth::run [synth::phase] {edge fall}]
    if {[dict get $result errcnt_y_errors] < 2} {
        error "sampling on the falling edge gave [dict get $result errcnt_y_errors] y errors"
    }
    if {[dict get $result function_failures] == 0} { error "function passed" }
}

check error_pulse_a_cycle_long_fails {
    set result [synth::run [synth::phase] {stretch 1}]
    if {[dict get $result function_failures] == 0} { error "function passed" }
    if {[dict get $result error_width_error_ns] < 25 && [dict get $result error_pulse_errors] == 0} {
        error "stretched pulses not seen"
    }
}

check inverted_error_bit_fails {
    set result [synth::run [synth::phase] {invert_e 1}]
    if {[dict get $result error_pulse_errors] == 0} { error "inverted e not seen" }
}

check late_error_fall_measured {
    # e falls 1.3 ns after q1 instead of 0.3 ns, so widths grow by 1 ns
    set result [synth::run [synth::phase] {delay_q 1.3e-9}]
    near [dict get $result error_width_error_ns] 1.2 0.01
    if {[dict get $result function_failures] == 0} { error "function passed" }
}

check clamp_leak_fails {
    set result [synth::run [synth::phase] {clamp_slip 1}]
    near [dict get $result hold_level_mv] 1800 1
    if {[dict get $result function_failures] == 0} { error "function passed" }
}

# ------------------------------------------------------------------
# Edges at the clock
# ------------------------------------------------------------------

proc synth::near_edge {offset} {
    variable period
    variable start
    return [concat [synth::phase] [list [expr {$start + 14 * $period + $offset}]]]
}

check edge_at_clock_counts_at_either_edge {
    set phase [synth::near_edge 30e-12]
    set late [synth::run $phase]
    set early [synth::run $phase [list early [list [lindex $phase end]]]]
    foreach result [list $early $late] {
        equal [dict get $result errcnt_y_errors] 0
        equal [dict get $result error_pulse_errors] 0
    }
    near [dict get $early nearest_edge_ps] 30 1
}

check edge_just_before_clock_is_nearest {
    near [dict get [synth::run [synth::near_edge -40e-12]] nearest_edge_ps] 40 1
}

check y_a_cycle_late_fails {
    set result [synth::run [synth::near_edge 30e-12] {delay_y 40e-9}]
    if {[dict get $result errcnt_y_errors] == 0} { error "y a cycle late passed" }
}

# ------------------------------------------------------------------
# Worst pulse and bad input
# ------------------------------------------------------------------

check worst_width_in_both_orders {
    set expected {{0 10e-9} {20e-9 30e-9}}
    lassign [counter::compare_pulses {{0 10.1e-9} {20e-9 30.3e-9}} $expected] errors worst
    near $worst 0.3e-9 1e-12
    lassign [counter::compare_pulses {{0 10.3e-9} {20e-9 30.1e-9}} $expected] errors worst
    near $worst 0.3e-9 1e-12
}

check missing_and_extra_pulses_counted {
    set expected {{0 10e-9} {20e-9 30e-9}}
    equal [lindex [counter::compare_pulses {{0 10e-9}} $expected] 0] 1
    equal [lindex [counter::compare_pulses {{0 10e-9} {20e-9 30e-9} {40e-9 45e-9}} $expected] 0] 1
}

check run_without_hold_release_fails {
    set flat [list {0 1e-6} {1.8 1.8}]
    fails {counter::figures $flat $flat $flat $flat $flat $flat $flat 1.8} *hold*
}

check post_without_waveform_fails {
    set folder [file join [pwd] build nowhere]
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root benches counter_post.tcl]} message]
    if {$code == 0} { error "post returned normally without a waveform" }
    if {![string match *waveform* $message]} { error "unexpected message: $message" }
}

check post_with_garbled_waveform_fails {
    set folder [file join $root tests cases]
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root benches counter_post.tcl]} message]
    if {$code == 0} { error "post returned normally on a garbled waveform" }
    if {![string match *unparsed* $message]} { error "unexpected message: $message" }
}
