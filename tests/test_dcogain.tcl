# ------------------------------------------------------------------
# test_dcogain.tcl  known answers for the DCO gain post
# ------------------------------------------------------------------

source [file join $root benches dco_gain_post.tcl]

# Sine on 0 to 0.9 V whose frequency steps at the given times
proc stepped_ring {steps stop {step 1e-9}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    set phase 0.0
    for {set n 0} {$n * $step <= $stop} {incr n} {
        set time [expr {$n * $step}]
        set frequency 0
        foreach {from value} $steps {
            if {$time >= $from} { set frequency $value }
        }
        set phase [expr {$phase + 2 * $pi * $frequency * $step}]
        lappend times $time
        lappend values [expr {0.45 - 0.45 * cos($phase)}]
    }
    return [list $times $values]
}

# Bit at 1.8 V, high for width out of every period between start and stop
proc pulsed_bit {start stop width period end {step 0.25e-9}} {
    set times {}
    set values {}
    for {set n 0} {$n * $step <= $end} {incr n} {
        set time [expr {$n * $step}]
        set high 0
        if {$time >= $start && $time < $stop} {
            set high [expr {fmod($time - $start, $period) < $width}]
        }
        lappend times $time
        lappend values [expr {1.8 * $high}]
    }
    return [list $times $values]
}

proc flat {value end} {
    return [list [list 0 $end] [list $value $value]]
}

# Window frequencies in MHz: idle 8, ea 8.6, eb 7.7, pulsed ea 8.2 and
# eb 7.9 at half duty, cal 11, 23 units 12, 7 units 4
proc synthetic_run {{end 16.8e-6} {ring_end 16.8e-6}} {
    set ring [stepped_ring {
        0       4e6
        0.6e-6  8e6
        2.1e-6  8.6e6
        3.2e-6  7.7e6
        4.3e-6  8.2e6
        7.6e-6  7.9e6
        10.9e-6 11e6
        12.0e-6 12e6
        13.1e-6 4e6
    } $ring_end]
    set bit_a [pulsed_bit 4.3e-6 7.6e-6 15.625e-9 31.25e-9 $end]
    set bit_b [pulsed_bit 7.6e-6 10.9e-6 15.625e-9 31.25e-9 $end]
    return [dcogain::figures $ring $bit_a $bit_b [flat 10e-6 $end] \
        [flat 0.9 $end] [flat 1.6 $end] 1.8]
}

# ------------------------------------------------------------------
# Duty and pulsed gain
# ------------------------------------------------------------------

check duty_of_quarter_pulses {
    lassign [pulsed_bit 0 1e-6 7.8125e-9 31.25e-9 1e-6] times values
    near [measure::duty $times $values 0.9 0.1e-6 [expr {0.1e-6 + 16 * 31.25e-9}]] 0.25 0.01
}

check duty_is_high_share_not_low {
    near [measure::duty {0 1 2 3 4} {0 0 1 1 1} 0.5 0 4] 0.625 1e-12
    near [measure::duty {0 1 2 3 4} {1 1 0 0 0} 0.5 0 4] 0.375 1e-12
}

check duty_outside_waveform_fails {
    fails {measure::duty {0 1 2} {0 1 0} 0.5 0 3} *outside*
}

check duty_of_garbled_lists_fails {
    fails {measure::duty {0 1 2} {0 1} 0.5 0 2} *equal*
}

check pulsed_gain_divides_by_duty {
    # 0.25 MHz at half duty is 0.46875 count a unit-cycle, twice the static
    near [measure::pulsed_gain 8e6 8.25e6 0.5] 0.46875 1e-9
    near [measure::unit_gain 8e6 8.25e6 1] 0.234375 1e-9
}

check pulsed_gain_needs_a_duty {
    fails {measure::pulsed_gain 8e6 8.25e6 0} *duty*
    fails {measure::pulsed_gain 8e6 8.25e6 1.5} *duty*
    fails {measure::pulsed_gain 8e6 8.25e6 x} *duty*
}

# ------------------------------------------------------------------
# Figures of a whole run
# ------------------------------------------------------------------

check figures_of_synthetic_run {
    set ::synthetic [synthetic_run]
}

check figures_idle_and_range {
    near [dict get $synthetic idle_mhz] 8.0 0.001
    near [dict get $synthetic idle_counts] 7.5 0.001
    near [dict get $synthetic f23_mhz] 12.0 0.001
    near [dict get $synthetic f7_mhz] 4.0 0.001
}

check figures_static_gains_not_swapped {
    near [dict get $synthetic gain_ea_static] 0.5625 0.001
    near [dict get $synthetic gain_eb_static] 0.28125 0.001
    near [dict get $synthetic ratio_static] 2.0 0.01
}

check figures_pulsed_gains_over_measured_duty {
    near [dict get $synthetic duty_ea] 0.5 0.01
    near [dict get $synthetic duty_eb] 0.5 0.01
    near [dict get $synthetic gain_ea_pulsed] 0.375 0.005
    near [dict get $synthetic gain_eb_pulsed] 0.1875 0.005
    near [dict get $synthetic ratio_pulsed] 2.0 0.05
}

check figures_calibration_per_unit {
    # 3 MHz over nine units, and 20 cycles of nine units
    near [dict get $synthetic gain_cal] 0.3125 0.001
    near [dict get $synthetic cal_counts] [expr {0.3125 * 9 * 20}] 0.2
}

check figures_start_power_headroom {
    # idle from 0.6 us, so the last slow period ends within one period after it
    set start [dict get $synthetic start_us]
    if {$start < 0.5 || $start > 0.7} { error "start $start us, want 0.55 to 0.7" }
    near [dict get $synthetic power_uw] 18.0 0.01
    near [dict get $synthetic headroom_v] 0.7 1e-9
}

check figures_short_run_fails {
    fails {synthetic_run 16.8e-6 12.0e-6} *
}

check bit_duty_only_over_ring_periods {
    # 4 MHz ring, first rising crossing in the window at 4.5625 us; a bit
    # high from 4.4 to 4.55 us lies wholly before it
    lassign [stepped_ring {0 4e6} 8e-6] times values
    set bit [list {0 4.4e-6 4.4001e-6 4.55e-6 4.5501e-6 8e-6} {0 0 1.8 1.8 0 0}]
    near [dcogain::bit_duty $times $values $bit ea_pulsed 1.8] 0.0 1e-9
    set high [list {0 8e-6} {1.8 1.8}]
    near [dcogain::bit_duty $times $values $high ea_pulsed 1.8] 1.0 1e-9
}

check post_without_waveform_fails {
    set folder [file join [pwd] build nowhere]
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root benches dco_gain_post.tcl]} message]
    if {$code == 0} { error "post returned normally without a waveform" }
    if {![string match *waveform* $message]} { error "unexpected message: $message" }
}
