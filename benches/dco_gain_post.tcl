#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# dco_gain_post.tcl  DCO unit gains from the dco_gain run
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set supply [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.8}]

lassign [measure::read_wrdata [file join $folder dco_phase.txt]] times values
set crossings [measure::crossings $times $values [expr {$supply / 2}] rise]

# Windows of the deck, each starting 0.1 us after its bits switch
proc in_window {start stop} {
    global crossings
    return [measure::frequency $crossings $start $stop]
}
set idle   [in_window 0.9e-6 1.6e-6]
set speed1 [in_window 1.7e-6 2.4e-6]
set speed2 [in_window 2.5e-6 3.2e-6]
set slow1  [in_window 3.3e-6 4.0e-6]
set slow2  [in_window 4.1e-6 4.8e-6]
set cal    [in_window 4.9e-6 5.6e-6]

puts [format "dco_gain idle %.4f MHz, one and two speed units %.4f %.4f MHz, one and two slow units %.4f %.4f MHz, calibration %.4f MHz" \
    [expr {$idle / 1e6}] [expr {$speed1 / 1e6}] [expr {$speed2 / 1e6}] \
    [expr {$slow1 / 1e6}] [expr {$slow2 / 1e6}] [expr {$cal / 1e6}]]
puts [format "idle_mhz = %.4f" [expr {$idle / 1e6}]]
puts [format "gain_speed1 = %.4f" [measure::unit_gain $idle $speed1 1]]
puts [format "gain_speed2 = %.4f" [measure::unit_gain $idle $speed2 2]]
puts [format "gain_slow1 = %.4f" [measure::unit_gain $slow1 $idle 1]]
puts [format "gain_slow2 = %.4f" [measure::unit_gain $slow2 $idle 2]]
puts [format "gain_cal = %.4f" [measure::unit_gain $idle $cal 4]]
