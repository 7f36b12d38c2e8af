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
    set windows [measure::reading_windows $fast $slow 0 2.5e-6 250e-9]
    near [llength $windows] 9 0
    foreach window $windows {
        near [lindex $window 2] 0.1 1e-6
    }
    set swapped [measure::reading_windows $slow $fast 0 2.5e-6 250e-9]
    near [lindex $swapped end 2] [expr {-0.4 / 4.4}] 1e-6
    near [lindex $windows 0 0] 0.25e-6 1e-12
    fails {measure::reading_windows $fast $slow 0 2.5e-6 0} {*positive*}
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
    set windows [measure::reading_windows $ring_a $ring_b 0.1e-6 3.6e-6 250e-9]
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
