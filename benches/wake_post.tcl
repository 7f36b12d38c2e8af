#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# wake_post.tcl  wake and DCO start times from the wake run
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
set supply [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.8}]

# A ring or the DCO is at its final frequency once no period differs
# from the mean of its last periods by more than 1 %. A band of 0.5 C in
# the reading (8.2e-4) is narrower than the rings' own period-to-period
# scatter under the clocked counters, which reached 1.5e-3 at ff_hot.
# The ratio of the rings cancels their common drift, and VBE carries the
# 0.5 C criterion.
set vbe_band  [expr {0.5 * $measure::vbe_slope}]
set ring_band 0.01
set dco_band  0.01

proc load {name} {
    global folder
    return [measure::read_wrdata [file join $folder $name]]
}

lassign [load enable.txt] times values
set enable [lindex [measure::crossings $times $values [expr {$supply / 2}] rise] 0]
if {$enable eq ""} {
    error "aen never rose"
}

# VBE settles to the mean of its last 200 ns
lassign [load vbe.txt] times values
set stop [lindex $times end]
set final [measure::average $times $values [expr {$stop - 200e-9}] $stop]
set vbe_time [measure::settle_time $times $values $final $vbe_band $enable]

set ring_times {}
foreach name {ring_a.txt ring_b.txt} {
    lassign [load $name] times values
    set edges [measure::crossings $times $values [expr {$supply / 2}] rise]
    lappend ring_times [measure::ring_settle_time $edges $enable $ring_band 4]
}

lassign [load dco.txt] times values
set edges [measure::crossings $times $values [expr {$supply / 2}] rise]
set dco_time [measure::ring_settle_time $edges $enable $dco_band]

puts [format "wake vbe %.3f us, ring A %.3f us, ring B %.3f us, final vbe %.5f V" \
    [expr {$vbe_time * 1e6}] [expr {[lindex $ring_times 0] * 1e6}] \
    [expr {[lindex $ring_times 1] * 1e6}] $final]
lassign $ring_times ring_a ring_b
puts [format "valid_us = %.4f" [expr {max($vbe_time, $ring_a, $ring_b) * 1e6}]]
puts [format "dco_start_us = %.4f" [expr {$dco_time * 1e6}]]
