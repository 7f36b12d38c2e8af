#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# dco_gain_post.tcl  DCO unit gains from the dcogain run
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]

namespace eval dcogain {
    variable period     31.25e-9
    variable cal_units  9
    variable cal_window 20
    variable aen_on     50e-9

    # Start of each window of the deck, 0.1 us after its bits change, and
    # its length in clock cycles. The ring runs near 5 MHz idle at ss and
    # -40 C and down to 0.88 MHz on seven units at ff and 125 C with high
    # passives, and every window needs three edges.
    variable cycles {units_7 112 ea_pulsed 100 eb_pulsed 100}
    variable windows {
        idle        1.1e-6
        ea_static   2.2e-6
        eb_static   3.3e-6
        ea_pulsed   4.4e-6
        eb_pulsed   7.7e-6
        cal        11.0e-6
        units_23   12.1e-6
        units_7    13.2e-6
    }
}

# ------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------

# Whole clock cycles, so that pulsed bits average exactly
proc dcogain::span {name} {
    variable windows
    variable cycles
    variable period
    if {![dict exists $windows $name]} {
        error "no window named $name"
    }
    set start [dict get $windows $name]
    set length [expr {[dict exists $cycles $name] ? [dict get $cycles $name] : 32}]
    return [list $start [expr {$start + $length * $period}]]
}

# Whole ring periods in a window, with crossings at the node's own mean
# level, as {first last count}. A partial period at the window's head
# would be taken from the period before the bits changed, which at 5 MHz
# moves a gain by several percent.
proc dcogain::ring_periods {times values name} {
    lassign [span $name] start stop
    set level [measure::average $times $values $start $stop]
    set inside {}
    foreach time [measure::crossings $times $values $level rise] {
        if {$time >= $start && $time <= $stop} { lappend inside $time }
    }
    if {[llength $inside] < 3} {
        error "fewer than three crossings in window $name"
    }
    return [list [lindex $inside 0] [lindex $inside end] [expr {[llength $inside] - 1}]]
}

proc dcogain::ring_frequency {times values name} {
    lassign [ring_periods $times $values $name] first last count
    return [expr {$count / ($last - $first)}]
}

# Share of the ring's own periods in which a bit was high. Random pulse
# widths make the duty over the whole window differ from it by several
# percent.
proc dcogain::bit_duty {times values bit name supply} {
    lassign [ring_periods $times $values $name] first last
    lassign $bit bit_times bit_values
    return [measure::duty $bit_times $bit_values [expr {$supply / 2}] $first $last]
}

# Every figure from the ring node, the two bits, the supply current and
# the ring's own supply and header output, each a {times values} pair
proc dcogain::figures {ring bit_a bit_b current vs vdco supply} {
    variable period
    variable cal_units
    variable cal_window
    variable aen_on

    lassign $ring times values
    set frequency [dict create]
    foreach name {idle ea_static eb_static ea_pulsed eb_pulsed cal units_23 units_7} {
        dict set frequency $name [ring_frequency $times $values $name]
    }
    set idle [dict get $frequency idle]

    set duty_a [bit_duty $times $values $bit_a ea_pulsed $supply]
    set duty_b [bit_duty $times $values $bit_b eb_pulsed $supply]

    set ea_static [measure::unit_gain $idle [dict get $frequency ea_static] 1 $period]
    set eb_static [measure::unit_gain [dict get $frequency eb_static] $idle 1 $period]
    set ea_pulsed [measure::pulsed_gain $idle [dict get $frequency ea_pulsed] $duty_a $period]
    set eb_pulsed [measure::pulsed_gain [dict get $frequency eb_pulsed] $idle $duty_b $period]
    set cal [measure::unit_gain $idle [dict get $frequency cal] $cal_units $period]

    # Start: the last period outside 1 % of the idle frequency, up to the
    # end of the idle window
    lassign [span idle] start stop
    set level [measure::average $times $values $start $stop]
    set period_times {}
    set period_values {}
    foreach pair [measure::period_frequencies [measure::crossings $times $values $level rise]] {
        lassign $pair time value
        if {$time > $stop} break
        lappend period_times $time
        lappend period_values $value
    }
    set start_time [measure::settle_time $period_times $period_values $idle [expr {0.01 * $idle}] $aen_on]

    lassign [span units_23] start stop
    lassign $vs vs_times vs_values
    lassign $vdco vdco_times vdco_values
    set headroom [expr {[measure::average $vdco_times $vdco_values $start $stop]
                        - [measure::average $vs_times $vs_values $start $stop]}]

    lassign [span idle] start stop
    set power [expr {$supply * [measure::average {*}$current $start $stop]}]

    return [dict create \
        idle_mhz        [expr {$idle / 1e6}] \
        idle_counts     [expr {30.0 * $idle * $period}] \
        gain_ea_static  $ea_static \
        gain_eb_static  $eb_static \
        ratio_static    [expr {$ea_static / $eb_static}] \
        gain_ea_pulsed  $ea_pulsed \
        gain_eb_pulsed  $eb_pulsed \
        ratio_pulsed    [expr {$ea_pulsed / $eb_pulsed}] \
        duty_ea         $duty_a \
        duty_eb         $duty_b \
        gain_cal        $cal \
        cal_counts      [expr {$cal * $cal_units * $cal_window}] \
        f23_mhz         [expr {[dict get $frequency units_23] / 1e6}] \
        f7_mhz          [expr {[dict get $frequency units_7] / 1e6}] \
        headroom_v      $headroom \
        start_us        [expr {$start_time * 1e6}] \
        power_uw        [expr {$power * 1e6}]]
}

# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

if {[info script] eq $::argv0} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
    set supply [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.8}]
    set path [file join $folder dco_ring.txt]
    set columns {}
    foreach pair {0 1 2 3 4 5} {
        lappend columns [measure::read_wrdata $path $pair]
    }
    set result [dcogain::figures {*}$columns $supply]
    puts [format "dcogain idle %.4f MHz, 23 units %.4f MHz, 7 units %.4f MHz, duty of the pulsed bits %.4f %.4f" \
        [dict get $result idle_mhz] [dict get $result f23_mhz] [dict get $result f7_mhz] \
        [dict get $result duty_ea] [dict get $result duty_eb]]
    foreach name {idle_mhz idle_counts gain_ea_static gain_eb_static ratio_static
                  gain_ea_pulsed gain_eb_pulsed ratio_pulsed gain_cal cal_counts
                  headroom_v start_us power_uw} {
        puts [format "%s = %.4f" $name [dict get $result $name]]
    }
}
