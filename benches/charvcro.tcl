#!/usr/bin/env tclsh
# ==========================================================================
# charvcro.tcl   VCRO pair f and K/f characterisation
# ==========================================================================

# ---- arithmetic ------------------------------------------------------------

# Relative gain at the middle point from three frequencies a step dv apart
proc kf_relative {flow fmid fhigh dv} {
    if {$fmid <= 0 || $dv <= 0} {
        error "kf_relative: fmid and dv must be positive"
    }
    return [expr {($fhigh - $flow) / (2.0 * $dv) / $fmid}]
}

# Spread as (max - min) / mean, so the order of the values does not matter
proc spread {values} {
    if {[llength $values] < 2} {
        error "spread: need at least two values"
    }
    set low [lindex $values 0]
    set high $low
    set sum 0.0
    foreach value $values {
        if {$value < $low}  { set low $value }
        if {$value > $high} { set high $value }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    if {$mean == 0} {
        error "spread: mean is zero"
    }
    return [expr {($high - $low) / abs($mean)}]
}

# Quadratic term of f(vin) per volt of its linear term, from the same three points
proc curvature_relative {flow fmid fhigh dv} {
    if {$dv <= 0} {
        error "curvature_relative: dv must be positive"
    }
    if {$fhigh == $flow} {
        error "curvature_relative: no slope between the outer points"
    }
    return [expr {($fhigh - 2.0 * $fmid + $flow) / $dv / ($fhigh - $flow)}]
}

# Frequencies of both rings from one run's ring-node waveforms
proc ring_frequencies {base start stop} {
    set result {}
    foreach ring {a b} {
        lassign [measure::read_wrdata ${base}_$ring.txt] times values
        lappend result [measure::ring_frequency $times $values $start $stop]
    }
    return $result
}

# ---- settings --------------------------------------------------------------

set vdiv        0.702
set step        0.050
set start_time  1.3e-6
set stop_time   2.6e-6
set source_a    1.6e3
set source_b    14.6e3
set phase_load  16e-15
set temperatures {-40 27 85 125}
set supplies     {1.62 1.98}

# ---- deck ------------------------------------------------------------------

proc write_deck {path header temperature supply vin} {
    global source_a source_b phase_load start_time stop_time root
    set phases_a {}
    set phases_b {}
    for {set k 0} {$k < 15} {incr k} {
        lappend phases_a pa$k
        lappend phases_b pb$k
    }
    set channel [open $path w]
    puts $channel "* charvcro $temperature C $supply V vin $vin"
    puts $channel ".include $header"
    puts $channel ".temp $temperature"
    puts $channel ".param vsup=$supply"
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        puts $channel ".include $::env(SIGNOFF_NETLIST)"
    } else {
        foreach cell {vcro_cell vrail vcro_pair} {
            puts $channel ".include $root/cells/$cell.spice"
        }
    }
    puts $channel ""
    puts $channel "vdd   vdd   0 {vsup}"
    puts $channel "ven   aen   0 pulse(0 {vsup} 20n 0.2n 0.2n 1 2)"
    puts $channel "vrs   vrefs 0 1.2"
    puts $channel "rref  vrefs vref 500"
    puts $channel "vsa   sa    0 $vin"
    puts $channel "rsa   sa    vin_a $source_a"
    puts $channel "vsb   sb    0 $vin"
    puts $channel "rsb   sb    vin_b $source_b"
    puts $channel ""
    puts $channel "vmr   vro   vr    0"
    puts $channel "vmd   vdd   vddp  0"
    puts $channel "xvr   vdd 0 aen vref vro vrail"
    puts $channel "xvco  vr vddp 0 aen vin_a vin_b [join $phases_a] [join $phases_b] vcro_pair"
    foreach node [concat $phases_a $phases_b] {
        puts $channel "Cl$node $node 0 $phase_load"
    }
    puts $channel ""
    puts $channel ".save v(xvco.na0) v(xvco.nb0) v(vdd) v(vr) i(vmr) i(vmd)"
    puts $channel ".tran 1n $stop_time"
    set base [file rootname $path]
    puts $channel ".control"
    puts $channel "run"
    puts $channel "let pair = v(vr) * i(vmr) + v(vdd) * i(vmd)"
    puts $channel "meas tran power avg pair from=$start_time to=$stop_time"
    puts $channel "wrdata ${base}_a.txt v(xvco.na0)"
    puts $channel "wrdata ${base}_b.txt v(xvco.nb0)"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# ---- runs ------------------------------------------------------------------

proc run_all {jobs limit} {
    set pending $jobs
    set running {}
    while {[llength $pending] > 0 || [llength $running] > 0} {
        while {[llength $running] < $limit && [llength $pending] > 0} {
            set deck [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set base [file rootname $deck]
            file delete -force $base.log $base.rc
            file delete -force ${base}_a.txt ${base}_b.txt
            exec sh -c "ngspice -b '$deck' > '$base.log' 2>&1; echo \$? > '$base.rc'" &
            lappend running $base
        }
        after 2000
        set still {}
        foreach base $running {
            if {[file exists $base.rc]} {
                set channel [open $base.rc r]
                set code [string trim [read $channel]]
                close $channel
                if {$code eq ""} {
                    lappend still $base
                } elseif {$code != 0} {
                    puts stderr "charvcro: ngspice failed on [file tail $base] (exit $code)"
                    set ::failures 1
                }
            } else {
                lappend still $base
            }
        }
        set running $still
    }
}

# ---- main ------------------------------------------------------------------

proc main {argv} {
    global vdiv step start_time stop_time temperatures supplies root failures
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh charvcro.tcl CORNER_HEADER CORNER_NAME"
        exit 2
    }
    lassign $argv header corner
    set header [file normalize $header]
    if {![file readable $header]} {
        puts stderr "charvcro: cannot read $header"
        exit 2
    }

    # Corner supply and temperature from the header
    set corner_vdd ""
    set channel [open $header r]
    foreach line [split [read $channel] "\n"] {
        regexp -nocase {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $line -> corner_vdd
    }
    close $channel
    if {$corner_vdd eq ""} {
        puts stderr "charvcro: no .param vdd in $header"
        exit 2
    }

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build charvcro $corner]
    }
    file mkdir $work

    # One thread a run
    set init [open [file join $work .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "set ngbehavior=hsa"
    close $init
    set ::env(SPICE_USERINIT_DIR) $work

    set conditions {}
    foreach temperature $temperatures {
        lappend conditions [list $temperature $corner_vdd]
    }
    foreach supply $supplies {
        lappend conditions [list 27 $supply]
    }

    set decks {}
    foreach condition $conditions {
        lassign $condition temperature supply
        foreach offset {-1 0 1} {
            set vin [format %.4f [expr {$vdiv + $offset * $step}]]
            set deck [file join $work "t${temperature}_v${supply}_o${offset}.sp"]
            write_deck $deck $header $temperature $supply $vin
            lappend decks $deck
        }
    }

    set failures 0
    set limit 3
    if {[info exists ::env(CHARVCRO_JOBS)]} {
        set limit $::env(CHARVCRO_JOBS)
    }
    run_all $decks $limit

    # Table
    set frequencies [dict create]
    foreach condition $conditions {
        lassign $condition temperature supply
        foreach offset {-1 0 1} {
            set base [file join $work "t${temperature}_v${supply}_o${offset}"]
            if {[catch {ring_frequencies $base $start_time $stop_time} pair]} {
                puts stderr "charvcro: no frequencies at $temperature C, $supply V, offset $offset: $pair"
                set failures 1
            } else {
                dict set frequencies $temperature $supply $offset $pair
            }
        }
    }
    puts [format "%-8s %6s %5s %4s %10s %10s %10s %7s" corner temp vdd ring f_low_MHz f_mid_MHz f_high_MHz K/f_1/V]
    set gains [dict create]
    set bends [dict create]
    foreach condition $conditions {
        lassign $condition temperature supply
        foreach ring {a b} index {0 1} {
            set values {}
            foreach offset {-1 0 1} {
                if {[dict exists $frequencies $temperature $supply $offset]} {
                    lappend values [lindex [dict get $frequencies $temperature $supply $offset] $index]
                }
            }
            if {[llength $values] == 3} {
                lassign $values flow fmid fhigh
                set gain [kf_relative $flow $fmid $fhigh $step]
                set bend [curvature_relative $flow $fmid $fhigh $step]
                dict set gains $ring $temperature $supply $gain
                dict set bends $ring $temperature $supply $bend
                puts [format "%-8s %6s %5s %4s %10.4f %10.4f %10.4f %7.4f" $corner $temperature $supply $ring \
                    [expr {$flow / 1e6}] [expr {$fmid / 1e6}] [expr {$fhigh / 1e6}] $gain]
            }
        }
    }

    # Quadratic term of f(vin) per volt of its linear term
    puts ""
    puts [format "%-8s %6s %5s %9s %9s" corner temp vdd curv_a_1/V curv_b_1/V]
    foreach condition $conditions {
        lassign $condition temperature supply
        if {[dict exists $bends a $temperature $supply] && [dict exists $bends b $temperature $supply]} {
            puts [format "%-8s %6s %5s %9.4f %9.4f" $corner $temperature $supply \
                [dict get $bends a $temperature $supply] [dict get $bends b $temperature $supply]]
        }
    }

    # Pair power at VDIV, rings from VR and buffers from VDD
    puts ""
    puts [format "%-8s %6s %5s %8s" corner temp vdd pair_uW]
    foreach condition $conditions {
        lassign $condition temperature supply
        set log [file join $work "t${temperature}_v${supply}_o0.log"]
        if {[catch {
            set channel [open $log r]
            set text [read $channel]
            close $channel
            lassign [measure::require $text power] power
        } problem]} {
            puts stderr "charvcro: no power at $temperature C, $supply V: $problem"
            set failures 1
        } else {
            puts [format "%-8s %6s %5s %8.2f" $corner $temperature $supply [expr {$power * 1e6}]]
        }
    }

    # Spread over temperature and over supply
    set figures {}
    puts ""
    puts [format "%-8s %4s %22s %22s" corner ring K/f_spread_temp_% K/f_spread_supply_%]
    foreach ring {a b} {
        set over_temperature {}
        foreach temperature $temperatures {
            if {[dict exists $gains $ring $temperature $corner_vdd]} {
                lappend over_temperature [dict get $gains $ring $temperature $corner_vdd]
            }
        }
        set over_supply {}
        foreach supply $supplies {
            if {[dict exists $gains $ring 27 $supply]} {
                lappend over_supply [dict get $gains $ring 27 $supply]
            }
        }
        if {[dict exists $gains $ring 27 $corner_vdd]} {
            lappend over_supply [dict get $gains $ring 27 $corner_vdd]
        }
        if {[llength $over_temperature] == [llength $temperatures] && [llength $over_supply] == 3} {
            puts [format "%-8s %4s %22.2f %22.2f" $corner $ring \
                [expr {100 * [spread $over_temperature]}] [expr {100 * [spread $over_supply]}]]
            lappend figures \
                [format "kf_%s = %.4f" $ring [dict get $gains $ring 27 $corner_vdd]] \
                [format "kf_spread_temperature_%s = %.3f" $ring [expr {100 * [spread $over_temperature]}]] \
                [format "kf_spread_supply_%s = %.3f" $ring [expr {100 * [spread $over_supply]}]]
        } else {
            set failures 1
        }
    }

    # Figures at 27 C and the corner's supply
    puts ""
    foreach figure $figures {
        puts $figure
    }

    if {$failures} {
        exit 1
    }
}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
