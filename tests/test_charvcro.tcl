# ------------------------------------------------------------------
# test_charvcro.tcl  known answers for the K/f characterisation
# ------------------------------------------------------------------

source [file join $root benches charvcro.tcl]

check kf_of_one_per_volt {
    # f = f0 (1 + k dv) with k = 1 per volt
    near [kf_relative 3.8e6 4.0e6 4.2e6 0.05] 1.0 1e-9
}

check kf_swapped_edges_change_sign {
    near [kf_relative 4.2e6 4.0e6 3.8e6 0.05] -1.0 1e-9
}

check kf_step_of_twice_halves {
    near [kf_relative 3.8e6 4.0e6 4.2e6 0.1] 0.5 1e-9
}

check spread_any_order {
    near [spread {1.0 1.02 0.98}] 0.04 1e-9
    near [spread {0.98 1.0 1.02}] 0.04 1e-9
    near [spread {1.02 0.98 1.0}] 0.04 1e-9
}

check curvature_of_known_quadratic {
    # f = f0 (1 + x + 0.2 x^2) at x = -0.05, 0, 0.05: 0.2 per volt
    set flow  [expr {4e6 * (1 - 0.05 + 0.2 * 0.0025)}]
    set fhigh [expr {4e6 * (1 + 0.05 + 0.2 * 0.0025)}]
    near [curvature_relative $flow 4e6 $fhigh 0.05] 0.2 1e-9
    near [curvature_relative 3.8e6 4e6 4.2e6 0.05] 0.0 1e-9
}

check curvature_sign_follows_bend {
    # 10 kHz of bow on 200 kHz a side is 1 per volt at 50 mV steps
    near [curvature_relative 3.81e6 4e6 4.21e6 0.05] 1.0 1e-9
    near [curvature_relative 3.79e6 4e6 4.19e6 0.05] -1.0 1e-9
}

check bad_inputs_fail {
    fails {kf_relative 1 0 2 0.05}
    fails {spread {1.0}}
    fails {spread {}}
    fails {curvature_relative 4e6 4e6 4e6 0.05} *slope*
    fails {curvature_relative 3.8e6 4e6 4.2e6 0} *positive*
}

# Triangle waves between 0 and 0.9 V in wrdata's two-column form
proc write_triangle {path frequency} {
    set channel [open $path w]
    for {set n 0} {$n <= 1000} {incr n} {
        set time [expr {$n * 1e-9}]
        set phase [expr {fmod($time * $frequency, 1.0)}]
        set value [expr {$phase < 0.5 ? 1.8 * $phase : 1.8 * (1.0 - $phase)}]
        puts $channel [format " %.6e  %.6e" $time $value]
    }
    close $channel
}

check ring_frequencies_from_waveforms {
    file mkdir [file join $root build tests]
    set base [file join $root build tests charvcro_ring]
    write_triangle ${base}_a.txt 4e6
    write_triangle ${base}_b.txt 5e6
    lassign [ring_frequencies $base 0 1e-6] fa fb
    file delete ${base}_a.txt ${base}_b.txt
    near $fa 4e6 1
    near $fb 5e6 1
}

check ring_frequencies_missing_fails {
    fails {ring_frequencies /nonexistent/run 0 1e-6} {*no waveform*}
}
