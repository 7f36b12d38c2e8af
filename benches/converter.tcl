#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# converter.tcl  one full conversion, core on transistors
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib core.tcl]

set header  [spice::setting HEADER]
set netlist [spice::setting NETLIST]
set folder  [spice::setting DIR [file join $spice::root build converter]]
set supply  [spice::setting VDD 1.8]
set vref    [spice::setting VREF 1.2]
file mkdir $folder
set began [clock milliseconds]

set period   31.25e-9
set enable   100e-9
set stop     6.60e-6
# calibration loads that cal switches in the DCO, in units
set cal_units 4

# ------------------------------------------------------------------
# Logic image
# ------------------------------------------------------------------
set rtl [lmap name {piatem_ctrl piatem_dsp piatem_logic} {file join $spice::root rtl $name.sv}]
if {[catch {exec iverilog -g2012 -s piatem_logic -o [file join $folder piatem_logic.vvp] {*}$rtl 2>@1} message]} {
    error "iverilog failed: $message"
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
set lines [list "PIATEM converter bench"]
lappend lines \
    ".include \"$header\"" \
    ".include \"$netlist\"" \
    ".include \"$spice::root/benches/lib/bench_parts.spice\"" \
    ".include \"$spice::root/benches/logic_cosim.spice\""
lappend lines {*}[spice::chip_side]

# chip requests and the logic's controls through kit-device buffers
lappend lines \
    "vrstn   rst_n 0 pwl(0 0 40n 0 40.2n {vdd})" \
    "ven     en    0 pwl(0 0 $enable 0 [expr {$enable + 0.2e-9}] {vdd})" \
    "xbaen   logic_aen    aen    vchip 0 bench_driver" \
    "xbcal   logic_cal    cal    vchip 0 bench_driver" \
    "xbholdr logic_hold_r hold_r vchip 0 bench_driver" \
    "xbholdd logic_hold_d hold_d vchip 0 bench_driver" \
    "xbgclk  logic_gclk   clk_in vchip 0 bench_driver"

# core leaves, each block on its own ammeters
foreach block $core::blocks {
    lappend lines [format "vi_%-10s vdd  vdd_%s 0" $block $block]
}
foreach block $core::referenced {
    lappend lines [format "vr_%-10s vref vref_%s 0" $block $block]
}
lappend lines {*}[core::leaves [core::separate vdd] [core::separate vref referenced] 0]
lappend lines \
    "xloada  [core::bus ya] 0 input_load15" \
    "xloadb  [core::bus yb] 0 input_load15" \
    "xloadd  [core::bus yd] 0 input_load15"

set saves {v(aen) v(cal) v(hold_r) v(done) v(pa0) v(pb0) v(pd0) v(vref) i(vdd) i(vrefsrc)}
for {set bit 0} {$bit < 12} {incr bit} {
    lappend saves v(code$bit)
}
foreach block $core::blocks {
    lappend saves i(vi_$block)
}
foreach block $core::referenced {
    lappend saves i(vr_$block)
}
set edge [expr {$supply / 2}]
set final [expr {$stop - 20e-9}]
# ngspice cuts trtol to 1 when XSPICE devices are present, which tripled
# the time points of the core; the analog core keeps its usual 7. Device
# bypass skips the counters' devices between their edges: without it a
# conversion took 70 to 95 minutes under CI's load, and the six
# conversions of a sign-off run did not fit CI's two hours (design
# notes, transient run time).
lappend lines \
    ".save $saves" \
    ".options xtrtol=7 bypass=1" \
    ".tran 1n $stop" \
    ".control" \
    "run" \
    "meas tran aen_on  when v(aen)=$edge rise=1" \
    "meas tran aen_off when v(aen)=$edge fall=1" \
    "meas tran cal_on  when v(cal)=$edge rise=1" \
    "meas tran cal_off when v(cal)=$edge fall=1" \
    "meas tran release when v(hold_r)=$edge fall=2" \
    "meas tran done_at when v(done)=$edge rise=1" \
    "let power = -(i(vdd) * $supply + i(vrefsrc) * v(vref)) * 1e6" \
    "meas tran power_all avg power from=$&aen_on to=$&aen_off"
foreach block $core::blocks {
    set current "i(vi_$block) * $supply"
    if {$block in $core::referenced} {
        append current " + i(vr_$block) * v(vref)"
    }
    lappend lines \
        "let block = ($current) * 1e6" \
        "meas tran power_$block avg block from=$&aen_on to=$&aen_off"
}
for {set bit 0} {$bit < 12} {incr bit} {
    lappend lines "meas tran code_bit$bit find v(code$bit) at=$final"
}
lappend lines \
    "meas tran done_level find v(done) at=$final" \
    "wrdata ring_a.txt v(pa0)" \
    "wrdata ring_b.txt v(pb0)" \
    "wrdata dco.txt v(pd0)" \
    ".endc" \
    ".end"
spice::write [file join $folder converter.sp] $lines

# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------
set previous [pwd]
cd $folder
set status [catch {spice::run converter.sp converter.log} text]
cd $previous
if {$status} {
    error $text
}

set names {aen_on aen_off cal_on cal_off release done_at power_all done_level}
lassign [measure::require $text $names] aen_on aen_off cal_on cal_off release done_at power_all done_level
if {$done_level < 0.7 * $supply} {
    error "DONE is not high at the end of the run"
}
set bits {}
for {set bit 11} {$bit >= 0} {incr bit -1} {
    lappend bits [lindex [measure::require $text code_bit$bit] 0]
}
set code [measure::code_from_bits $bits $supply]

# Window: two discarded cycles after the rings are released, up to the
# power-down at its close. The rings' frequencies are taken over exactly
# that window, with the partial periods at its edges, because whole
# periods from the first to the last edge inside it can leave out up to
# a ring period at each end (design notes, code error of a conversion).
set window_start [expr {$release + 2 * $period}]
set frequencies [dict create]
foreach {name file} {a ring_a.txt b ring_b.txt d dco.txt} {
    lassign [measure::read_wrdata [file join $folder $file]] times values
    dict set frequencies $name [measure::crossings $times $values $edge rise]
}
set fa [measure::window_frequency [dict get $frequencies a] $window_start $aen_off]
set fb [measure::window_frequency [dict get $frequencies b] $window_start $aen_off]
set ideal [measure::ideal_code $fa $fb]

# DCO gain in the logic's own calibration windows: 16 idle cycles before
# cal and the cal cycles after two settling cycles, from one DCO phase.
# A slow DCO (5.9 MHz at ff_hot) can leave fewer than three of that
# phase's edges in the 0.5 us idle window; that is reported, and the
# rows' figures below do not depend on it.
set dco_edges [dict get $frequencies d]
set dco_first [lindex [lmap edge $dco_edges {expr {$edge > $aen_on ? $edge : [continue]}}] 0]
if {[catch {
    set dco_idle [measure::frequency $dco_edges [expr {$cal_on - 16 * $period}] $cal_on]
    set dco_cal  [measure::frequency $dco_edges [expr {$cal_on + 2 * $period}] $cal_off]
    set gain [measure::unit_gain $dco_idle $dco_cal $cal_units $period]
} problem]} {
    # only a window short of edges is reported; any other error stops the bench
    if {![string match "fewer than three crossings*" $problem]} {
        error $problem
    }
    set gain_text "converter measured gD: not measured in the calibration windows ($problem)"
    set dco_text "DCO frequency not measured in the calibration windows"
} else {
    set gain_text [format "converter measured gD %.4f counts a unit and cycle, c for it %.4f" $gain [expr {1.0 / $gain}]]
    set dco_text [format "DCO idle %.4f MHz, with cal %.4f MHz" [expr {$dco_idle / 1e6}] [expr {$dco_cal / 1e6}]]
}
if {$dco_first eq ""} {
    set start_text "converter DCO: no rising edge after aen"
} else {
    set start_text [format "converter DCO first rising edge %.3f us after aen, calibration idle window from %.3f us" \
        [expr {($dco_first - $aen_on) * 1e6}] [expr {($cal_on - 16 * $period - $aen_on) * 1e6}]]
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
puts [format "converter fa %.5f MHz, fb %.5f MHz, %s" [expr {$fa / 1e6}] [expr {$fb / 1e6}] $dco_text]
puts $start_text
puts $gain_text
puts [format "converter code %d, ideal %.2f, DONE at %.3f us after EN" $code $ideal [expr {($done_at - $enable) * 1e6}]]
foreach block $core::blocks {
    puts [format "converter power %-10s %8.2f uW" $block [lindex [measure::require $text power_$block] 0]]
}
puts [format "converter power total      %8.2f uW over %.3f us with aen high" $power_all [expr {($aen_off - $aen_on) * 1e6}]]
puts [format "converter run time %.1f min" [expr {([clock milliseconds] - $began) / 60000.0}]]
puts [format "code_error_lsb = %.3f" [measure::code_error $code $ideal]]
puts [format "power_uw = %.3f" $power_all]
