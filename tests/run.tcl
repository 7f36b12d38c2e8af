#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# run.tcl  runs every tests/test_*.tcl file
# ------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib harness.tcl]
namespace import harness::*
harness::load_misses [file join $root tests misses.txt]

set files [lsort [glob -directory [file join $root tests] test_*.tcl]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file normalize $name}]
}
foreach path $files {
    set harness::file [file rootname [file tail $path]]
    if {[catch {source $path} message]} {
        incr harness::failed
        puts "FAIL  $harness::file: could not run: $message"
    }
}

# Listed misses do not fail the run; every other failure does.
set unlisted [expr {$harness::failed - [llength $harness::missed]}]
if {[llength $harness::missed] > 0} {
    puts "listed misses: [join $harness::missed {, }]"
}
puts "$harness::passed passed, $harness::failed failed"
exit [expr {$unlisted > 0 ? 1 : 0}]
