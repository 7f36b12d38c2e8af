#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# netlists.tcl  writes the core top and the power-down deck
# ------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib core.tcl]

proc powerdown_deck {} {
    set lines {
        "PIATEM power-down bench"
        "* ------------------------------------------------------------------"
        "* powerdown.sp  supply current with the core switched off"
        "* ------------------------------------------------------------------"
        "* Written by scripts/netlists.tcl (make netlists); edit that file."
        ".include benches/lib/bench_parts.spice"
        ""
        "* ------------------------------------------------------------------"
        "* Chip side, enable low and holds high as the logic keeps them"
        "* ------------------------------------------------------------------"
        "vdd     vdd    0 {vdd}"
        "vchip   vchip  0 {vdd}"
        "vrefsrc vrefs  0 {vref}"
        "rvref   vrefs  vref 500"
        "xsink   iptat  vchip 0 iptat_sink iref={iptat}"
        ""
        "vlow    lows   0 0"
        "vhigh   highs  0 {vdd}"
        "xaen    lows   aen    vchip 0 bench_driver"
        "xcal    lows   cal    vchip 0 bench_driver"
        "xclkin  lows   clk_in vchip 0 bench_driver"
        "xholdr  highs  hold_r vchip 0 bench_driver"
        "xholdd  highs  hold_d vchip 0 bench_driver"
        ""
        "* ------------------------------------------------------------------"
        "* Core leaves, each block on its own ammeters"
        "* ------------------------------------------------------------------"
    }
    foreach block $core::blocks {
        lappend lines [format "vi_%-10s vdd  vdd_%s 0" $block $block]
    }
    foreach block $core::referenced {
        lappend lines [format "vr_%-10s vref vref_%s 0" $block $block]
    }
    lappend lines ""
    lappend lines {*}[core::leaves [core::separate vdd] [core::separate vref referenced] 0]
    lappend lines "" \
        "xloada  [core::bus ya] 0 input_load15" \
        "xloadb  [core::bus yb] 0 input_load15" \
        "xloadd  [core::bus yd] 0 input_load15" \
        ""

    set saves {i(vdd) i(vrefsrc)}
    foreach block $core::blocks {
        lappend saves i(vi_$block)
    }
    foreach block $core::referenced {
        lappend saves i(vr_$block)
    }
    lappend lines \
        ".save $saves" \
        ".tran 10n 2u" \
        ".control" \
        "run" \
        "let idd = -(i(vdd) + i(vrefsrc)) * 1e6" \
        "meas tran idd_ua avg idd from=1u to=2u"
    foreach block $core::blocks {
        set current "i(vi_$block)"
        if {$block in $core::referenced} {
            append current " + i(vr_$block)"
        }
        lappend lines \
            "let block = ($current) * 1e9" \
            "meas tran ${block}_na avg block from=1u to=2u"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    write_file [file join $root cells piatem_core.spice] [core::subckt]
    write_file [file join $root benches powerdown.sp] [powerdown_deck]
}
