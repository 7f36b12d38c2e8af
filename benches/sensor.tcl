#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# sensor.tcl  reading error after trim and supply shift
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib core.tcl]

set header  [spice::setting HEADER]
set netlist [spice::setting NETLIST]
set folder  [spice::setting DIR [file join $spice::root build sensor]]
set corner  [spice::setting CORNER tt]
set supply  [spice::setting VDD 1.8]
file mkdir $folder

# Readings are taken after the 1.2 us wake, over 1.3 us. The ring nodes
# give the same reading over 1.6 to 3.1 us within 5e-5 (sensor bench at
# the three corners, schematic), and the shorter run keeps a corner near
# ten minutes.
set start 1.3e-6
set stop  2.6e-6

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
proc sensor_deck {path temperature volts} {
    global header netlist start stop
    set lines [list "PIATEM sensor bench at $temperature C and $volts V"]
    lappend lines \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$spice::root/benches/lib/bench_parts.spice\"" \
        ".temp $temperature" \
        ".param vdd=$volts"
    lappend lines {*}[spice::chip_side]

    # Each phase is loaded by its counter's input gates rather than the
    # clocked counter, so that seven runs a corner stay within minutes.
    # The converter bench runs the whole core with the counters clocked.
    lappend lines \
        "vaens   aens   0 pwl(0 0 20n 0 20.2n {vdd})" \
        "xaen    aens   aen    vchip 0 bench_driver"

    # ring signal path, with ammeters on the ring inputs and block supplies
    lappend lines \
        "vma     vbe  vin_a 0" \
        "vmb     vdiv vin_b 0" \
        "vsfe    vdd  vdd_frontend  0" \
        "vsvr    vdd  vdd_vrail     0" \
        "vsvco   vdd  vdd_vcro_pair 0" \
        "vrfe    vref vref_frontend 0" \
        "vrvr    vref vref_vrail    0"
    lappend lines {*}[core::leaves [core::separate vdd] [core::separate vref referenced] 0 {vin_a vin_b} 0]
    lappend lines \
        "xloada  [core::bus pa] vchip 0 counter_inputs15" \
        "xloadb  [core::bus pb] vchip 0 counter_inputs15"

    lappend lines \
        ".save v(vbe) v(vdiv) v(vr) v(vref) v(xvco.na0) v(xvco.nb0) i(vma) i(vmb)" \
        ".save i(vsfe) i(vsvr) i(vsvco) i(vrfe) i(vrvr)" \
        ".tran 1n $stop" \
        ".control" \
        "run" \
        "meas tran vbe  avg v(vbe)  from=$start to=$stop" \
        "meas tran vdiv avg v(vdiv) from=$start to=$stop" \
        "meas tran ia   avg i(vma)  from=$start to=$stop" \
        "meas tran ib   avg i(vmb)  from=$start to=$stop" \
        "meas tran vr   avg v(vr)   from=$start to=$stop" \
        "meas tran vref avg v(vref) from=$start to=$stop" \
        "meas tran sfe  avg i(vsfe)  from=$start to=$stop" \
        "meas tran svr  avg i(vsvr)  from=$start to=$stop" \
        "meas tran svco avg i(vsvco) from=$start to=$stop" \
        "meas tran rfe  avg i(vrfe)  from=$start to=$stop" \
        "meas tran rvr  avg i(vrvr)  from=$start to=$stop" \
        "wrdata ring_a.txt v(xvco.na0)" \
        "wrdata ring_b.txt v(xvco.nb0)" \
        ".endc" \
        ".end"
    spice::write $path $lines
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
# Runs go in parallel, one ngspice thread each, at most SENSOR_JOBS at a
# time (3 unless set).
set jobs [expr {[info exists ::env(SENSOR_JOBS)] ? $::env(SENSOR_JOBS) : 3}]

proc run_name {temperature volts} {
    return [format "t%s_v%s" $temperature $volts]
}

proc sensor_start {temperature volts} {
    global folder
    set run [file join $folder [run_name $temperature $volts]]
    file mkdir $run
    file delete -force [file join $run rc] [file join $run run.log]
    sensor_deck [file join $run deck.sp] $temperature $volts
    exec sh -c "cd '$run' && ngspice -b -o run.log deck.sp > ngspice.out 2>&1; echo \$? > rc" &
    return $run
}

proc finished {run} {
    set path [file join $run rc]
    if {![file exists $path]} {
        return 0
    }
    set channel [open $path r]
    set code [string trim [read $channel]]
    close $channel
    return [expr {$code ne ""}]
}

# Results of one finished run, as a dict
proc sensor_result {run volts} {
    global start stop
    set name [file tail $run]
    set channel [open [file join $run rc] r]
    set code [string trim [read $channel]]
    close $channel
    set log [file join $run run.log]
    if {![file exists $log]} {
        error "$name: ngspice wrote no log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set bad [spice::errors $text]
    if {[llength $bad] > 0} {
        error "$name: ngspice failed: [lindex $bad 0]"
    }
    if {$code != 0 && ![string match "*Simulation executed*" $text] && ![regexp {No\. of Data Rows} $text]} {
        error "$name: ngspice exited with code $code"
    }

    lassign [measure::require $text {vbe vdiv ia ib vr vref sfe svr svco rfe rvr}] vbe vdiv ia ib vr reference sfe svr svco rfe rvr
    set result [dict create vbe $vbe vdiv $vdiv ia $ia ib $ib vr $vr]

    # block power from VDD and VREF
    dict set result pfe  [expr {$volts * $sfe + $reference * $rfe}]
    dict set result pvr  [expr {$volts * $svr + $reference * $rvr}]
    dict set result pvco [expr {$volts * $svco}]

    foreach ring {a b} {
        lassign [measure::read_wrdata [file join $run ring_$ring.txt]] times values
        if {[catch {measure::ring_frequency $times $values $start $stop} frequency]} {
            error "$name: ring [string toupper $ring]: $frequency"
        }
        dict set result f$ring $frequency
    }
    dict set result r [measure::reading [dict get $result fa] [dict get $result fb]]
    return $result
}

set temperatures {-40 0 27 85 125}
set conditions {}
foreach temperature $temperatures {
    lappend conditions [list $temperature $supply]
}
foreach volts [lsort -unique -real [list 1.62 $supply 1.98]] {
    if {$volts != $supply} {
        lappend conditions [list 27 $volts]
    }
}

# Polls are counted, two seconds apart, up to the bench's own limit
set pending $conditions
set running {}
set results [dict create]
set failures {}
for {set poll 0} {$poll < 3600 && ([llength $pending] > 0 || [llength $running] > 0)} {incr poll} {
    while {[llength $running] < $jobs && [llength $pending] > 0} {
        set pending [lassign $pending condition]
        lappend running [list $condition [sensor_start {*}$condition]]
    }
    after 2000
    set still {}
    foreach entry $running {
        lassign $entry condition run
        if {![finished $run]} {
            lappend still $entry
            continue
        }
        lassign $condition temperature volts
        if {[catch {sensor_result $run $volts} result]} {
            lappend failures $result
        } else {
            dict set results $temperature,$volts $result
        }
    }
    set running $still
}
if {[llength $pending] > 0 || [llength $running] > 0} {
    puts stderr "sensor: runs did not finish within the bench's poll limit"
    exit 1
}
if {[llength $failures] > 0} {
    foreach failure $failures {
        puts stderr "sensor: $failure"
    }
    exit 1
}

set readings [dict create]
foreach temperature $temperatures {
    dict set readings $temperature [dict get $results $temperature,$supply r]
}
set supply_readings {}
foreach volts [lsort -unique -real [list 1.62 $supply 1.98]] {
    lappend supply_readings [dict get $results 27,$volts r]
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
puts [format "%-8s %7s %6s %9s %9s %9s %10s %10s %10s %9s %9s %7s %7s %7s" \
    corner temp_C vdd_V vbe_V vdiv_V vr_V fa_MHz fb_MHz reading ia_nA ib_nA pfe_uW pvr_uW pvco_uW]
foreach condition $conditions {
    lassign $condition temperature volts
    set result [dict get $results $temperature,$volts]
    dict with result {
        puts [format "%-8s %7s %6.2f %9.5f %9.5f %9.5f %10.5f %10.5f %10.6f %9.2f %9.2f %7.2f %7.2f %7.2f" \
            $corner $temperature $volts $vbe $vdiv $vr [expr {$fa / 1e6}] [expr {$fb / 1e6}] \
            $r [expr {$ia * 1e9}] [expr {$ib * 1e9}] [expr {$pfe * 1e6}] [expr {$pvr * 1e6}] [expr {$pvco * 1e6}]]
    }
}

set line [measure::trim_line $readings]
set errors [measure::trim_errors $readings]
foreach temperature $temperatures {
    puts [format "error after trim at %4s C: %+.3f C" $temperature [dict get $errors $temperature]]
}
# reading against the input difference, quadratic over linear term
set differences {}
set values {}
foreach temperature $temperatures {
    set result [dict get $results $temperature,$supply]
    lappend differences [expr {[dict get $result vbe] - [dict get $result vdiv]}]
    lappend values [dict get $result r]
}
lassign [measure::quadratic_fit $differences $values] offset linear quadratic
puts [format "reading fit: K/f %.4f per volt, curvature %+.4f per volt of the linear term" \
    $linear [expr {$quadratic / $linear}]]
puts [format "error_max_c = %.4f" [measure::worst [dict values $errors]]]
puts [format "supply_shift_c = %.4f" [measure::supply_shift $line $supply_readings]]
