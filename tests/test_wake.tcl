# ------------------------------------------------------------------
# test_wake.tcl  wake and DCO start criteria on known edges
# ------------------------------------------------------------------

source [file join $root benches lib measure.tcl]
source [file join $root benches lib wake.tcl]

# Rising crossings of a ring of the given frequency from start to stop.
proc ring_edges {frequency start stop} {
    set edges {}
    for {set time $start} {$time <= $stop} {set time [expr {$time + 1.0 / $frequency}]} {
        lappend edges $time
    }
    return $edges
}

# Crossings of a ring whose frequency rises from 70 % of final with
# time constant tau after start, integrated in 0.1 ns steps.
proc settling_edges {final tau start stop} {
    set edges {}
    set phase 0.0
    for {set n 0} {$start + $n * 1e-10 <= $stop} {incr n} {
        set time [expr {$start + $n * 1e-10}]
        set frequency [expr {$final * (1 - 0.3 * exp(-($time - $start) / $tau))}]
        set next [expr {$phase + $frequency * 1e-10}]
        if {floor($next) > floor($phase)} {
            lappend edges $time
        }
        set phase $next
    }
    return $edges
}

# Crossings of phase offset + k of a ring at frequency whose phase is
# modulated by amplitude periods at rate, found in 0.02 ns steps.
proc modulated_edges {frequency amplitude rate offset start stop} {
    set pi 3.141592653589793
    set edges {}
    set step 2e-11
    set previous [expr {$frequency * $start + $amplitude * sin(2 * $pi * $rate * $start) - $offset}]
    for {set n 1} {$start + $n * $step <= $stop} {incr n} {
        set time [expr {$start + $n * $step}]
        set phase [expr {$frequency * $time + $amplitude * sin(2 * $pi * $rate * $time) - $offset}]
        if {floor($phase) > floor($previous)} {
            set fraction [expr {(floor($phase) - $previous) / ($phase - $previous)}]
            lappend edges [expr {$time - $step + $fraction * $step}]
        }
        set previous $phase
    }
    return $edges
}

# ------------------------------------------------------------------
# Phase and reading windows
# ------------------------------------------------------------------

check phase_between_crossings {
    set edges {0 1e-6 2e-6 4e-6}
    near [measure::phase_at $edges 1.5e-6] 1.5 1e-9
    near [measure::phase_at $edges 3.0e-6] 2.5 1e-9
    fails {measure::phase_at $edges 5e-6} {*outside*}
    fails {measure::phase_at {1e-6} 1e-6} {*fewer than two*}
}

check reading_of_known_rings {
    # ring A 10 % faster than ring B reads +0.1, and the swapped pair -1/11
    set fast [ring_edges 4.4e6 0.1e-6 3e-6]
    set slow [ring_edges 4.0e6 0.12e-6 3e-6]
    set windows [measure::reading_windows [list $fast] [list $slow] 0 2.5e-6 250e-9]
    near [llength $windows] 9 0
    foreach window $windows {
        near [lindex $window 2] 0.1 1e-6
    }
    set swapped [measure::reading_windows [list $slow] [list $fast] 0 2.5e-6 250e-9]
    near [lindex $swapped end 2] [expr {-0.4 / 4.4}] 1e-6
    near [lindex $windows 0 0] 0.25e-6 1e-12
    fails {measure::reading_windows [list $fast] [list $slow] 0 2.5e-6 0} {*positive*}
    fails {measure::reading_windows {} [list $slow] 0 2.5e-6 250e-9} {*no crossing sets*}
    fails {measure::reading_windows [list $fast {1e-6}] [list $slow] 0 2.5e-6 250e-9} {*fewer than two*}
}

check phase_advance_over_sets {
    # two sets a half period apart advance alike; the mean of 1 and 2
    # periods is 1.5, and no set at all fails
    set rise {0 1e-6 2e-6 3e-6}
    set fall {0.5e-6 1.5e-6 2.5e-6 3.5e-6}
    near [measure::phase_advance [list $rise $fall] 0.6e-6 2.4e-6] 1.8 1e-9
    set double {0 0.5e-6 1e-6 1.5e-6 2e-6 2.5e-6 3e-6}
    near [measure::phase_advance [list $rise $double] 1e-6 2e-6] 1.5 1e-9
    near [measure::phase_advance [list $double $rise] 1e-6 2e-6] 1.5 1e-9
    fails {measure::phase_advance {} 1e-6 2e-6} {*no crossing sets*}
}

check reading_of_clock_modulated_ring {
    # Ring A runs 10 % faster than ring B with its phase modulated by
    # 0.004 period at the 32 MHz clock. Eight-cycle windows hold whole
    # modulation periods, so each reads 0.1 exactly; six sets of
    # crossings, a sixth of a period apart, come closer to it than one.
    set one [modulated_edges 4.4e6 0.004 32e6 0.0 0.1e-6 3e-6]
    set sets {}
    foreach offset {0.0 0.16667 0.33333 0.5 0.66667 0.83333} {
        lappend sets [modulated_edges 4.4e6 0.004 32e6 $offset 0.1e-6 3e-6]
    }
    set slow [list [ring_edges 4.0e6 0.12e-6 3e-6]]
    set single [measure::reading_windows [list $one] $slow 0 2.75e-6 250e-9]
    set several [measure::reading_windows $sets $slow 0 2.75e-6 250e-9]
    set worst_single 0.0
    foreach window $single {
        set worst_single [expr {max($worst_single, abs([lindex $window 2] - 0.1))}]
    }
    set worst_several 0.0
    foreach window $several {
        set worst_several [expr {max($worst_several, abs([lindex $window 2] - 0.1))}]
    }
    near $worst_several 0.0 1e-3
    if {$worst_several > 0.5 * $worst_single} {
        error "six sets ($worst_several) no better than one ($worst_single)"
    }
}

# ------------------------------------------------------------------
# Valid time
# ------------------------------------------------------------------

check valid_after_last_window_outside {
    set windows {}
    set k 0
    foreach value {0.5 0.2 0.11 0.1 0.1 0.1 0.1} {
        lappend windows [list [expr {$k * 0.25e-6}] [expr {($k + 1) * 0.25e-6}] $value]
        incr k
    }
    # the third window is 0.01 outside a 0.005 band
    near [measure::valid_time $windows 0.1 0.005] 0.75e-6 1e-12
    # a later glitch moves the valid time past it
    lset windows 4 2 0.094
    near [measure::valid_time $windows 0.1 0.005] 1.25e-6 1e-12
    lset windows end 2 0.2
    fails {measure::valid_time $windows 0.1 0.005} {*never settled*}
    fails {measure::valid_time $windows 0.1 0} {*positive*}
}

check valid_time_of_settling_ring {
    # ring A settles from 70 % with 200 ns; the reading is within 1e-3
    # of its final value 0.1 once 0.3 * 1.1 e^(-t/200 ns) < 1e-3 * 1.0,
    # 1.16 us after start, rounded up to the next 250 ns window
    set ring_a [settling_edges 4.4e6 200e-9 0.2e-6 4e-6]
    set ring_b [ring_edges 4.0e6 0.2e-6 4e-6]
    set windows [measure::reading_windows [list $ring_a] [list $ring_b] 0.1e-6 3.6e-6 250e-9]
    set valid [measure::valid_time $windows 0.1 1e-3]
    near $valid 1.35e-6 0.26e-6
}

# ------------------------------------------------------------------
# DCO start
# ------------------------------------------------------------------

check dco_start_of_settling_ring {
    # 8 MHz from 70 % with 100 ns: within 1 % 100 ns * ln(30) = 340 ns
    # after its start at 200 ns, to within a period
    set edges [settling_edges 8e6 100e-9 0.2e-6 2e-6]
    set started [measure::dco_start $edges 1.0e-6 1.5e-6 0.1e-6 1.5e-6 0.01]
    near $started 0.54e-6 0.13e-6
    # a reference window without edges cannot serve
    fails {measure::dco_start $edges 3e-6 4e-6 0.1e-6 1.5e-6 0.01} {*reference window*}
    fails {measure::dco_start $edges 1.0e-6 1.5e-6 5e-6 6e-6 0.01} {*no DCO period*}
}

check dco_start_of_steady_ring {
    set edges [ring_edges 8e6 0.2e-6 2e-6]
    near [measure::dco_start $edges 1.0e-6 1.5e-6 0.1e-6 1.5e-6 0.01] 0.1e-6 1e-12
}
