# ------------------------------------------------------------------
# wake.tcl  wake and DCO start criteria from a conversion
# ------------------------------------------------------------------

namespace eval measure {}

# Ring phase in periods at time, interpolated linearly between the
# crossings that hold it.
proc measure::phase_at {crossings time} {
    if {[llength $crossings] < 2} {
        error "fewer than two crossings"
    }
    if {$time < [lindex $crossings 0] || $time > [lindex $crossings end]} {
        error "time $time lies outside the crossings"
    }
    set index 0
    foreach earlier [lrange $crossings 0 end-1] later [lrange $crossings 1 end] {
        if {$time <= $later} {
            return [expr {$index + ($time - $earlier) / ($later - $earlier)}]
        }
        incr index
    }
}

# Reading (fA - fB) / fB over consecutive windows of width from start,
# each as {window_start window_end reading}. Windows that open before
# either ring's first crossing are left out.
proc measure::reading_windows {edges_a edges_b start stop width} {
    if {$width <= 0} {
        error "window width must be positive"
    }
    set first [expr {max([lindex $edges_a 0], [lindex $edges_b 0])}]
    set windows {}
    set count [expr {int(floor(($stop - $start) / $width + 1e-9))}]
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$start + $k * $width}]
        set to [expr {$from + $width}]
        if {$from < $first} continue
        set cycles_a [expr {[phase_at $edges_a $to] - [phase_at $edges_a $from]}]
        set cycles_b [expr {[phase_at $edges_b $to] - [phase_at $edges_b $from]}]
        if {$cycles_b <= 0} {
            error "ring B did not advance between $from and $to"
        }
        lappend windows [list $from $to [expr {($cycles_a - $cycles_b) / $cycles_b}]]
    }
    if {[llength $windows] == 0} {
        error "no reading window between $start and $stop"
    }
    return $windows
}

# Start of the first window after which every window lies within
# final +/- band. A last window outside the band is an error.
proc measure::valid_time {windows final band} {
    if {$band <= 0} {
        error "band must be positive"
    }
    set valid [lindex $windows 0 0]
    foreach window $windows {
        lassign $window from to value
        if {abs($value - $final) > $band} {
            set valid $to
        }
    }
    if {$valid >= [lindex $windows end 1]} {
        error "the reading never settled within $band of $final"
    }
    return $valid
}

# End of the last period between from and until that differs from the
# mean period of the reference window by more than relative.
proc measure::dco_start {crossings reference_start reference_stop from until relative} {
    set inside {}
    foreach time $crossings {
        if {$time >= $reference_start && $time <= $reference_stop} {
            lappend inside $time
        }
    }
    if {[llength $inside] < 3} {
        error "fewer than three DCO crossings in the reference window"
    }
    set period [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
    set started $from
    set periods 0
    foreach earlier [lrange $crossings 0 end-1] later [lrange $crossings 1 end] {
        if {$earlier < $from || $later > $until} continue
        incr periods
        if {abs(($later - $earlier) - $period) > $relative * $period} {
            set started $later
        }
    }
    if {$periods == 0} {
        error "no DCO period between $from and $until"
    }
    return $started
}
