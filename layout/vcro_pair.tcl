# ==========================================================================
# vcro_pair.tcl   Magic layout of the matched VCRO ring pair
# ==========================================================================

# ---- cell devices --------------------------------------------------------
# Devices of a delay cell slice, from the far end to the ring's channel,
# with their nets in the order drain gate source body. The ring node
# devices sit next to the channel to keep the in, pin and out tracks short.
# MC is the slice's phase clamp, which the schematic holds in vcro_pair.
set cell_devices {
    MP4  pfet_01v8      0.42  1     {la   lb   vdd vdd}
    MP5  pfet_01v8      0.42  1     {lb   la   vdd vdd}
    MP6  pfet_01v8      0.84  0.15  {ph   la   vdd vdd}
    MN4  nfet_01v8_lvt  2     0.15  {la   x    vss vss}
    MN5  nfet_01v8_lvt  2     0.15  {lb   xb   vss vss}
    MN6  nfet_01v8      0.42  0.15  {ph   la   vss vss}
    MN7  nfet_01v8_lvt  0.42  1     {x    xb   vss vss}
    MC   nfet_01v8      0.42  0.15  {ph   aenb vss vss}
    MP7  pfet_01v8_lvt  0.84  1     {x    xb   vs  vs}
    MP3  pfet_01v8_lvt  0.42  1     {xb   out  vs  vs}
    MP1  pfet_01v8_lvt  0.84  4     {out  in   vs  vs}
    MP2  pfet_01v8_lvt  0.84  4     {out  pin  vs  vs}
    MN3  nfet_01v8_lvt  0.42  1     {xb   out  vss vss}
    MN1  nfet_01v8_lvt  0.42  4     {out  in   vss vss}
    MN2  nfet_01v8_lvt  0.42  4     {out  pin  vss vss}
}

# ---- shared devices ------------------------------------------------------
set shared_devices {
    MNI  nfet_01v8      0.42  0.15  {aenb aen  vss vss}
    MPI  pfet_01v8      0.84  0.15  {aenb aen  vdd vdd}
    MPH  pfet_01v8_hvt  4     0.15  {vdb  aenb vdd vdd}
}

# ---- steering resistors --------------------------------------------------
# Each resistor is split into an even number of series segments, half on
# each side of the row's centre. Every segment adds two contact heads
# (about 0.7 kohm at w=0.35), so keep the counts low.
set resistors {
    RS   1.41  53  2  {vin_a ia}
    R1A  0.35  80  4  {ia    vsa}
    R2A  0.35  30  2  {vr    vsa}
    R1B  0.35  80  4  {vin_b vsb}
    R2B  0.35  30  2  {vr    vsb}
}
set resistor_pairs {{R1A R1B} {R2A R2B}}

# ---- device pairs ----------------------------------------------------------
# Equal ring devices that share a row and one guard column, to shorten the
# ring node tracks
set paired_devices {{MP1 MP2} {MN1 MN2}}

# ---- floor plan ----------------------------------------------------------
set stages          15
set track_pitch     0.72
# Ring node tracks keep an empty slot on each side. With every slot filled
# or taken by a supply, a ring node carried 49 fF of extracted wiring
# instead of 40 fF (signoff extract, C only), although the columns were
# narrower. They share their slots with the buffer's nets further down.
set column_tracks   {vss vs/vdd xb ph aenb in/la - pin/lb - out/x}
set column_external {vss vs in pin out ph}
# vdd and aenb leave each slice at its far end, into the other ring's
# channel, so they take no slot beside the ring nodes
set column_far      {vdd aenb}
set column_width    8.6
set device_gap      0.5
# Gate contacts are cut to this length on long gates. A contact along the
# whole of a 4 um gate added 0.2 fF to the mean ring node (signoff extract).
set gate_contact    1.0
set well_gap        1.4
set channel_pitch   1.4
set ring_pitch      2.0
set channel_offset  1.0
set resistor_gap    1.0
set band_pitch      0.7

# Stages are placed in folded order (0 14 1 13 ...), so the wrap-around
# nodes are no longer than the rest and none runs the length of the array
set stage_order {}
for {set k 0} {$k < $stages} {incr k} {
    lappend stage_order [expr {$k % 2 ? $stages - 1 - $k / 2 : $k / 2}]
}

set root   [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build layout]
file mkdir $output
cd $output

# Magic would load a stale cell of the same name and paint over it
foreach stale [glob -nocomplain *.mag *.gds *.ext] {
    file delete $stale
}

units internal
snap internal
set scale 200

# ==========================================================================
# Drawing primitives
# ==========================================================================

proc internal {value} {
    global scale
    return [expr {int(round($value * $scale))}]
}

proc set_box {x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# Straight wire of a given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        paint_rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        paint_rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

proc centred_box {x y size} {
    set half [expr {$size / 2.0}]
    set_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon_at {x y} { centred_box $x $y 0.17; sky130::mcon_draw }
proc via1_at {x y} { centred_box $x $y 0.26; sky130::via1_draw }
proc via2_at {x y} { centred_box $x $y 0.28; sky130::via2_draw }
proc via3_at {x y} { centred_box $x $y 0.32; sky130::via3_draw }

proc label_at {name layer x y {port 0}} {
    centred_box $x $y 0.1
    label $name c $layer
    if {$port} {
        port make
    }
}

# ==========================================================================
# Kit devices
# ==========================================================================

# Rectangles of some layers in a generated device cell, in um about its centre
proc device_rects {cell layers} {
    global scale
    writeall force $cell
    set channel [open $cell.mag r]
    set layer ""
    set rects {}
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[lsearch -exact $layers $layer] >= 0 && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1 / double($scale)}] [expr {$y1 / double($scale)}] \
                [expr {$x2 / double($scale)}] [expr {$y2 / double($scale)}]]
        }
    }
    close $channel
    return $rects
}

# Place a kit device and return its cell and bounding box. Its centre is at
# x y, or its left edge at x (anchor left) or its bottom at y (anchor bottom).
# Generated cells are symmetric about their origin.
proc place_device {name generator parameters x y {anchor centre}} {
    global scale
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set half_width  [expr {($x2 - $x1) / (2.0 * $scale)}]
    set half_height [expr {($y2 - $y1) / (2.0 * $scale)}]
    if {$anchor eq "left"} {
        set x [expr {$x + $half_width}]
    } elseif {$anchor eq "bottom"} {
        set y [expr {$y + $half_height}]
    }
    move to [internal [expr {$x - $half_width}]] [internal [expr {$y - $half_height}]]
    select clear
    return [list [instance list celldef $name] \
        [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]]
}

# Contacts of a one-finger MOSFET: left and right diffusion, gate, body tap
proc mos_contacts {cell} {
    set gate  [lindex [device_rects $cell polycont] 0]
    set diffusion {}
    foreach rect [device_rects $cell {ndiffc pdiffc}] {
        lappend diffusion $rect
    }
    set diffusion [lsort -real -index 0 $diffusion]
    set taps [lsort -real -index 0 [device_rects $cell {psubdiffcont nsubdiffcont}]]
    return [list [lindex $diffusion 0] [lindex $diffusion end] $gate [lindex $taps 0]]
}

proc centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ==========================================================================
# Device column
# ==========================================================================
# Devices are stacked with their channels horizontal. Each terminal lands
# on its own horizontal metal2 stripe, and every net runs as one vertical
# metal3 track, so no two stripes ever share a height.

# A slot such as in/la holds two nets whose tracks lie at different heights
proc track_x {tracks net} {
    global track_pitch
    set index -1
    for {set k 0} {$k < [llength $tracks]} {incr k} {
        if {$net in [split [lindex $tracks $k] /]} {
            set index $k
            break
        }
    }
    if {$index < 0} {
        error "no track for net $net"
    }
    return [expr {0.5 + $track_pitch * $index}]
}

proc stripe {tracks net x y} {
    set track [track_x $tracks $net]
    lappend ::track_levels($net) $y
    via1_at $x $y
    wire m2 0.38 [expr {min($x, $track) - 0.14}] $y [expr {max($x, $track) + 0.14}] $y
    via2_at $track $y
}

# Magic breaks up an mcon that a via1 is painted over, so the via sits
# beside the contact on a short metal1 bridge
proc offset_stripe {tracks net x y dx dy} {
    set vx [expr {$x + $dx}]
    set vy [expr {$y + $dy}]
    paint_rect m1 [expr {min($x, $vx) - 0.115}] [expr {min($y, $vy) - 0.115}] \
        [expr {max($x, $vx) + 0.115}] [expr {max($y, $vy) + 0.115}]
    stripe $tracks $net $vx $vy
}

# Rows of the column: one device each, or a pair named in paired_devices
proc device_rows {devices} {
    global paired_devices
    set rows {}
    foreach {name model w l nets} $devices {
        set device [list $name $model $w $l $nets]
        set previous [lindex $rows end 0]
        if {[list [lindex $previous 0] $name] in $paired_devices && [llength [lindex $rows end]] == 1} {
            if {[lrange $previous 1 3] ne [list $model $w $l]} {
                error "paired devices [lindex $previous 0] and $name differ"
            }
            lset rows end [list $previous $device]
        } else {
            lappend rows [list $device]
        }
    }
    return $rows
}

proc move_device {name x y} {
    global scale
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set half_width [expr {($x2 - $x1) / (2.0 * $scale)}]
    move to [internal [expr {$x - $half_width}]] [internal $y]
    select clear
}

# Tracks span their own vias. Those in reach run on to the top edge (the
# channel side), those in far down to the bottom edge, and with reach all
# every track runs over the whole height.
proc build_column {cell devices tracks width reach {far {}}} {
    global device_gap well_gap gate_contact
    array unset ::track_levels
    load $cell
    set centre_x [expr {$width / 2.0}]
    set y 0.0
    set previous_body ""
    foreach row [device_rows $devices] {
        set body [lindex $row 0 4 3]

        # Extra space between well groups and at the n to p change
        if {$previous_body ne "" && $body ne $previous_body} {
            set y [expr {$y + $well_gap}]
        }
        set previous_body $body

        # Place above the terminals' stripes. A pair shares one guard column,
        # so the second device sits one guard pitch to the right.
        set placed {}
        set centres {}
        set x $centre_x
        foreach device $row {
            lassign $device name model w l nets
            set cover [expr {min(100, int(100 * $gate_contact / $l))}]
            set parameters [list w $w l $l nf 1 guard 1 topc 1 botc 0 polycov $cover]
            set instance [place_device $name sky130_fd_pr__$model $parameters $x [expr {$y + 1.6}] bottom]
            if {[llength $row] == 2 && [llength $placed] == 0} {
                lassign $instance generated x1 y1 x2 y2
                lassign [centre [lindex [mos_contacts $generated] 3]] tap_x
                set pitch [expr {-2.0 * $tap_x}]
                set x [expr {$centre_x - $pitch / 2.0}]
                move_device $name $x [expr {$y + 1.6}]
                set instance [list $generated [expr {$x1 - $pitch / 2.0}] $y1 [expr {$x2 - $pitch / 2.0}] $y2]
                lappend centres $x
                set x [expr {$centre_x + $pitch / 2.0}]
            } else {
                lappend centres $x
            }
            lappend placed $instance
        }

        set y2 $y
        set index 0
        foreach device $row instance $placed centre $centres {
            lassign $device name model w l nets
            lassign $nets drain gate source body
            lassign $instance generated x1 y1 x2 y2
            set centre_y [expr {($y1 + $y2) / 2.0}]
            lassign [mos_contacts $generated] left right gate_rect tap

            # Diffusion contacts drop to two stripes below the device
            set levels [list [expr {$y1 - 0.45}] [expr {$y1 - 1.15}]]
            foreach rect [list $left $right] net [list $source $drain] level $levels {
                lassign $rect cx1 cy1 cx2 cy2
                set x [expr {$centre + ($cx1 + $cx2) / 2.0}]
                paint_rect m1 [expr {$centre + $cx1 - 0.03}] [expr {$level - 0.13}] \
                    [expr {$centre + $cx2 + 0.03}] [expr {$centre_y + $cy1}]
                stripe $tracks $net $x $level
            }

            # Gate above its contact
            lassign [centre $gate_rect] gx gy
            offset_stripe $tracks $gate [expr {$centre + $gx}] [expr {$centre_y + $gy}] 0 0.4

            # Body from the low end of the left tap, clear of a short gate's
            # contact. A pair's second device shares the first one's guard.
            if {$index == 0} {
                lassign $tap tx1 ty1 tx2 ty2
                set bx [expr {$centre + ($tx1 + $tx2) / 2.0}]
                set by [expr {$centre_y + $ty1 + 0.2}]
                mcon_at $bx $by
                offset_stripe $tracks $body $bx $by [expr {[llength $row] == 2 ? 0.45 : -0.45}] 0
            }
            incr index
        }
        set y [expr {$y2 + $device_gap}]
    }

    # Each p device keeps the generator's own well. A well merged over the
    # steering node's devices coupled every track above it to that node.

    # Tracks
    set height $y
    foreach slot [lsearch -all -inline -not -exact $tracks -] {
        set spans {}
        foreach net [split $slot /] {
            set low  [expr {[tcl::mathfunc::min {*}$::track_levels($net)] - 0.19}]
            set high [expr {[tcl::mathfunc::max {*}$::track_levels($net)] + 0.19}]
            if {$reach eq "all" || $net in $far} {
                set low 0
            }
            if {$reach eq "all" || $net in $reach} {
                set high $height
            }
            wire m3 0.42 [track_x $tracks $net] $low [track_x $tracks $net] $high
            lappend spans [list $low $high]
        }
        set spans [lsort -real -index 0 $spans]
        for {set k 1} {$k < [llength $spans]} {incr k} {
            if {[lindex $spans $k 0] - [lindex $spans [expr {$k - 1}] 1] < 0.3} {
                error "tracks of slot $slot overlap"
            }
        }
    }
    save $cell
    select top cell
    set ::cell_box($cell) [box values]
    select clear
    return $height
}

# Place an instance of a built cell with its own origin at x y
proc place_cell {cell name x y {flip 0}} {
    lassign $::cell_box($cell) x1 y1 x2 y2
    box values 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    if {$flip} {
        upsidedown
        move to [expr {[internal $x] + $x1}] [expr {[internal $y] - $y2}]
    } else {
        move to [expr {[internal $x] + $x1}] [expr {[internal $y] + $y1}]
    }
    select clear
}

# ==========================================================================
# Resistor row
# ==========================================================================

# Segment order: one half, then its mirror, so that every resistor has its
# centroid at the middle of the row
proc centroid_order {resistors pairs} {
    set counts [dict create]
    foreach {name w l segments nets} $resistors {
        if {$segments % 2} {
            error "resistor $name needs an even number of segments"
        }
        dict set counts $name [expr {$segments / 2}]
    }
    set paired [concat {*}$pairs]
    set half {}
    foreach {name w l segments nets} $resistors {
        if {[lsearch -exact $paired $name] < 0} {
            lappend half {*}[lrepeat [dict get $counts $name] $name]
        }
    }
    foreach pair $pairs {
        lassign $pair first second
        for {set k 0} {$k < [dict get $counts $first]} {incr k} {
            if {$k % 2} {
                lappend half $second $first
            } else {
                lappend half $first $second
            }
        }
    }
    return [concat $half [lreverse $half]]
}

proc resistor_variant {w} {
    set variant [string map {. p} [format %.2f $w]]
    if {$variant ni {0p35 0p69 1p41 2p85 5p73}} {
        error "res_high_po has no generator for w=$w"
    }
    return sky130_fd_pr__res_high_po_$variant
}

# Draws the row with its left edge at x0 and centre height y0. Returns the
# row's right edge and, for each net, its band stripe's height and extent.
proc build_resistors {x0 y0} {
    global resistors resistor_pairs resistor_gap band_pitch
    set order [centroid_order $resistors $resistor_pairs]
    foreach {name w l segments nets} $resistors {
        dict set segment_info $name [list $w [format %.2f [expr {double($l) / $segments}]] $nets]
        dict set used $name 0
    }

    # Place the segments
    set x $x0
    set ends {}
    set index 0
    foreach name $order {
        lassign [dict get $segment_info $name] w length nets
        set generator [resistor_variant $w]
        set instance ${name}_$index
        set placed [place_device $instance $generator [list w $w l $length guard 1] $x $y0 left]
        lassign $placed device px1 py1 px2 py2
        set centre_x [expr {($px1 + $px2) / 2.0}]
        set contacts [lsort -real -index 1 [device_rects $device xpolycontact]]
        lassign [centre [lindex $contacts 0]] bx by
        lassign [centre [lindex $contacts end]] tx ty
        set segment [dict get $used $name]
        dict set used $name [expr {$segment + 1}]
        lappend ends [list $name $segment [expr {$centre_x + $bx}] [expr {$y0 + $by}] [expr {$y0 + $ty}]]
        set x [expr {$px2 + $resistor_gap}]
        incr index
    }
    set right [expr {$x - $resistor_gap}]

    # Series chain: segment k runs from node k to node k+1, and the joints
    # alternate between the top and bottom bands, so both outer nodes land on top
    set top_nets {}
    set bottom_nets {}
    set pins {}
    foreach end $ends {
        lassign $end name segment x bottom_y top_y
        lassign [lindex [dict get $segment_info $name] 2] first last
        set segments [llength [lsearch -all -exact $order $name]]
        set lower_node [expr {$segment % 2 ? $segment : $segment + 1}]
        set upper_node [expr {$segment % 2 ? $segment + 1 : $segment}]
        foreach node [list $lower_node $upper_node] side {bottom top} {
            if {$node == 0} {
                set net $first
            } elseif {$node == $segments} {
                set net $last
            } else {
                set net ${name}_joint$node
            }
            lappend pins [list $net $x [expr {$side eq "top" ? $top_y : $bottom_y}]]
            if {$side eq "top" && $net ni $top_nets} {
                lappend top_nets $net
            }
            if {$side eq "bottom" && $net ni $bottom_nets} {
                lappend bottom_nets $net
            }
        }
    }
    if {[llength [lsort -unique [concat $top_nets $bottom_nets]]] != [llength $top_nets] + [llength $bottom_nets]} {
        error "a resistor node lands on both bands"
    }

    # Band stripes in metal2, reached by metal1 from each contact
    set top_edge -1e9
    set bottom_edge 1e9
    foreach end $ends {
        lassign $end name segment x by ty
        set top_edge [expr {max($top_edge, $ty)}]
        set bottom_edge [expr {min($bottom_edge, $by)}]
    }
    set bands [dict create]
    set k 0
    foreach net $top_nets {
        dict set bands $net y [expr {$top_edge + 1.6 + $k * $band_pitch}]
        incr k
    }
    set k 0
    foreach net $bottom_nets {
        dict set bands $net y [expr {$bottom_edge - 1.6 - $k * $band_pitch}]
        incr k
    }
    foreach pin $pins {
        lassign $pin net x y
        set band [dict get $bands $net y]
        paint_rect m1 [expr {$x - 0.125}] [expr {min($y, $band)}] [expr {$x + 0.125}] [expr {max($y, $band)}]
        via1_at $x $band
        if {[dict exists $bands $net x1]} {
            dict set bands $net x1 [expr {min($x, [dict get $bands $net x1])}]
            dict set bands $net x2 [expr {max($x, [dict get $bands $net x2])}]
        } else {
            dict set bands $net x1 $x
            dict set bands $net x2 $x
        }
    }
    dict for {net band} $bands {
        dict with band {
            wire m2 0.26 [expr {$x1 - 0.13}] $y [expr {$x2 + 0.13}] $y
        }
    }
    return [list $right $bands]
}

# ==========================================================================
# Ring wiring
# ==========================================================================

# Cells that each ring node reaches: its own output, the next cell's input
# and the pre-charge input three cells on
proc ring_nets {} {
    global stages
    set nets {}
    for {set k 0} {$k < $stages} {incr k} {
        lappend nets [list $k [list [list $k out] [list [expr {($k + 1) % $stages}] in] \
            [list [expr {($k + 3) % $stages}] pin]]]
    }
    return $nets
}

# Fewest channel tracks for the ring nodes, by left edge
proc assign_ring_tracks {nets} {
    set spans {}
    foreach net $nets {
        lassign $net k members
        set stagelist {}
        foreach member $members {
            lappend stagelist [lsearch -exact $::stage_order [lindex $member 0]]
        }
        lappend spans [list $k [tcl::mathfunc::min {*}$stagelist] [tcl::mathfunc::max {*}$stagelist]]
    }
    set track_ends {}
    set result [dict create]
    foreach span [lsort -integer -index 1 $spans] {
        lassign $span k low high
        set chosen -1
        for {set t 0} {$t < [llength $track_ends]} {incr t} {
            if {[lindex $track_ends $t] < $low} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $track_ends]
            lappend track_ends $high
        } else {
            lset track_ends $chosen $high
        }
        dict set result $k $chosen
    }
    return $result
}

# ==========================================================================
# Build
# ==========================================================================

# ---- cell slice and shared devices ---------------------------------------
set slice_height  [build_column vcro_slice $cell_devices $column_tracks $column_width $column_external $column_far]
set shared_tracks {vss vdd vdb aen aenb}
set shared_width  [expr {[llength $shared_tracks] * $track_pitch + 6.0}]
set shared_height [build_column vcro_shared $shared_devices $shared_tracks $shared_width all]

load vcro_pair
set ring_tracks [assign_ring_tracks [ring_nets]]
set ring_count  [expr {[tcl::mathfunc::max {*}[dict values $ring_tracks]] + 1}]

# Channel tracks from the array outwards. The vss track nearest the array
# is the shield between the rings' wiring and the other ring's cells, and
# the ring nodes lie next to it to keep their drops short.
set channel_nets [list vss]
for {set t 0} {$t < $ring_count} {incr t} {
    lappend channel_nets ring$t
}
lappend channel_nets vs vdd aenb
proc channel_y {ring net} {
    global channel_nets channel_pitch ring_pitch channel_offset slice_height
    set distance $channel_offset
    set previous ""
    foreach item $channel_nets {
        if {$previous ne ""} {
            if {[string match ring* $item] && [string match ring* $previous]} {
                set distance [expr {$distance + $ring_pitch}]
            } else {
                set distance [expr {$distance + $channel_pitch}]
            }
        }
        if {$item eq $net} {
            break
        }
        set previous $item
    }
    if {$item ne $net} {
        error "no channel track for $net"
    }
    if {$ring eq "a"} {
        return [expr {$slice_height + $distance}]
    }
    return [expr {-$distance}]
}
set channel_top    [expr {[channel_y a [lindex $channel_nets end]] + $channel_offset}]
set channel_bottom [expr {[channel_y b [lindex $channel_nets end]] - $channel_offset}]

# ---- shared block and resistor row, left of the array --------------------
set left_x -60.0
set shared_y0 [expr {($slice_height - $shared_height) / 2.0}]
place_cell vcro_shared shared $left_x $shared_y0

lassign [build_resistors [expr {$left_x + $shared_width + 4.0}] [expr {$slice_height / 2.0}]] resistor_right bands
dict for {net band} $bands {
    set y [dict get $band y]
    if {$y < 0 || $y > $slice_height} {
        error "resistor row is taller than the slices: lengthen them or add segments"
    }
}
set array_x0 [expr {ceil($resistor_right + 6.0)}]
set array_x1 [expr {$array_x0 + 2 * $stages * $column_width}]

# ---- interleaved slices --------------------------------------------------
# Columns run A0 B0 A14 B14 A1 B1 ..., and ring B's slices are flipped so that
# their wiring leaves the array on the opposite side from ring A's.
proc column_x {ring stage} {
    global array_x0 column_width
    set index [expr {2 * [lsearch -exact $::stage_order $stage] + ($ring eq "b" ? 1 : 0)}]
    return [expr {$array_x0 + $index * $column_width}]
}
for {set k 0} {$k < $stages} {incr k} {
    foreach ring {a b} {
        if {$ring eq "a"} {
            place_cell vcro_slice slice_$ring$k [column_x $ring $k] 0
        } else {
            place_cell vcro_slice slice_$ring$k [column_x $ring $k] $slice_height 1
        }
    }
}

# ---- channels ------------------------------------------------------------
foreach ring {a b} {
    foreach net {vss vs vdd aenb} {
        wire m4 0.4 $left_x [channel_y $ring $net] $array_x1 [channel_y $ring $net]
    }
}

# Slice tracks into their own channel, and vdd and aenb into the other
foreach ring {a b} {
    set edge [expr {$ring eq "a" ? $slice_height : 0.0}]
    set far  [expr {$ring eq "a" ? $channel_top : $channel_bottom}]
    for {set k 0} {$k < $stages} {incr k} {
        set x0 [column_x $ring $k]
        foreach net $column_external {
            if {$net in {in pin out}} {
                continue
            }
            set x [expr {$x0 + [track_x $column_tracks $net]}]
            set end [expr {$net eq "ph" ? $far : [channel_y $ring $net]}]
            wire m3 0.42 $x $edge $x $end
            if {$net eq "ph"} {
                label_at p$ring$k m3 $x [expr {$far - 0.3 * ($ring eq "a" ? 1 : -1)}] 1
            } else {
                via3_at $x [channel_y $ring $net]
            }
        }
        set other [expr {$ring eq "a" ? "b" : "a"}]
        set far_edge [expr {$ring eq "a" ? 0.0 : $slice_height}]
        foreach net $column_far {
            set x [expr {$x0 + [track_x $column_tracks $net]}]
            wire m3 0.42 $x $far_edge $x [channel_y $other $net]
            via3_at $x [channel_y $other $net]
        }
    }
}

# Ring nodes: one channel track each, dropped to the out, in and pin tracks
foreach ring {a b} {
    set edge [expr {$ring eq "a" ? $slice_height : 0.0}]
    foreach net [ring_nets] {
        lassign $net k members
        set y [channel_y $ring ring[dict get $ring_tracks $k]]
        set xs {}
        foreach member $members {
            lassign $member stage terminal
            set x [expr {[column_x $ring $stage] + [track_x $column_tracks $terminal]}]
            wire m3 0.42 $x $edge $x $y
            via3_at $x $y
            lappend xs $x
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        wire m4 0.4 [expr {$x1 - 0.2}] $y [expr {$x2 + 0.2}] $y
        label_at n$ring$k m4 $x1 $y
    }
}

# Shared block into both channels
foreach net {vss vdb aenb} {
    set x [expr {$left_x + [track_x $shared_tracks $net]}]
    set channel_net [expr {$net eq "vdb" ? "vdd" : $net}]
    foreach ring {a b} {
        set y [channel_y $ring $channel_net]
        set edge [expr {$ring eq "a" ? $shared_y0 + $shared_height : $shared_y0}]
        wire m3 0.42 $x $edge $x $y
        via3_at $x $y
    }
}
foreach net {vdd aen} {
    set x [expr {$left_x + [track_x $shared_tracks $net]}]
    label_at $net m3 $x [expr {$shared_y0 + $shared_height / 2.0}] 1
}
set label_x [expr {$array_x1 - 1.0}]
label_at vss m4 $label_x [channel_y a vss] 1
label_at vdb m4 $label_x [channel_y a vdd]
label_at aenb m4 $label_x [channel_y a aenb]

# Resistor nodes: vsa and vsb into their channels, the inputs as ports
foreach {net ring} {vsa a vsb b} {
    set band [dict get $bands $net]
    set x [dict get $band x1]
    set y [dict get $band y]
    via2_at $x $y
    wire m3 0.42 $x $y $x [channel_y $ring vs]
    via3_at $x [channel_y $ring vs]
    label_at $net m4 $label_x [channel_y $ring vs]
}
foreach net {vin_a vin_b vr} {
    set band [dict get $bands $net]
    label_at $net m2 [dict get $band x2] [dict get $band y] 1
}

# ---- output --------------------------------------------------------------
save vcro_pair
gds write vcro_pair.gds
puts "vcro_pair: [format %.1f [expr {($array_x1 - $left_x)}]] x [format %.1f [expr {$channel_top - $channel_bottom}]] um"
quit -noprompt
