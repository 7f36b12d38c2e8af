# ------------------------------------------------------------------
# test_wake.tcl  wake post-processing on waveforms of known settling
# ------------------------------------------------------------------

set wake_folder [file join $root build tests wake]

# Enable at 100 ns; VBE rises to 0.75 V with a 150 ns time constant;
# the rings and the DCO start at 200 ns at 70 % of their final
# frequency and approach it with a 200 ns time constant.
proc write_wake_case {folder ring_tau} {
    file delete -force $folder
    file mkdir $folder
    set pi [expr {acos(-1)}]
    foreach {name final} {enable.txt 0 vbe.txt 0 ring_a.txt 4.0e6 ring_b.txt 3.9e6 dco.txt 8.0e6} {
        set handle [open [file join $folder $name] w]
        set phase 0.0
        for {set n 0} {$n <= 3100} {incr n} {
            set time [expr {$n * 1e-9}]
            switch $name {
                enable.txt { set value [expr {$time < 100e-9 ? 0.0 : 1.8}] }
                vbe.txt    { set value [expr {$time < 100e-9 ? 0.0 : 0.75 * (1 - exp(-($time - 100e-9) / 150e-9))}] }
                default {
                    if {$time < 200e-9} {
                        set value 0.0
                    } else {
                        set frequency [expr {$final * (1 - 0.3 * exp(-($time - 200e-9) / $ring_tau))}]
                        set phase [expr {$phase + $frequency * 1e-9}]
                        set value [expr {0.9 - 0.9 * cos(2 * $pi * $phase)}]
                    }
                }
            }
            puts $handle [format "%.6e %.6e" $time $value]
        }
        close $handle
    }
}

proc run_wake_post {folder} {
    global root
    set env_dir [list SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8]
    set output [exec env {*}$env_dir tclsh [file join $root benches wake_post.tcl] 2>@1]
    return [measure::log_values $output]
}

source [file join $root benches lib measure.tcl]

check vbe_dominates_known_answer {
    # VBE within 0.82 mV of 0.75 V: 150 ns * ln(0.75 / 0.00082) = 1.023 us
    write_wake_case $::wake_folder 200e-9
    set values [run_wake_post $::wake_folder]
    near [dict get $values valid_us] 1.023 0.02
}

check slow_rings_dominate {
    # a 400 ns ring time constant: within 1 % at 100 + 400 * ln(30) =
    # 1461 ns after enable, to within a period
    write_wake_case $::wake_folder 400e-9
    set values [run_wake_post $::wake_folder]
    near [dict get $values valid_us] 1.46 0.15
    near [dict get $values dco_start_us] 1.46 0.1
}

check missing_waveform_fails {
    write_wake_case $::wake_folder 200e-9
    file delete [file join $::wake_folder ring_b.txt]
    fails {run_wake_post $::wake_folder} {*no waveform*}
}
