#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# crossover.tcl  ring pair lock search around VDIV
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib wake.tcl]

set header  [spice::setting HEADER]
set netlist [spice::setting NETLIST]
set folder  [spice::setting DIR [file join $spice::root build crossover]]
file mkdir $folder
set began [clock milliseconds]

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------
set vdiv       0.702
set step       0.5e-3
set offsets    21
set source_a   1.6e3
set source_b   14.6e3
set period     31.25e-9
set jobs       2
set nodes      {0 3 6 9 12}
set samples    33

# The rings start from one edge each with aen already high, so their
# periods lie within 5e-5 of the final one from 0.26 us on, where a wake
# from aen took 1.3 us. The window of 0.8 us (3.2 periods) keeps the 21
# runs near 50 minutes at two at a time, and the fit over ten crossing
# sets a ring still resolves the ratio to a few 1e-6.
set start      0.35e-6
set stop       1.15e-6

proc bus {prefix} {
    set names {}
    for {set i 0} {$i < 15} {incr i} {
        lappend names $prefix$i
    }
    return [join $names " "]
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
proc write_deck {path vin} {
    global header netlist vdiv source_a source_b period stop nodes
    set base [file rootname $path]
    set high [expr {$period / 2 - 0.2e-9}]
    set lines [list "PIATEM crossover bench, vin_a [format %.4f $vin] V"]
    lappend lines \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$spice::root/benches/lib/bench_parts.spice\""

    # DCO unit input inverter, the load of every error output
    lappend lines \
        "" \
        ".subckt error_input e vdd vss" \
        "xp e1 e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4" \
        "xn e1 e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4" \
        ".ends error_input" \
        ""

    # chip side
    lappend lines \
        "vdd     vdd    0 {vdd}" \
        "vchip   vchip  0 {vdd}" \
        "vrefsrc vrefs  0 {vref}" \
        "rvref   vrefs  vref 500" \
        "vclk    clks   0 pulse(0 {vdd} 0 0.2n 0.2n $high $period)" \
        "rclk    clks   clk_pin 50" \
        "xbclk   clk_pin clk_in vchip 0 bench_driver" \
        "vaens   aens   0 {vdd}" \
        "xbaen   aens   aen    vchip 0 bench_driver" \
        "xbhold  vchip  hold   vchip 0 bench_driver"

    # ring inputs through the front end's source resistances
    lappend lines \
        "vsa     sa     0 $vin" \
        "rsa     sa     vin_a $source_a" \
        "vsb     sb     0 $vdiv" \
        "rsb     sb     vin_b $source_b"

    # rail, rings, clock and the rings' counters
    lappend lines \
        "xvr     vdd 0 aen vref vr vrail" \
        "xvco    vr vdd 0 aen vin_a vin_b" \
        "+ [bus pa]" \
        "+ [bus pb]" \
        "+ vcro_pair" \
        "xclk    vdd 0 aen clk_in clk clkb vcnt clkgen"
    foreach ring {a b} {
        for {set i 0} {$i < 15} {incr i} {
            lappend lines [format "xc%-4s vcnt 0 clk clkb hold %-5s %-5s %-5s errcnt" \
                $ring$i p$ring$i y$ring$i e$ring$i]
        }
    }
    lappend lines \
        "xloada  [bus ya] 0 input_load15" \
        "xloadb  [bus yb] 0 input_load15"
    foreach ring {a b} {
        for {set i 0} {$i < 15} {incr i} {
            lappend lines "xe$ring$i e$ring$i vdd 0 error_input"
        }
    }

    # One edge in each ring. Both rings start in phase and in the same
    # phase against the clock, so every step starts from the same state.
    set start_levels {}
    foreach ring {a b} {
        for {set i 0} {$i < 15} {incr i} {
            lappend start_levels "v(xvco.n$ring$i)=[expr {$i % 2 ? 0.9 : 0.0}]"
        }
    }
    lappend lines ".ic [join $start_levels]"

    # ring nodes only
    set saves {}
    foreach ring {a b} {
        foreach node $nodes {
            lappend saves v(xvco.n$ring$node)
        }
    }
    lappend lines \
        "" \
        ".save [join $saves]" \
        ".tran 1n $stop" \
        ".control" \
        "run" \
        "wrdata ${base}_a.txt [join [lrange $saves 0 [expr {[llength $nodes] - 1}]]]" \
        "wrdata ${base}_b.txt [join [lrange $saves [llength $nodes] end]]" \
        ".endc" \
        ".end"
    spice::write $path $lines
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
# Every run is a pipe to its own ngspice; the event loop starts the next
# deck as one finishes, so at most $jobs run at once.
proc launch {} {
    global queue running
    set deck [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set log [file rootname $deck].log
    file delete -force $log
    set pipe [open "|ngspice -b -o [list $log] [list $deck] 2>@1" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list finished $pipe $deck]
    incr running
}

proc finished {pipe deck} {
    global running outcome
    read $pipe
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    incr running -1
    dict set outcome $deck [list $status $message]
    set ::event done
}

proc run_decks {decks} {
    global queue running jobs outcome
    set queue $decks
    set running 0
    set outcome [dict create]
    while {$running < $jobs && [llength $queue] > 0} {
        launch
    }
    for {set k 0} {$k < [llength $decks]} {incr k} {
        vwait ::event
        while {$running < $jobs && [llength $queue] > 0} {
            launch
        }
    }
    set failures {}
    foreach deck $decks {
        set log [file rootname $deck].log
        if {![dict exists $outcome $deck]} {
            lappend failures "[file tail $deck]: no result"
            continue
        }
        lassign [dict get $outcome $deck] status message
        if {![file exists $log]} {
            lappend failures "[file tail $deck]: no log"
            continue
        }
        set handle [open $log r]
        set text [read $handle]
        close $handle
        set bad [spice::errors $text]
        if {[llength $bad] > 0} {
            lappend failures "[file tail $deck]: [lindex $bad 0]"
        } elseif {$status && ![regexp {No\. of Data Rows} $text]} {
            lappend failures "[file tail $deck]: ngspice exited with an error: $message"
        }
    }
    return $failures
}

# ------------------------------------------------------------------
# Measurement of one step
# ------------------------------------------------------------------
# Rising and falling crossings of every saved node of one ring
proc crossing_sets {path} {
    global nodes start stop
    set sets {}
    for {set pair 0} {$pair < [llength $nodes]} {incr pair} {
        lassign [measure::read_wrdata $path $pair] times values
        set level [measure::mid_level $times $values $start $stop]
        foreach direction {rise fall} {
            lappend sets [measure::crossings $times $values $level $direction]
        }
    }
    return $sets
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
set decks {}
set inputs {}
for {set k 0} {$k < $offsets} {incr k} {
    set offset [expr {($k - ($offsets - 1) / 2) * $step}]
    set vin [expr {$vdiv + $offset}]
    set deck [file join $folder [format "step%02d.sp" $k]]
    write_deck $deck $vin
    lappend decks $deck
    lappend inputs [expr {$offset * 1e3}]
}

set previous [pwd]
cd $folder
set failures [run_decks $decks]
cd $previous
if {[llength $failures] > 0} {
    foreach failure $failures {
        puts stderr "crossover: $failure"
    }
    exit 1
}

set ratios {}
set drifts {}
set frequencies {}
foreach deck $decks {
    set base [file rootname $deck]
    set sets_a [crossing_sets ${base}_a.txt]
    set sets_b [crossing_sets ${base}_b.txt]
    set fa [measure::fitted_frequency $sets_a $start $stop]
    set fb [measure::fitted_frequency $sets_b $start $stop]
    lappend frequencies [list $fa $fb]
    lappend ratios [expr {$fa / $fb - 1.0}]
    lappend drifts [measure::phase_difference_drift $sets_a $sets_b $start $stop $samples]
}

set middle [lindex $frequencies [expr {[llength $frequencies] / 2}] 1]
set cycles [expr {$middle * ($stop - $start)}]
set result [measure::lock_search $inputs $ratios $drifts $cycles]

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
set table [file join $folder crossover_table.txt]
set handle [open $table w]
puts $handle [format "%8s %12s %12s %14s %14s %12s %12s %5s" \
    offset_mV fa_MHz fb_MHz ratio residual drift_cyc spread_cyc lock]
foreach input $inputs pair $frequencies ratio $ratios drift $drifts \
        residual [dict get $result residuals] state [dict get $result states] {
    lassign $pair fa fb
    lassign $drift span spread
    puts $handle [format "%8.2f %12.6f %12.6f %14.6e %14.6e %12.5f %12.5f %5s" \
        $input [expr {$fa / 1e6}] [expr {$fb / 1e6}] $ratio $residual $span $spread $state]
}
close $handle
set handle [open $table r]
puts -nonewline [read $handle]
close $handle

puts [format "crossover window %.2f to %.2f us, threshold %.3e, scatter %.3e" \
    [expr {$start * 1e6}] [expr {$stop * 1e6}] [dict get $result threshold] [dict get $result scatter]]
puts [format "crossover run time %.1f min" [expr {([clock milliseconds] - $began) / 60000.0}]]
puts [format "crossover_lock_mv = %.2f" [dict get $result width]]
puts [format "crossover_residual_max = %.4e" [dict get $result residual_max]]
puts [format "crossover_slope = %.5f" [expr {1e3 * [dict get $result slope]}]]
