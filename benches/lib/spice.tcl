# ------------------------------------------------------------------
# spice.tcl  runs ngspice decks for the command benches
# ------------------------------------------------------------------

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Environment of a signoff command bench, or a development default.
proc spice::setting {name {default ""}} {
    if {[info exists ::env(SIGNOFF_$name)] && $::env(SIGNOFF_$name) ne ""} {
        return $::env(SIGNOFF_$name)
    }
    if {$default eq ""} {
        error "SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $default
}

# Lines of a log that make its results worthless.
proc spice::errors {text} {
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error\M|fatal\M)|simulation\(s\) aborted|timestep too small|no such command|unable to open|undefined parameter|too (few|many) parameters for subcircuit|could not find a valid modelname} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# Run one deck in batch mode. Returns the log; raises on any failure.
proc spice::run {deck log} {
    set status [catch {exec ngspice -b -o $log $deck 2>@1} output]
    if {![file exists $log]} {
        error "ngspice wrote no log for $deck: $output"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set bad [errors $text]
    if {[llength $bad] > 0} {
        error "ngspice failed on $deck: [lindex $bad 0]"
    }
    if {$status != 0 && ![string match "*Simulation executed*" $text] && ![regexp {No\. of Data Rows} $text]} {
        error "ngspice exited with an error on $deck: $output"
    }
    return $text
}

proc spice::write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Chip-side supplies and bias, shared by the benches: VDD, VREF behind
# its 500 ohm source, the PTAT sink, and CLK through 50 ohm with 0.2 ns
# edges. Chip-side drivers and the sink run from vchip, so that the
# IP's own supply current is i(vdd) alone.
proc spice::chip_side {{clock 1}} {
    set lines {
        "vdd     vdd    0 {vdd}"
        "vchip   vchip  0 {vdd}"
        "vrefsrc vrefs  0 {vref}"
        "rvref   vrefs  vref 500"
    }
    lappend lines "xsink   iptat  vchip 0 iptat_sink iref={iptat}"
    if {$clock} {
        lappend lines \
            "vclk    clks   0 pulse(0 {vdd} 0 0.2n 0.2n 15.425n 31.25n)" \
            "rclk    clks   clk_pin 50"
    }
    return $lines
}
