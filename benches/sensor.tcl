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

# Frequencies are taken after the wake time, over 1.5 us, which holds
# at least three whole periods of the slowest ring (ss_cold at 125 C)
set start 1.6e-6
set stop  3.1e-6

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

    # ring signal path, with ammeters on the ring inputs
    lappend lines \
        "vma     vbe  vin_a 0" \
        "vmb     vdiv vin_b 0"
    lappend lines {*}[core::leaves [core::uniform vdd] [core::uniform vref referenced] 0 {vin_a vin_b} 0]
    lappend lines \
        "xloada  [core::bus pa] vchip 0 counter_inputs15" \
        "xloadb  [core::bus pb] vchip 0 counter_inputs15"

    lappend lines \
        ".save v(vbe) v(vdiv) v(xvco.na0) v(xvco.nb0) i(vma) i(vmb)" \
        ".tran 1n $stop" \
        ".control" \
        "run" \
        "meas tran vbe  avg v(vbe)  from=$start to=$stop" \
        "meas tran vdiv avg v(vdiv) from=$start to=$stop" \
        "meas tran ia   avg i(vma)  from=$start to=$stop" \
        "meas tran ib   avg i(vmb)  from=$start to=$stop" \
        "wrdata ring_a.txt v(xvco.na0)" \
        "wrdata ring_b.txt v(xvco.nb0)" \
        ".endc" \
        ".end"
    spice::write $path $lines
}

# One simulation, returning a dict of its results.
proc sensor_run {temperature volts} {
    global folder start stop
    set name [format "t%s_v%s" $temperature $volts]
    set run [file join $folder $name]
    file mkdir $run
    sensor_deck [file join $run deck.sp] $temperature $volts

    set previous [pwd]
    cd $run
    set status [catch {spice::run deck.sp run.log} text]
    cd $previous
    if {$status} {
        error "$name: $text"
    }

    lassign [measure::require $text {vbe vdiv ia ib}] vbe vdiv ia ib
    set result [dict create vbe $vbe vdiv $vdiv ia $ia ib $ib]
    foreach ring {a b} {
        lassign [measure::read_wrdata [file join $run ring_$ring.txt]] times values
        dict set result f$ring [measure::ring_frequency $times $values $start $stop]
    }
    dict set result r [measure::reading [dict get $result fa] [dict get $result fb]]
    return $result
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
set temperatures {-40 0 27 85 125}
set readings [dict create]
set results [dict create]
foreach temperature $temperatures {
    set result [sensor_run $temperature $supply]
    dict set results $temperature,$supply $result
    dict set readings $temperature [dict get $result r]
}

set supply_readings {}
foreach volts [lsort -unique -real [list 1.62 $supply 1.98]] {
    if {![dict exists $results 27,$volts]} {
        dict set results 27,$volts [sensor_run 27 $volts]
    }
    lappend supply_readings [dict get $results 27,$volts r]
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
puts [format "%-8s %7s %6s %9s %9s %10s %10s %10s %9s %9s" \
    corner temp_C vdd_V vbe_V vdiv_V fa_MHz fb_MHz reading ia_nA ib_nA]
dict for {key result} $results {
    lassign [split $key ,] temperature volts
    dict with result {
        puts [format "%-8s %7s %6.2f %9.5f %9.5f %10.5f %10.5f %10.6f %9.2f %9.2f" \
            $corner $temperature $volts $vbe $vdiv [expr {$fa / 1e6}] [expr {$fb / 1e6}] \
            $r [expr {$ia * 1e9}] [expr {$ib * 1e9}]]
    }
}

set line [measure::trim_line $readings]
set errors [measure::trim_errors $readings]
foreach temperature $temperatures {
    puts [format "error after trim at %4s C: %+.3f C" $temperature [dict get $errors $temperature]]
}
puts [format "error_max_c = %.4f" [measure::worst [dict values $errors]]]
puts [format "supply_shift_c = %.4f" [measure::supply_shift $line $supply_readings]]
