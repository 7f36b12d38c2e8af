# ------------------------------------------------------------------
# test_logic.tcl  the logic's known-answer testbench in Icarus
# ------------------------------------------------------------------

set logic_build [file join $root build tests logic]
file mkdir $logic_build
set sources [list \
    [file join $root rtl piatem_ctrl.sv] \
    [file join $root rtl piatem_dsp.sv] \
    [file join $root rtl piatem_logic.sv] \
    [file join $root tests logic_known_tb.sv]]
set image [file join $logic_build logic_known_tb.vvp]

# A compile failure or a crash fails one case; each PASS or FAIL line
# of the testbench is a case of its own.
set logic_output ""
check compile_and_run {
    exec iverilog -g2012 -s logic_known_tb -o $image {*}$sources 2>@1
    set status [catch {exec vvp -n $image 2>@1} logic_output]
    if {![regexp -line {^(PASS|FAIL) } $logic_output]} {
        error "the testbench printed no case: [string range $logic_output 0 300]"
    }
}

# The testbench prints the verdict, the case name in 34 columns, then
# its detail.
foreach line [split $logic_output \n] {
    if {[regexp {^(PASS|FAIL) (.{34}) ?(.*)$} $line -> verdict name detail]} {
        set name [string map {" " _} [string trim $name]]
        set failed [expr {$verdict eq "FAIL"}]
        check $name [list if $failed [list error $detail]]
    }
}
