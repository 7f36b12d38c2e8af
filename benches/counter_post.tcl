#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# counter_post.tcl  counter outputs against the phase's known answer
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]

namespace eval counter {
    # y is sampled this long before each rising clock edge
    variable guard  1e-9
    # A phase edge this close to a clock edge may count at either edge.
    # FF1 needs up to 0.25 ns of setup at ss_cold.
    variable near   0.5e-9
    # Expected error pulses narrower than this may be missing
    variable sliver 1e-9
    # Limits of the function check
    variable width_limit 0.5e-9
    variable hold_limit  0.1
}

# ------------------------------------------------------------------
# Waveform steps
# ------------------------------------------------------------------

# Every crossing of level, as a time-sorted list of {time direction}
proc counter::edges {times values level} {
    set found {}
    foreach time [measure::crossings $times $values $level rise] {
        lappend found [list $time 1]
    }
    foreach time [measure::crossings $times $values $level fall] {
        lappend found [list $time 0]
    }
    return [lsort -real -index 0 $found]
}

proc counter::level_at {initial edges time} {
    set level $initial
    foreach edge $edges {
        lassign $edge at direction
        if {$at > $time} break
        set level $direction
    }
    return $level
}

# High intervals of a signal, as {start stop} pairs
proc counter::pulses {initial edges stop} {
    set found {}
    set start [expr {$initial ? 0.0 : ""}]
    foreach edge $edges {
        lassign $edge at direction
        if {$direction && $start eq ""} {
            set start $at
        } elseif {!$direction && $start ne ""} {
            lappend found [list $start $at]
            set start ""
        }
    }
    if {$start ne ""} {
        lappend found [list $start $stop]
    }
    return $found
}

# ------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------

# q1 at each clock edge, for one choice of the phase edges that lie
# within `near` of a clock edge (bit i of choice set: counted late)
proc counter::samples {clocks initial phase choice} {
    variable near
    set q1 {}
    set ambiguous 0
    foreach clock $clocks {
        set level [level_at $initial $phase [expr {$clock - $near}]]
        set later [level_at $initial $phase [expr {$clock + $near}]]
        if {$level != $later} {
            if {!(($choice >> $ambiguous) & 1)} {
                set level $later
            }
            incr ambiguous
        }
        lappend q1 $level
    }
    return [list $q1 $ambiguous]
}

# Expected y after each clock edge k from the second to the last but one,
# and the expected error pulses, as {y pulses}
proc counter::expected {clocks initial phase q1 stop} {
    set y {}
    for {set k 1} {$k < [llength $clocks] - 1} {incr k} {
        lappend y [expr {[lindex $q1 $k] ^ [lindex $q1 [expr {$k - 1}]]}]
    }

    # e = d xor q1, stepped through every phase and clock edge
    set events {}
    foreach edge $phase {
        lappend events [list [lindex $edge 0] d [lindex $edge 1]]
    }
    foreach clock $clocks sample $q1 {
        lappend events [list $clock q $sample]
    }
    set events [lsort -real -index 0 $events]
    set d $initial
    set q [lindex $q1 0]
    set e [expr {$d ^ $q}]
    set edges {}
    foreach event $events {
        lassign $event at kind value
        if {$kind eq "d"} { set d $value } else { set q $value }
        set now [expr {$d ^ $q}]
        if {$now != $e} {
            lappend edges [list $at $now]
            set e $now
        }
    }
    return [list $y [pulses 0 $edges $stop]]
}

# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

# Observed y bits, sampled guard before the clock edge after each edge k
proc counter::observed_y {clocks times values supply} {
    variable guard
    set bits {}
    for {set k 1} {$k < [llength $clocks] - 1} {incr k} {
        set at [expr {[lindex $clocks [expr {$k + 1}]] - $guard}]
        set value [value_at $times $values $at]
        if {$value > 0.8 * $supply} {
            lappend bits 1
        } elseif {$value < 0.2 * $supply} {
            lappend bits 0
        } else {
            lappend bits x
        }
    }
    return $bits
}

proc counter::value_at {times values at} {
    set index [lsearch -real -sorted -bisect $times $at]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "time $at is outside the waveform"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

proc counter::mismatches {observed expected} {
    set count 0
    foreach got $observed want $expected {
        if {$got ne $want} { incr count }
    }
    return $count
}

# Matches observed pulses to expected ones by overlap, as
# {errors worst_width_error matched}
proc counter::compare_pulses {observed expected} {
    variable sliver
    set errors 0
    set worst 0.0
    set matched 0
    set used {}
    foreach want $expected {
        lassign $want start stop
        set found -1
        for {set i 0} {$i < [llength $observed]} {incr i} {
            lassign [lindex $observed $i] from to
            if {$from < $stop + $sliver && $to > $start - $sliver && $i ni $used} {
                set found $i
                break
            }
        }
        if {$found < 0} {
            if {$stop - $start >= $sliver} { incr errors }
            continue
        }
        lappend used $found
        lassign [lindex $observed $found] from to
        if {$stop - $start >= $sliver} {
            set worst [expr {max($worst, abs(($to - $from) - ($stop - $start)))}]
            incr matched
        }
    }
    for {set i 0} {$i < [llength $observed]} {incr i} {
        lassign [lindex $observed $i] from to
        if {$i ni $used && $to - $from >= $sliver} { incr errors }
    }
    return [list $errors $worst $matched]
}

# ------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------

# Each argument is a {times values} pair. The check runs over the clock
# edges between two cycles after hold falls and the edge before it rises
# again; the clamp is checked while hold is high after that.
proc counter::figures {clock phase_err y_err e_err phase_dco y_dco hold supply} {
    variable width_limit
    variable hold_limit
    set half [expr {$supply / 2}]

    lassign $hold hold_times hold_values
    set release [measure::crossings $hold_times $hold_values $half fall]
    set clamp [measure::crossings $hold_times $hold_values $half rise]
    if {[llength $release] < 1 || [llength $clamp] < 1} {
        error "hold neither falls nor rises again in the run"
    }
    set release [lindex $release 0]
    set clamp [lindex $clamp end]

    lassign $clock clock_times clock_values
    set clocks {}
    set skipped 0
    foreach time [measure::crossings $clock_times $clock_values $half rise] {
        if {$time <= $release} continue
        if {$skipped < 2} { incr skipped; continue }
        if {$time >= $clamp} break
        lappend clocks $time
    }
    if {[llength $clocks] < 4} {
        error "fewer than four clock edges between hold's release and clamp"
    }
    set first [lindex $clocks 0]
    set last [lindex $clocks end]

    set result [dict create cycles [expr {[llength $clocks] - 2}]]
    set nearest ""
    set failures 0
    foreach name {errcnt dcocnt} phase_wave [list $phase_err $phase_dco] y_wave [list $y_err $y_dco] {
        lassign $phase_wave times values
        set initial [expr {[value_at $times $values $first] > $half}]
        set phase {}
        foreach edge [edges $times $values $half] {
            if {[lindex $edge 0] > $first && [lindex $edge 0] < $last} {
                lappend phase $edge
            }
        }
        if {[llength $phase] < 2} {
            error "fewer than two phase edges in the checked cycles of $name"
        }
        foreach edge $phase {
            foreach time $clocks {
                set offset [expr {abs([lindex $edge 0] - $time)}]
                if {$nearest eq "" || $offset < $nearest} { set nearest $offset }
            }
        }
        # Choose the resolution of edges at the clock that fits y best
        set y_observed [observed_y $clocks {*}$y_wave $supply]
        lassign [samples $clocks $initial $phase 0] q1 ambiguous
        set best ""
        for {set choice 0} {$choice < (1 << $ambiguous)} {incr choice} {
            lassign [samples $clocks $initial $phase $choice] q1
            lassign [expected $clocks $initial $phase $q1 $last] y_expected pulses
            set count [mismatches $y_observed $y_expected]
            if {$best eq "" || $count < [lindex $best 0]} {
                set best [list $count $pulses]
            }
        }
        lassign $best y_errors pulses
        dict set result ${name}_y_errors $y_errors
        incr failures $y_errors

        if {$name eq "errcnt"} {
            lassign $e_err times values
            set observed {}
            foreach pulse [pulses [expr {[value_at $times $values $first] > $half}] \
                    [edges $times $values $half] $last] {
                lassign $pulse from to
                if {$to > $first && $from < $last} { lappend observed $pulse }
            }
            set inside {}
            foreach pulse $pulses {
                if {[lindex $pulse 1] > $first} { lappend inside $pulse }
            }
            lassign [compare_pulses $observed $inside] errors worst matched
            dict set result error_pulse_errors $errors
            dict set result error_pulses $matched
            dict set result error_width_error_ns [expr {$worst * 1e9}]
            incr failures $errors
            if {$matched < 1} {
                error "no error pulse wide enough to judge"
            }
            if {$worst > $width_limit} { incr failures }
        }
    }
    dict set result nearest_edge_ps [expr {$nearest * 1e12}]

    # Clamp while hold is high at the end, rail on and then off
    set level 0.0
    foreach wave [list $y_err $e_err $y_dco] {
        lassign $wave times values
        foreach time $times value $values {
            if {$time > $clamp + 1e-9} { set level [expr {max($level, $value)}] }
        }
    }
    dict set result hold_level_mv [expr {$level * 1e3}]
    if {$level > $hold_limit} { incr failures }
    dict set result function_failures $failures
    return $result
}

# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
    set supply [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.8}]
    set path [file join $folder counter.txt]
    set columns {}
    foreach pair {0 1 2 3 4 5 6} {
        lappend columns [measure::read_wrdata $path $pair]
    }
    set result [counter::figures {*}$columns $supply]
    foreach name {cycles errcnt_y_errors dcocnt_y_errors error_pulse_errors error_pulses
                  error_width_error_ns nearest_edge_ps hold_level_mv function_failures} {
        puts [format "%s = %.4g" $name [dict get $result $name]]
    }
}
