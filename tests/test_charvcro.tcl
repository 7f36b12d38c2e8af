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

check frequency_from_span {
    near [frequency 3e-6 12] 4e6 1e-3
}

check bad_inputs_fail {
    fails {kf_relative 1 0 2 0.05}
    fails {spread {1.0}}
    fails {spread {}}
    fails {frequency -1 12}
}

check failed_measure_is_left_out {
    set path [file join $root tests cases charvcro_measures.log]
    set measures [read_measures $path]
    if {![dict exists $measures span_a] || [dict exists $measures span_b]} {
        error "read $measures"
    }
    near [dict get $measures span_a] 3e-6 1e-15
}
