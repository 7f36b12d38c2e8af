#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# plots.tcl  the datasheet's curves, from the logs of finished runs
# ------------------------------------------------------------------
# Usage: tclsh scripts/plots.tcl RUN CHAR
#   RUN   the output folder of a whole signoff run (its sensor logs)
#   CHAR  the output folder of a charvcro run at tt (make char-vcro)
# Writes doc/plots/error_after_trim.png and doc/plots/ring_pair_tt.png
# through gnuplot. Every curve must be found in full, or nothing is
# written.

namespace eval plots {
    variable corners {tt ss_cold ff_hot}
    variable temperatures {-40 0 27 85 125}
}

proc plots::read_text {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Error after trim at each temperature from a sensor bench log, as a
# dict temperature -> degrees.
proc plots::trim_errors {text} {
    variable temperatures
    set errors [dict create]
    foreach line [split $text \n] {
        if {[string match "error after trim at*" $line]} {
            if {![regexp {^error after trim at\s+(-?\d+) C:\s+([-+]?[0-9.]+) C$} [string trim $line] -> temperature value]} {
                error "unparsed line: $line"
            }
            dict set errors $temperature $value
        }
    }
    foreach temperature $temperatures {
        if {![dict exists $errors $temperature]} {
            error "no error after trim at $temperature C"
        }
    }
    return $errors
}

# Rows of the char-vcro table at VDD 1.8 V: a list of
# {temperature ring f_mid_mhz kf} for rings a and b.
proc plots::ring_rows {text} {
    variable temperatures
    set rows {}
    set seen [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 8 && [lindex $words 3] in {a b} && [string is double -strict [lindex $words 1]]} {
            lassign $words corner temperature supply ring low mid high kf
            foreach value [list $supply $low $mid $high $kf] {
                if {![string is double -strict $value]} {
                    error "unparsed line: $line"
                }
            }
            if {$supply == 1.8} {
                lappend rows [list $temperature $ring $mid $kf]
                dict set seen $temperature,$ring 1
            }
        }
    }
    foreach temperature {-40 27 85 125} {
        foreach ring {a b} {
            if {![dict exists $seen $temperature,$ring]} {
                error "no char-vcro row for ring $ring at $temperature C"
            }
        }
    }
    return $rows
}

proc plots::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Writes NAME.dat and NAME.gp in work, the script's first lines common to
# every plot and the rest from lines, and runs gnuplot on it.
proc plots::draw {work out name data width title xlabel lines} {
    write_file [file join $work $name.dat] $data
    set script [file join $work $name.gp]
    set head [list \
        "# Written by scripts/plots.tcl" \
        "set terminal pngcairo size $width,400 font 'sans,10'" \
        "set output '[file join $out $name.png]'" \
        "set title '$title'" \
        "set xlabel '$xlabel'" \
        "set grid"]
    write_file $script [join [concat $head $lines] \n]\n
    gnuplot $script
}

proc plots::gnuplot {script} {
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
}

proc plots::main {run char} {
    variable corners
    set root [file normalize [file join [file dirname [info script]] ..]]
    set work [file join $root build plots]
    set out  [file join $root doc plots]
    file mkdir $work $out

    # error after trim, one curve a corner
    set data ""
    foreach corner $corners {
        set errors [trim_errors [read_text [file join $run spec sensor $corner command.log]]]
        append data "# $corner\n"
        dict for {temperature value} $errors {
            append data "$temperature $value\n"
        }
        append data "\n\n"
    }
    set file [file join $work error_after_trim.dat]
    draw $work $out error_after_trim $data 720 \
        "Error after a 27 and 85 C trim (sensor bench, schematic)" "Temperature (C)" [list \
        "set ylabel 'Error (C)'" \
        "set yrange \[-8:8\]" \
        "set key outside right" \
        "plot 4 with lines dt 2 lc 'black' title 'limit', -4 with lines dt 2 lc 'black' notitle, \\" \
        "     '$file' index 0 with linespoints lc rgb '#1f77b4' title 'tt', \\" \
        "     '' index 1 with linespoints lc rgb '#2ca02c' title 'ss\\_cold', \\" \
        "     '' index 2 with linespoints lc rgb '#d62728' title 'ff\\_hot'"]

    # ring pair at tt: f0 and K/f against temperature
    set rows [ring_rows [read_text [file join $char spec charvcro tt command.log]]]
    set data ""
    foreach ring {a b} {
        append data "# ring $ring\n"
        foreach row [lsort -real -index 0 $rows] {
            lassign $row temperature name mid kf
            if {$name eq $ring} {
                append data "$temperature $mid $kf\n"
            }
        }
        append data "\n\n"
    }
    set file [file join $work ring_pair_tt.dat]
    draw $work $out ring_pair_tt $data 640 \
        "Ring pair at tt, 1.8 V (make char-vcro, schematic)" "Temperature (C)" [list \
        "set ylabel 'f at VDIV (MHz)'" \
        "set y2label 'K/f (1/V)'" \
        "set y2tics" \
        "set ytics nomirror" \
        "plot '$file' index 0 using 1:2 with linespoints title 'f, ring A', \\" \
        "     '' index 1 using 1:2 with linespoints title 'f, ring B', \\" \
        "     '' index 0 using 1:3 axes x1y2 with linespoints title 'K/f, ring A', \\" \
        "     '' index 1 using 1:3 axes x1y2 with linespoints title 'K/f, ring B'"]
    puts "plots written to [file join $out]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/plots.tcl RUN CHAR"
        exit 2
    }
    plots::main {*}$argv
}
