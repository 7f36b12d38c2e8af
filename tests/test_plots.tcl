# ------------------------------------------------------------------
# test_plots.tcl  the plot generator's readers of run logs
# ------------------------------------------------------------------

source [file join $root scripts plots.tcl]

proc case_text {name} {
    global root
    return [plots::read_text [file join $root tests cases $name]]
}

check plots_trim_errors_read {
    set errors [plots::trim_errors [case_text sensor_log_tt.txt]]
    near [dict get $errors -40] -3.058 1e-12
    near [dict get $errors 125] -1.019 1e-12
    equal [dict size $errors] 5
}

check plots_trim_errors_missing_temperature_fails {
    set text [string map {"error after trim at    0 C: -2.247 C" ""} [case_text sensor_log_tt.txt]]
    fails {plots::trim_errors $text} {*at 0 C*}
}

check plots_trim_errors_garbled_fails {
    set text [string map {"-2.247 C" "-2.2x7 C"} [case_text sensor_log_tt.txt]]
    fails {plots::trim_errors $text} *unparsed*
}

check plots_ring_rows_at_nominal_supply {
    set rows [plots::ring_rows [case_text charvcro_table_tt.txt]]
    equal [llength $rows] 8
    equal [lindex $rows 0] {-40 a 4.9179 0.5600}
}

check plots_ring_rows_missing_ring_fails {
    set text [string map {"tt           85   1.8    b" "tt           85   1.9    b"} [case_text charvcro_table_tt.txt]]
    fails {plots::ring_rows $text} {*ring b at 85 C*}
}

check plots_missing_log_fails {
    fails {plots::read_text /nonexistent/command.log} {*no log*}
}
