# ------------------------------------------------------------------
# harness.tcl  case runner for the project's own tests
# ------------------------------------------------------------------

namespace eval harness {
    variable passed 0
    variable failed 0
    variable missed {}
    variable misses {}
    variable file ""
}

proc harness::load_misses {path} {
    variable misses
    if {![file exists $path]} return
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $handle
}

# One case: the body passes by returning and fails by raising an error.
proc harness::check {name body} {
    variable passed
    variable failed
    variable missed
    variable misses
    variable file
    set full "$file/$name"
    set code [catch {uplevel 1 $body} message]
    if {$code == 0 || $code == 2} {
        incr passed
        puts "pass  $full"
    } elseif {$full in $misses} {
        incr failed
        lappend missed $full
        puts "miss  $full: $message"
    } else {
        incr failed
        puts "FAIL  $full: $message"
    }
}

proc harness::near {got want tolerance} {
    if {![string is double -strict $got]} {
        error "got '$got', not a number"
    }
    if {abs($got - $want) > $tolerance} {
        error "got $got, want $want within $tolerance"
    }
}

proc harness::equal {got want} {
    if {$got ne $want} {
        error "got '$got', want '$want'"
    }
}

# The script must raise an error whose message matches pattern.
proc harness::fails {script {pattern *}} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error raised, returned '$message'"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

namespace eval harness {
    namespace export check near equal fails
}
