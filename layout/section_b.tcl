# Section B of the channel filter, drawn with the kit's device generators.
# Magic runs it in the build folder and writes there a GDS of each cell that is checked.

# Geometry helpers, in microns on the 5 nm grid

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer y1 y2 x width} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A via with its pads: the cut's drawn size and the pads on the metals below and above
set via_shape {
    via1 {m1 m2 0.2 0.3 0.3}
    via2 {m2 m3 0.2 0.3 0.3}
    via3 {m3 m4 0.2 0.3 0.3}
    via4 {m4 m5 0.2 0.3 0.3}
    via5 {m5 m6 0.62 0.62 1.64}
    via6 {m6 m7 1.9 2.0 2.0}
}
proc via {cut x y} {
    global via_shape
    lassign [dict get $via_shape $cut] below above size pad_below pad_above
    square $cut $x $y $size
    square $below $x $y $pad_below
    square $above $x $y $pad_above
}

# A stack of vias from metal2 up to the given metal (m3 to m6), its landings large enough
# for the area rule
proc stack {x y top} {
    foreach cut {via2 via3 via4 via5} metal {m3 m4 m5 m6} {
        via $cut $x $y
        if {$metal eq $top} { return }
        square $metal $x $y 0.4
    }
}

# Device cells

# Rectangles of a saved cell by layer, in microns. Magic saves in units of 10 nm divided
# by the file's magscale.
proc read_mag {name} {
    set layers [dict create]
    set layer ""
    set unit 0.01
    set file [open $name.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> times divide]} { set unit [expr {0.01 * $times / $divide}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $file
    return $layers
}

proc union {boxes} {
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach b $boxes {
        set x1 [expr {min($x1, [lindex $b 0])}]
        set y1 [expr {min($y1, [lindex $b 1])}]
        set x2 [expr {max($x2, [lindex $b 2])}]
        set y2 [expr {max($y2, [lindex $b 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc gather {layers names} {
    set boxes {}
    foreach name $names {
        if {[dict exists $layers $name]} { lappend boxes {*}[dict get $layers $name] }
    }
    return $boxes
}

# Each device is a cell of its own, drawn once: kind n or p for a transistor, r for rppd,
# h for rhigh and c for cap_cmim. cell(NAME) holds its outline, its active area and the
# metal2 pads of its terminals: d, s and g for a transistor, top and bottom for a resistor.
proc device {kind w l} {
    global cell
    set name [string map {. p} "${kind}_w${w}_l${l}"]
    if {[info exists cell($name)]} { return $name }
    load $name -quiet
    box 0 0 0 0
    if {$kind in {n p}} {
        # The generator's vias crowd each other, or leave too little metal1, on a narrow
        # device, so those get their vias on metal1 tongues above the contacts and below the gate.
        set narrow [expr {$w < 0.4 || ($w < 0.58 && $l < 0.42)}]
        set parameters [dict merge [sg13g2::sg13_lv_${kind}mos_defaults] \
            [list w $w l $l nf 1 topc 0 botc 1 guard 0 doports 0]]
        if {$narrow} { dict set parameters viasrc 0; dict set parameters viadrn 0; dict set parameters viagate 0 }
        sg13g2::sg13_lv_${kind}mos_draw $parameters
        if {$narrow} {
            save $name
            set layers [read_mag $name]
            lassign [union [gather $layers {ndiff pdiff ndiffc pdiffc}]] x1 y1 x2 y2
            lassign [union [gather $layers {polycont}]] gx1 gy1 gx2 gy2
            set side [expr {$l / 2.0 + 0.19}]
            foreach x [list -$side $side] {
                vwire m1 [expr {$y2 - 0.2}] [expr {$y2 + 0.45}] $x 0.26
                rect via1 [expr {$x - 0.1}] [expr {$y2 + 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.35}]
                vwire m2 [expr {$y2 + 0.1}] [expr {$y2 + 0.4}] $x 0.2
            }
            vwire m1 [expr {$gy1 - 0.55}] $gy2 0 0.26
            rect via1 -0.1 [expr {$gy1 - 0.5}] 0.1 [expr {$gy1 - 0.3}]
            vwire m2 [expr {$gy1 - 0.55}] [expr {$gy1 - 0.25}] 0 0.2
        }
    } elseif {$kind eq "r"} {
        sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l nx 1 guard 0 bar 0 doports 0]]
    } elseif {$kind eq "h"} {
        sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] [list w $w l $l nx 1 guard 0 bar 0 doports 0]]
    } else {
        # The kit allows 5625 um2 in one MIM, so a larger capacitor is drawn as a column of
        # equal ones, their plates joined by the generator.
        set pieces [expr {int(ceil($w * $l / 5625.0))}]
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
            [list w $w l [q [expr {$l / $pieces}]] nx 1 ny $pieces doports 0]]
        save $name
        set layers [read_mag $name]
        set cell($name) [dict create kind c outline [union [gather $layers metal5]] \
            top [union [gather $layers {mimcapcontact metal6}]] bottom [union [gather $layers metal5]]]
        return $name
    }
    save $name
    set layers [read_mag $name]
    set pads [gather $layers {metal2 via1}]
    if {$kind in {n p}} {
        set outline [union [gather $layers {ndiff pdiff ndiffc pdiffc nmos pmos poly polycont metal1 via1 metal2}]]
        set active [union [gather $layers {ndiff pdiff ndiffc pdiffc nmos pmos}]]
        set sides {d s g}
    } else {
        set outline [union [gather $layers {ppolyres xpolyres poly polycont metal1 via1 metal2}]]
        set active $outline
        set sides {top bottom}
    }
    foreach side $sides { set part($side) {} }
    foreach pad $pads {
        lassign $pad x1 y1 x2 y2
        if {$kind in {r h}} {
            set side [expr {$y1 > 0 ? "top" : "bottom"}]
        } else {
            set x [expr {($x1 + $x2) / 2.0}]
            set side [expr {$x < -0.15 ? "d" : $x > 0.15 ? "s" : "g"}]
        }
        lappend part($side) $pad
    }
    set cell($name) [dict create kind $kind outline $outline active $active]
    foreach side $sides { dict set cell($name) $side [union $part($side)] }
    return $name
}

# Rows of fingers, channels and trunks

# A finger is {device {net of each terminal}}: drain, source and gate of a transistor, or
# top and bottom of a resistor. Drains, sources and resistor tops reach the channel above
# the row, gates and resistor bottoms the channel below. A row is {kind fingers}: n or p
# transistors, r for rppd and h for rhigh resistors. Every row but an rhigh one has a tie
# ring, whose rail (vss, or vdd for p) it reaches in the channel above.
proc terminals {name} {
    global cell
    return [expr {[dict get $cell($name) kind] in {r h} ? {top bottom} : {d s g}}]
}
proc upward {terminal} { return [expr {$terminal in {d s top}}] }

# Resistors keep the generator's own array pitch.
proc gap {name} {
    global cell
    return [expr {[dict get $cell($name) kind] in {r h} ? 0.48 : 0.3}]
}

proc row_width {fingers} {
    global cell
    set width 0
    foreach finger $fingers {
        set name [lindex $finger 0]
        lassign [dict get $cell($name) active] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + [gap $name]}]
    }
    return [expr {$width - [gap $name]}]
}

set ring_width 0.36
proc clearance {kind} { return [expr {$kind in {r h} ? 0.6 : 0.35}] }
proc rail {kind} { return [expr {$kind eq "p" ? "vdd" : "vss"}] }

# Where each finger of a row goes across, and the pins it puts into the channels below (2 r)
# and above (2 r + 1): {channel net x}
proc plan_row {row index x_centre} {
    global cell ring_width
    lassign $row kind fingers
    set width [row_width $fingers]
    set x [expr {$x_centre - $width / 2.0}]
    set ring_left [expr {$x - [clearance $kind] - $ring_width}]
    set places {}
    set pins {}
    if {$kind ne "h"} { lappend pins [list [expr {2 * $index + 1}] [rail $kind] [expr {$ring_left + $ring_width / 2.0}]] }
    foreach finger $fingers {
        lassign $finger name terminal_nets
        lassign [dict get $cell($name) active] ax1 ay1 ax2 ay2
        set origin_x [expr {$x - $ax1}]
        lappend places $origin_x
        foreach terminal [terminals $name] net $terminal_nets {
            lassign [dict get $cell($name) $terminal] px1 py1 px2 py2
            lappend pins [list [expr {2 * $index + [upward $terminal]}] $net [expr {$origin_x + ($px1 + $px2) / 2.0}]]
        }
        set x [expr {$x + $ax2 - $ax1 + [gap $name]}]
    }
    return [list $places $pins $ring_left [expr {$x - [gap $name] + [clearance $kind] + $ring_width}]]
}

# Tracks of a channel: each net's bus runs from its first pin to its last, or to its trunk,
# and nets whose buses do not meet share a track (left-edge packing). Returns {net track}.
# The mirror gates of a slice are its slowest nodes, so their buses keep the tracks on either
# side clear: each fF there adds excess phase to the section's loop.
set quiet_nets {d1 d2 n2}

# Whether a track is free from x1 to x2, in the caller's record of used spans {x1 x2 quiet}
proc track_free {used track x1 x2 {quiet_only 0}} {
    if {$track < 0 || ![dict exists $used $track]} { return 1 }
    foreach span [dict get $used $track] {
        lassign $span a b quiet
        if {($quiet || !$quiet_only) && $a < $x2 + 0.6 && $b > $x1 - 0.6} { return 0 }
    }
    return 1
}

proc pack_tracks {spans} {
    global quiet_nets
    set used [dict create]
    set tracks [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set quiet [expr {$net in $quiet_nets}]
        set neighbours_of [expr {$quiet ? 0 : 1}]
        set track 0
        while {![track_free $used $track $x1 $x2] || ![track_free $used [expr {$track - 1}] $x1 $x2 $neighbours_of]
               || ![track_free $used [expr {$track + 1}] $x1 $x2 $neighbours_of]} { incr track }
        dict lappend used $track [list $x1 $x2 $quiet]
        dict set tracks $net $track
    }
    return $tracks
}

set track_pitch 0.7
set channel_margin 0.4
proc track_count {tracks} {
    return [expr {[dict size $tracks] ? [tcl::mathfunc::max {*}[dict values $tracks]] + 1 : 1}]
}
proc channel_height {count} {
    global track_pitch channel_margin
    return [expr {2 * $channel_margin + ($count - 1) * $track_pitch}]
}

# Tie ring of substrate (n rows) or well (p rows) contacts around a box, its metal1 0.3 wide
proc ring {kind x1 y1 x2 y2} {
    global ring_width
    set t $ring_width
    if {$kind eq "p"} { lassign {nsd nsc} diffusion contact } else { lassign {psd psc} diffusion contact }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $t}] $x1 [expr {$y2 - $t}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $t}] $y2 [expr {$x2 - $t}] $y1 $x2 $y2] {
        rect $diffusion $a $b $c $d
        rect m1 [expr {$a + 0.03}] [expr {$b + 0.03}] [expr {$c - 0.03}] [expr {$d - 0.03}]
        rect $contact [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
}

# A metal2 stub from a pad to its track, with a via2 onto the bus there
proc stub {x y track} {
    vwire m2 $y [expr {$track > $y ? $track + 0.15 : $track - 0.15}] $x 0.2
    via via2 $x $track
}

# A block of rows, drawn bottom up and centred, with metal3 buses along its channels and
# metal4 trunks joining the channels of a net. A port's trunk also crosses the band of
# port_band either side of the block's middle, where the level above meets it on metal5.
# block(NAME) holds its size and the x of each trunk.
set port_band 16.0
proc plan_block {rows ports least_width} {
    global cell
    set width $least_width
    foreach row $rows { set width [expr {max($width, [row_width [lindex $row 1]] + 2.0)}] }

    # across: fingers, pins, and which nets need a trunk
    set plans {}
    set channels [dict create]
    set index 0
    foreach row $rows {
        set plan [plan_row $row $index [expr {$width / 2.0}]]
        lappend plans $plan
        foreach pin [lindex $plan 1] {
            lassign $pin channel net x
            dict lappend channels $channel $net $x
        }
        incr index
    }
    set reached [dict create]
    dict for {channel pins} $channels {
        foreach {net x} $pins { dict set reached $net $channel 1 }
    }
    set trunked $ports
    foreach net [lsort [dict keys $reached]] {
        if {$net ni $trunked && [dict size [dict get $reached $net]] > 1} { lappend trunked $net }
    }
    foreach net $ports {
        if {![dict exists $reached $net]} { error "port $net reaches no device" }
    }
    set pitch [expr {double($width) / ([llength $trunked] + 1)}]
    if {$pitch < 0.8} { error "no room for [llength $trunked] trunks in $width um" }

    # trunks in the order of their pins' mean x, so that each stands near its pins
    set centres {}
    foreach net $trunked {
        set xs {}
        dict for {channel pins} $channels {
            foreach {pin_net x} $pins { if {$pin_net eq $net} { lappend xs $x } }
        }
        lappend centres [list $net [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
    }
    set trunks [dict create]
    foreach centre [lsort -real -index 1 $centres] {
        dict set trunks [lindex $centre 0] [q [expr {([dict size $trunks] + 1) * $pitch}]]
    }

    # each channel's buses and their tracks
    set buses [dict create]
    set packed [dict create]
    dict for {channel pins} $channels {
        set extent [dict create]
        foreach {net x} $pins {
            if {[dict exists $trunks $net]} { dict lappend extent $net [dict get $trunks $net] }
            dict lappend extent $net $x
        }
        set spans {}
        dict for {net xs} $extent {
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            # at least the metal3 area rule
            set middle [expr {($x1 + $x2) / 2.0}]
            set half [expr {max(($x2 - $x1) / 2.0 + 0.15, 0.3)}]
            lappend spans [list $net [expr {$middle - $half}] [expr {$middle + $half}]]
        }
        dict set buses $channel $spans
        dict set packed $channel [pack_tracks $spans]
    }

    set counts [dict create]
    dict for {channel tracks} $packed { dict set counts $channel [track_count $tracks] }
    return [dict create width $width plans $plans trunks $trunks buses $buses packed $packed counts $counts]
}

# y of each track of a channel that starts at y, in the caller's track_y; returns the
# channel's top
proc channel_tracks {channel y} {
    global track_pitch channel_margin
    upvar packed packed counts counts track_y track_y
    if {[dict exists $packed $channel]} {
        dict for {net track} [dict get $packed $channel] {
            dict set track_y $channel $net [expr {$y + $channel_margin + $track * $track_pitch}]
        }
    }
    set count [expr {[dict exists $counts $channel] ? [dict get $counts $channel] : 1}]
    return [expr {$y + [channel_height $count]}]
}

proc draw_block {name rows ports {least_width 0} {floor {}}} {
    global cell block ring_width track_pitch channel_margin port_band
    set planned [plan_block $rows $ports $least_width]
    dict with planned {}
    dict for {channel count} $floor {
        if {![dict exists $counts $channel] || [dict get $counts $channel] < $count} { dict set counts $channel $count }
    }


    # up: each row between its two channels, with its ring, devices and stubs
    load $name -quiet
    set y 0
    set track_y [dict create]
    set index 0
    foreach row $rows plan $plans {
        lassign $row kind fingers
        lassign $plan places pins ring_left ring_right
        set below [expr {2 * $index}]
        set above [expr {2 * $index + 1}]
        set y [channel_tracks $below $y]

        set bottom 1e9
        set top -1e9
        foreach finger $fingers {
            lassign [dict get $cell([lindex $finger 0]) outline] x1 y1 x2 y2
            lassign [dict get $cell([lindex $finger 0]) active] ax1 ay1 ax2 ay2
            set bottom [expr {min($bottom, $y1 - $ay1)}]
            set top [expr {max($top, $y2 - $ay1)}]
        }
        set ring_bottom [expr {$y + 0.3}]
        set base [expr {$ring_bottom + $ring_width + [clearance $kind] - $bottom}]
        set ring_top [expr {$base + $top + [clearance $kind] + $ring_width}]
        set y [channel_tracks $above [expr {$ring_top + 0.3}]]

        if {$kind ne "h"} {
            ring $kind $ring_left $ring_bottom $ring_right $ring_top
            set tie_x [expr {$ring_left + $ring_width / 2.0}]
            set tie_y [expr {$ring_top - $ring_width / 2.0}]
            via via1 $tie_x $tie_y
            stub $tie_x $tie_y [dict get $track_y $above [rail $kind]]
        }
        if {$kind eq "p"} {
            rect nwell [expr {$ring_left - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$ring_right + 0.4}] [expr {$ring_top + 0.4}]
        }
        foreach finger $fingers origin_x $places {
            lassign $finger device terminal_nets
            lassign [dict get $cell($device) active] ax1 ay1 ax2 ay2
            set origin_y [expr {$base - $ay1}]
            box [q $origin_x]um [q $origin_y]um [q $origin_x]um [q $origin_y]um
            getcell $device child 0 0
            foreach terminal [terminals $device] net $terminal_nets {
                lassign [dict get $cell($device) $terminal] px1 py1 px2 py2
                set x [expr {$origin_x + ($px1 + $px2) / 2.0}]
                if {[upward $terminal]} {
                    stub $x [expr {$origin_y + $py2 - 0.1}] [dict get $track_y $above $net]
                } else {
                    stub $x [expr {$origin_y + $py1 + 0.1}] [dict get $track_y $below $net]
                }
            }
        }
        incr index
    }
    set height $y

    # buses and trunks
    set reach [dict create]
    dict for {channel spans} $buses {
        foreach span $spans {
            lassign $span net x1 x2
            set y [dict get $track_y $channel $net]
            hwire m3 $x1 $x2 $y 0.3
            if {[dict exists $trunks $net]} {
                via via3 [dict get $trunks $net] $y
                dict lappend reach $net $y
            }
        }
    }
    dict for {net x} $trunks {
        set ys [dict get $reach $net]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$net in $ports} {
            set low [expr {min($low, $height / 2.0 - $port_band)}]
            set high [expr {max($high, $height / 2.0 + $port_band)}]
        }
        vwire m4 [expr {$low - 0.15}] [expr {$high + 0.15}] $x 0.3
    }
    save $name
    set block($name) [dict create width $width height $height trunks $trunks counts $counts]
}

# Metal5 lines across a block, one for each port, joined to the port's trunk; the level above
# meets them with its own trunks. block(NAME) gets the y of each line.
proc port_lines {name ports pitch} {
    global block
    load $name -quiet
    set lines [dict create]
    set height [dict get $block($name) height]
    set width [dict get $block($name) width]
    foreach net $ports {
        set y [q [expr {$height / 2.0 + ([dict size $lines] - ([llength $ports] - 1) / 2.0) * $pitch}]]
        dict set lines $net $y
        hwire m5 0 $width $y 0.8
        via via4 [dict get $block($name) trunks $net] $y
    }
    save $name
    dict set block($name) lines $lines
}

# Orderings for matching

# Fingers of several devices in common centroid: half of each device's fingers on the
# left in turn, their mirror image on the right, and odd fingers in the middle in the
# order given.
proc centroid {devices} {
    set left {}
    set middle {}
    set halves {}
    foreach device $devices {
        lassign $device finger count
        lappend halves [expr {$count / 2}]
        if {$count % 2} { lappend middle $finger }
    }
    while {[tcl::mathop::+ {*}$halves] > 0} {
        for {set index 0} {$index < [llength $devices]} {incr index} {
            if {[lindex $halves $index] > 0} {
                lappend left [lindex $devices $index 0]
                lset halves $index [expr {[lindex $halves $index] - 1}]
            }
        }
    }
    return [concat $left $middle [lreverse $left]]
}

proc with_dummies {dummy fingers} { return [concat [list $dummy] $fingers [list $dummy]] }

# CCCII slice

# The slice of cells/cccii.sch with u units and Z ratio z, in rows from vss up to vdd.
# Each mirror row is in common centroid with its diode in the middle, and the pair row
# interleaves Y and X; the odd finger of a unit slice sits beside its partner.
proc slice_rows {u z} {
    set zu [expr {$z * $u}]
    set rn [device r 0.5 15]
    set rp [device r 0.5 30]
    set nm [device n 0.5 1]
    set nc [device n 4 0.5]
    set nt [device n 2 1]
    set ns [device n 2 0.13]
    set np [device n 2 0.5]
    set nk [device n 0.3 2]
    set nw [device n 1 0.13]
    set nl [device n 0.3 0.13]
    set pw [device p 1 0.13]
    set pk [device p 0.5 1]
    set pl [device p 0.3 0.13]
    set pc [device p 4 0.5]
    set pm [device p 0.6 0.6]

    set rows {}
    # degeneration of the NMOS mirror
    lappend rows [list r [with_dummies [list $rn {vss vss}] [centroid [list \
        [list [list $rn {sx2 vss}] $u] [list [list $rn {sn2 vss}] $u] [list [list $rn {sz2 vss}] $zu]]]]]
    # NMOS mirror, diode MN2
    lappend rows [list n [with_dummies [list $nm {vss vss vss}] [centroid [list \
        [list [list $nm {xn sx2 n2}] $u] [list [list $nm {n2c sn2 n2}] $u] [list [list $nm {zn sz2 n2}] $zu]]]]]
    # NMOS cascodes, and the NMOS mirror's pull-down beside them
    lappend rows [list n [concat [with_dummies [list $nc {vss vss vss}] [centroid [list \
        [list [list $nc {x xn vcasn}] $u] [list [list $nc {n2 n2c vcasn}] $u] [list [list $nc {z zn vcasn}] $zu]]]] \
        [list [list $nl {n2 vss enb}]]]]
    # correction sink, its switch and the enable inverter
    lappend rows [list n [concat [lrepeat $zu [list $nk {z scn vcmfb}]] [lrepeat $u [list $nw {scn vss en}]] \
        [list [list $nl {enb vss en}]]]]
    # correction source, its switch and the enable inverter
    lappend rows [list p [concat [lrepeat $u [list $pw {scp vdd enb}]] [lrepeat $zu [list $pk {z scp vbp}]] \
        [list [list $pl {enb vdd en}]]]]
    # tail and its switch
    lappend rows [list n [concat [lrepeat $u [list $ns {tsw vss en}]] [lrepeat [expr {2 * $u}] [list $nt {src tsw vbn}]] \
        [lrepeat $u [list $ns {tsw vss en}]]]]
    # input pair, right below the PMOS cascodes that its drains feed
    lappend rows [list n [with_dummies [list $np {vss vss vss}] [centroid [list \
        [list [list $np {d1 src y}] $u] [list [list $np {d2 src x}] $u]]]]]

    # PMOS cascodes, mirrors and their degeneration. The copies of MD1 stand in common centroid
    # about it on the left and those of MD2 on the right, so that d1 and d2 each span their own
    # group only; the mirrors' pull-ups stand between the groups in the cascode row.
    set groups [list \
        d1 [list [list z zp sz1 $zu] [list x xp sx1 $u] [list d1 d1c sd1 $u]] \
        d2 [list [list d2 d2c sd2 $u] [list n2 f2c sf2 $u]]]
    foreach {kind device} [list p $pc p $pm r $rp] {
        set fingers {}
        foreach {gate group} $groups {
            set devices {}
            foreach copy $group {
                lassign $copy drain middle source count
                set nets [dict get [list $pc [list $drain $middle vcasp] $pm [list $middle $source $gate] \
                    $rp [list vdd $source]] $device]
                lappend devices [list [list $device $nets] $count]
            }
            lappend fingers {*}[centroid $devices]
            if {$device eq $pc && $gate eq "d1"} { lappend fingers [list $pl {d1 vdd en}] [list $pl {d2 vdd en}] }
        }
        set dummy [expr {$kind eq "r" ? {vss vss} : {vdd vdd vdd}}]
        lappend rows [list $kind [with_dummies [list $device $dummy] $fingers]]
    }
    return $rows
}

set slice_ports {y x z vbn vbp vcasn vcasp vcmfb en vdd vss}

# The slices of a bank take the larger of their channels, so that their rows line up across
# the bank.
foreach z {1 2} {
    set floor [dict create]
    foreach u {1 2 4} {
        dict for {channel count} [dict get [plan_block [slice_rows $u $z] $slice_ports 32] counts] {
            if {![dict exists $floor $channel] || [dict get $floor $channel] < $count} { dict set floor $channel $count }
        }
    }
    foreach u {1 2 4} { draw_block slice_u${u}z$z [slice_rows $u $z] $slice_ports 32 $floor }
}

# Slice bank

# The slices of 1, 2 and 4 units side by side, their ports joined by metal5 lines across the
# bank. bank(NAME) holds its size and the y of each port's line.
set bank_ports {y x z vbn vbp vcasn vcasp vcmfb en2 en1 en0 vdd vss}
set bank_line_width 0.8
set bank_line_pitch 2.5

proc draw_bank {name z} {
    global block bank bank_ports bank_line_width bank_line_pitch
    load $name -quiet
    set x 0
    set height [dict get $block(slice_u1z$z) height]
    set lines [dict create]
    foreach net $bank_ports {
        dict set lines $net [q [expr {$height / 2.0 + ([dict size $lines] - 6) * $bank_line_pitch}]]
    }
    foreach u {1 2 4} enable {en0 en1 en2} {
        set slice slice_u${u}z$z
        box [q $x]um 0 [q $x]um 0
        getcell $slice child 0 0
        dict for {net trunk_x} [dict get $block($slice) trunks] {
            set line [expr {$net eq "en" ? $enable : $net}]
            if {[dict exists $lines $line]} { via via4 [expr {$x + $trunk_x}] [dict get $lines $line] }
        }
        set x [expr {$x + [dict get $block($slice) width] + 1.0}]
    }
    set width [expr {$x - 1.0}]
    dict for {net y} $lines { hwire m5 0 $width $y $bank_line_width }
    save $name
    set bank($name) [dict create width $width height $height lines $lines]
}

draw_bank bank_z1 1
draw_bank bank_z2 2

# Sizes of passives, read from the netlists so that the two cannot drift apart
set root [file dirname [file dirname [file normalize [info script]]]]
proc passive {name {netlist cells/section_b.spice}} {
    global root
    set file [open $root/$netlist]
    set text [read $file]
    close $file
    if {![regexp -line -nocase "^$name .* w=(\\S+)u l=(\\S+)u" $text -> w l]} { error "no $name in $netlist" }
    return [list $w $l]
}

# Cascode bias

# cells/cascode_bias.sch: its resistors, the NMOS sinks and their always-on switches, the PMOS
# source and diode, each multi-finger device as single fingers
proc cascode_rows {} {
    set rc [device r 0.5 30]
    set r0 [device r 0.5 12]
    set nt [device n 2 1]
    set ns [device n 2 0.13]
    set pd [device p 0.5 0.6]
    set ps [device p 0.5 1]
    return [list \
        [list r [with_dummies [list $rc {vss vss}] [list [list $rc {vdd sc}] [list $r0 {vcasn vcm}] [list $rc {vdd sc}]]]] \
        [list n [with_dummies [list $nt {vss vss vss}] [concat [lrepeat 2 [list $ns {tn vss vdd}]] [lrepeat 2 [list $nt {vcasp tn vbn}]] \
            [lrepeat 2 [list $nt {vcm tv vbn}]] [lrepeat 2 [list $ns {tv vss vdd}]]]]] \
        [list p [with_dummies [list $ps {vdd vdd vdd}] [concat [lrepeat 5 [list $ps {vcasn vdd vbp}]] [list [list $pd {vcasp sc vcasp}]] \
            [lrepeat 5 [list $ps {vcasn vdd vbp}]]]]]]
}

set cascode_ports {vbn vbp vcm vcasn vcasp vdd vss}
draw_block cascode_b [cascode_rows] $cascode_ports 32
port_lines cascode_b $cascode_ports 2.5

# Common-mode feedback (cells/cmfb.sch)

# A resistor drawn as a chain of equal segments in series, joined end to end: the fingers from
# net a to net b through name1, name2 ...
proc chain {device count a b name} {
    set fingers {}
    for {set index 1} {$index <= $count} {incr index} {
        set from [expr {$index == 1 ? $a : "$name[expr {$index - 1}]"}]
        set to [expr {$index == $count ? $b : "$name$index"}]
        lappend fingers [list $device [expr {$index % 2 ? [list $to $from] : [list $from $to]}]]
    }
    return $fingers
}

# The averaging resistors in rhigh segments of about 50 um, the two chains interleaved in pairs
# (ABBA); the error pair in common centroid; the loads in common centroid with their copies in
# the middle; the zero's resistor in two rppd segments.
proc cmfb_rows {} {
    lassign [passive XRAP build/cells/cmfb.spice] w_avg l_avg
    lassign [passive XRZ build/cells/cmfb.spice] w_zero l_zero
    set segments [expr {2 * int(round($l_avg / 100.0))}]
    set rh [device h $w_avg [q [expr {$l_avg / $segments}]]]
    set rz [device r $w_zero [q [expr {$l_zero / 2.0}]]]
    set np [device n 2 1]
    set ns [device n 2 0.13]
    set nd [device n 0.3 4]
    set pl [device p 1 2]

    set a [chain $rh $segments p avg ap]
    set b [chain $rh $segments avg n an]
    set averaging {}
    for {set index 0} {$index < $segments} {incr index 2} {
        set first [lrange $a $index [expr {$index + 1}]]
        set second [lrange $b $index [expr {$index + 1}]]
        lappend averaging {*}[expr {$index % 4 ? [concat $second $first] : [concat $first $second]}]
    }
    return [list \
        [list h [with_dummies [list $rh {vss vss}] $averaging]] \
        [list n [with_dummies [list $nd {vss vss vss}] [list [list $nd {dn vss dn}] [list $nd {vcmfb vss dn}]]]] \
        [list n [list [list $ns {tsw vss vdd}] [list $np {tail tsw vbn}] [list $np {tail tsw vbn}] [list $ns {tsw vss vdd}]]] \
        [list n [with_dummies [list $np {vss vss vss}] [centroid [list [list [list $np {da tail avg}] 4] \
            [list [list $np {db tail vcm}] 4]]]]] \
        [list p [with_dummies [list $pl {vdd vdd vdd}] [centroid [list [list [list $pl {da vdd da}] 10] \
            [list [list $pl {vcmfb vdd da}] 1] [list [list $pl {dn vdd db}] 1] [list [list $pl {db vdd db}] 10]]]]] \
        [list r [with_dummies [list $rz {vss vss}] [chain $rz 2 vcmfb cz rz]]]]
}

# The block's lines carry its ports and the two nets that its capacitors need (avg and cz).
set cmfb_lines {p n vcm vcmfb vbn vdd vss avg cz}
draw_block cmfb_rows_b [cmfb_rows] $cmfb_lines 120
port_lines cmfb_rows_b $cmfb_lines 2.5

# A capacitor with its plates brought down to metal5 lines below it on topmetal1 stubs: the top
# plate straight down at top_x, the bottom plate out on a metal5 tab to bottom_x, clear of the
# top plate. The stubs keep to their own 4 um grid columns.
proc capacitor_down {device x y_bottom top_x top_y bottom_x bottom_y} {
    global cell
    lassign [dict get $cell($device) outline] x1 y1 x2 y2
    set centre_y [expr {$y_bottom - $y1}]
    box [q $x]um [q $centre_y]um [q $x]um [q $centre_y]um
    getcell $device child 0 0
    lassign [dict get $cell($device) top] tx1 ty1 tx2 ty2
    vwire m6 $top_y [expr {$centre_y + $ty1 + 1.5}] $top_x 2.0
    via via5 $top_x $top_y
    set tab_y [expr {$centre_y + ($y1 + $y2) / 2.0}]
    hwire m5 [expr {$x + ($bottom_x > $x ? $x2 - 0.5 : $x1 + 0.5)}] [expr {$bottom_x + ($bottom_x > $x ? 0.31 : -0.31)}] $tab_y 0.8
    via via5 $bottom_x $tab_y
    vwire m6 $bottom_y $tab_y $bottom_x 2.0
    via via5 $bottom_x $bottom_y
}

# The CMFB in the coordinates of the section's left half: its block ends at x = -1, beside the
# axis, and its capacitors stand above it, clear of the grid columns where the section's trunks
# come up to the block's lines on either side.
proc draw_cmfb {name} {
    global block cell
    set cc [device c {*}[passive XCC build/cells/cmfb.spice]]
    set ca [device c {*}[passive XCAP build/cells/cmfb.spice]]
    load $name -quiet
    set width [dict get $block(cmfb_rows_b) width]
    set height [dict get $block(cmfb_rows_b) height]
    set x0 [expr {-1.0 - $width}]
    box [q $x0]um 0 [q $x0]um 0
    getcell cmfb_rows_b child 0 0
    set lines [dict get $block(cmfb_rows_b) lines]
    set caps_y [expr {$height + 3.0}]
    capacitor_down $cc -42 $caps_y -38 [dict get $lines cz] -86 [dict get $lines vss]
    capacitor_down $ca -94 $caps_y -94 [dict get $lines avg] -102 [dict get $lines n]
    capacitor_down $ca -110 $caps_y -110 [dict get $lines p] -118 [dict get $lines avg]
    save $name
    set block($name) [dict create width $width height $height lines $lines x0 $x0]
}
draw_cmfb cmfb_b



# Core of section B (biquad_b in cells/section_b.spice) and the whole section (section_b)

# The banks stand in two columns mirrored about x = 0, p halves on the left: forward pair at
# the bottom, then feedback and input pairs. Each bank port maps to a net of the section;
# the right column takes the mirror image of each differential net.
set core_banks {
    xf bank_z1 {y bp_p x bp_n z lp_p vcmfb vcmfb_lp}
    xb bank_z2 {y lp_p x xfb z bp_n vcmfb vcmfb_bp}
    xi bank_z2 {y in_p x xin z bp_p vcmfb vcmfb_bp}
}
set mirror {bp_p bp_n bp_n bp_p lp_p lp_n lp_n lp_p in_p in_n in_n in_p}
proc mirrored {net} {
    global mirror
    return [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}]
}

# Topmetal1 trunks over each column on a 4 um grid, x = -(2 + 4 k) on the left and the
# mirror image on the right; joined nets have a topmetal2 line between their two trunks. At
# k = 18 the right column carries lp_p up to its CMFB.
set column_nets {bp_p bp_n in_p vcmfb_lp vcmfb_bp en0 en1 en2 xin xfb lp_p vss vdd vbn vbp vcasn vcasp vcm lp_n}
set joined {bp_p bp_n vcmfb_lp vcmfb_bp en0 en1 en2 xin xfb vss vdd vbn vbp vcasn vcasp vcm lp_p}
proc column_x {side k} { return [expr {$side * (2 + 4 * $k)}] }
proc trunk_x {side net} {
    global column_nets
    set k [lsearch $column_nets [expr {$side < 0 ? $net : [mirrored $net]}]]
    if {$k < 0} { error "no trunk for $net" }
    return [column_x $side $k]
}

# Below the banks, a band of topmetal2 tracks joins the passives to the trunks that come down
# into it; each vertical piece in the band keeps a grid column of its own.
set tracks_below {vss lp_p lp_n xfb xin bp_p bp_n}
set descending {-1 {bp_p xfb lp_p vss} 1 {bp_n xin lp_n}}

# Below the core, in the caller's band: a topmetal1 stub rising from y to the track of net
# (rise); a capacitor with its top at the band's bottom (capacitor); a bottom plate reaching
# up on a metal5 tab at x, clear of the top plate, to rise from there (bottom_tab).
proc rise {x y net} {
    upvar pins pins track_y track_y
    vwire m6 $y [expr {[dict get $track_y $net] + 1.0}] $x 2.0
    via via6 $x [dict get $track_y $net]
    dict lappend pins $net $x
}
proc capacitor {device x_centre} {
    global cell
    upvar band_bottom band_bottom
    lassign [dict get $cell($device) outline] x1 y1 x2 y2
    set centre_y [expr {$band_bottom - $y2}]
    box [q $x_centre]um [q $centre_y]um [q $x_centre]um [q $centre_y]um
    getcell $device child 0 0
    return $centre_y
}
proc bottom_tab {x net} {
    upvar pins pins track_y track_y band_bottom band_bottom
    set tab_y [expr {$band_bottom + 2.0}]
    vwire m5 [expr {$band_bottom - 0.5}] [expr {$tab_y + 0.31}] $x 0.8
    via via5 $x $tab_y
    rise $x $tab_y $net
}

# A resistor at x with its top 2 um below the band: its top pad rises to the track of net, and
# its bottom pad is stacked up to metal low for the caller's plate, at the y it returns.
proc lead_resistor {device x net low} {
    global cell
    upvar pins pins track_y track_y band_bottom band_bottom
    lassign [dict get $cell($device) outline] x1 y1 x2 y2
    set resistor_y [expr {$band_bottom - 2.0 - $y2}]
    box [q $x]um [q $resistor_y]um [q $x]um [q $resistor_y]um
    getcell $device child 0 0
    lassign [dict get $cell($device) top] px1 py1 px2 py2
    set pad_y [expr {$resistor_y + ($py1 + $py2) / 2.0}]
    stack $x $pad_y m6
    rise $x $pad_y $net
    lassign [dict get $cell($device) bottom] px1 py1 px2 py2
    set low_y [expr {$resistor_y + ($py1 + $py2) / 2.0}]
    stack $x $low_y $low
    return $low_y
}

# A tied X capacitor at x_centre behind its series resistor at resistor_x: the resistor rises to
# net, its other pad joins the top plate on topmetal1, and the bottom plate goes to vss at tab_x.
proc tied_capacitor {capacitor x_centre resistor resistor_x net tab_x} {
    global cell
    upvar pins pins track_y track_y band_bottom band_bottom
    capacitor $capacitor $x_centre
    lassign [dict get $cell($capacitor) top] tx1 ty1 tx2 ty2
    set low_y [lead_resistor $resistor $resistor_x $net m6]
    set plate_x [expr {$resistor_x > $x_centre ? $x_centre + $tx2 - 1.0 : $x_centre + $tx1 + 1.0}]
    hwire m6 $resistor_x $plate_x $low_y 2.0
    bottom_tab $tab_x vss
}

# Where a trunk must reach: the caller's reach gets y for the trunk of net on a side
proc reach {net side y} {
    upvar reach reach
    dict lappend reach "$net $side" $y
}

proc draw_core {name with_cmfb} {
    global block bank cell core_banks column_nets joined tracks_below descending core section_ports
    # devices first, since drawing one makes it the edit cell
    set cbp [device c {*}[passive xcbp1]]
    if {[passive xcbp1] ne [passive xcbp2]} { error "the two halves of C_BP differ" }
    set clp [device c {*}[passive xclp]]
    set cxf [device c {*}[passive xcxf]]
    set cxi [device c {*}[passive xcxi]]
    set rlp [device r {*}[passive xrlp]]
    set rxf [device r {*}[passive xrxf]]
    set rxi [device r {*}[passive xrxi]]
    load $name -quiet
    set reach [dict create]

    # banks
    set y 0
    foreach {instance bank_cell ports} $core_banks {
        set width [dict get $bank($bank_cell) width]
        box [q [expr {-1.0 - $width}]]um [q $y]um [q [expr {-1.0 - $width}]]um [q $y]um
        getcell $bank_cell child 0 0
        box [q [expr {1.0 + $width}]]um [q $y]um [q [expr {1.0 + $width}]]um [q $y]um
        getcell $bank_cell h child 0 0
        dict for {port line_y} [dict get $bank($bank_cell) lines] {
            set net [expr {[dict exists $ports $port] ? [dict get $ports $port] : $port}]
            foreach side {-1 1} {
                set side_net [expr {$side < 0 ? $net : [mirrored $net]}]
                set x [trunk_x $side $side_net]
                via via5 $x [expr {$y + $line_y}]
                reach $side_net $side [expr {$y + $line_y}]
            }
        }
        set y [expr {$y + [dict get $bank($bank_cell) height] + 2.0}]
    }
    set top [expr {$y - 2.0}]

    # the two CMFBs above the columns, the one of the low-pass nodes mirrored on the right
    if {$with_cmfb} {
        set cmfb_y [expr {$top + 6.0}]
        foreach orientation {{} h} {
            box 0 [q $cmfb_y]um 0 [q $cmfb_y]um
            getcell cmfb_b {*}$orientation child 0 0
        }
        foreach side {-1 1} nets {{p bp_p n bp_n vcmfb vcmfb_bp} {p lp_p n lp_n vcmfb vcmfb_lp}} {
            foreach port {p n vcm vcmfb vbn vdd vss} {
                set net [expr {[dict exists $nets $port] ? [dict get $nets $port] : $port}]
                set line_y [expr {$cmfb_y + [dict get $block(cmfb_b) lines $port]}]
                via via5 [trunk_x $side $net] $line_y
                reach $net $side $line_y
            }
        }
    }

    # topmetal2 lines over the middle bank join the two trunks of each net on both sides
    set y [expr {[dict get $bank(bank_z1) height] + 12.0}]
    foreach net $joined {
        via via6 [trunk_x -1 $net] $y
        via via6 [trunk_x 1 $net] $y
        hwire m7 [trunk_x -1 $net] [trunk_x 1 $net] $y 2.0
        reach $net -1 $y
        reach $net 1 $y
        set y [expr {$y + 4.0}]
    }

    # passives below the band: each is placed with its top at the band's bottom
    set band_bottom -30.0
    set track_y [dict create]
    foreach net $tracks_below { dict set track_y $net [expr {-3.0 - 4.0 * [dict size $track_y]}] }
    set pins [dict create]
    foreach {side nets} $descending {
        foreach net $nets {
            set x [trunk_x $side $net]
            dict lappend pins $net $x
            via via6 $x [dict get $track_y $net]
            reach $net $side [dict get $track_y $net]
        }
    }

    # C_BP in two halves side by side, the left one's top plate on bp_p and the right one's on
    # bp_n, so that their bottom plates load the two nodes alike
    lassign [dict get $cell($cbp) outline] x1 y1 x2 y2
    set offset [expr {($x2 - $x1) / 2.0 + 1.0}]
    capacitor $cbp -$offset
    rise -6 [expr {$band_bottom - 1.5}] bp_p
    bottom_tab -10 bp_n
    capacitor $cbp $offset
    rise 6 [expr {$band_bottom - 1.5}] bp_n
    bottom_tab 10 bp_p

    # tied X capacitors, their series resistors on the inner side
    tied_capacitor $cxf -96 $rxf -78 xfb -98
    tied_capacitor $cxi 64 $rxi 46 xin 66

    # C_LP between its lead resistors: lp_p through R_LP to the top plate, lp_n through R_LN
    # to the bottom plate
    set clp_x 100
    capacitor $clp $clp_x
    lassign [dict get $cell($clp) top] tx1 ty1 tx2 ty2
    lassign [dict get $cell($clp) bottom] bx1 by1 bx2 by2
    set left [expr {$clp_x - 18}]
    set right [expr {$clp_x + 18}]
    set low_y [lead_resistor $rlp $left lp_p m6]
    hwire m6 $left [expr {$clp_x + $tx1 + 1.0}] $low_y 2.0
    lead_resistor $rlp $right lp_n m5
    hwire m5 [expr {$clp_x + $bx2 - 1.0}] $right $low_y 0.8

    # cascode bias under the trunks of its nets, which come down onto its metal5 lines
    set cascode_x [expr {-43.0 - [dict get $block(cascode_b) width]}]
    set cascode_y [expr {$band_bottom - [dict get $block(cascode_b) height]}]
    box [q $cascode_x]um [q $cascode_y]um [q $cascode_x]um [q $cascode_y]um
    getcell cascode_b child 0 0
    dict for {net line_y} [dict get $block(cascode_b) lines] {
        set x [trunk_x -1 $net]
        if {$x < $cascode_x + 1.0} { error "the cascode bias does not reach the trunk of $net" }
        via via5 $x [expr {$cascode_y + $line_y}]
        reach $net -1 [expr {$cascode_y + $line_y}]
    }
    reach vcm -1 0

    # tracks of the band
    dict for {net xs} $pins {
        hwire m7 [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] [dict get $track_y $net] 2.0
    }

    # trunks
    set labels {}
    dict for {key ys} $reach {
        lassign $key net side
        set x [trunk_x $side $net]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 3.0}]
        vwire m6 [expr {[tcl::mathfunc::min {*}$ys] - 1.0}] $high $x 2.0
        if {$net in $section_ports($name) && ($side < 0 || $net in {lp_n in_n})} { lappend labels [list $net $x [expr {$high - 1.0}] m6] }
    }
    save $name
    set core($name) $labels
}

set section_ports(core_b) {in_p in_n bp_p bp_n lp_p lp_n vbn vbp vcm vcmfb_bp vcmfb_lp en2 en1 en0 vdd vss}
set section_ports(section_b_top) {in_p in_n bp_p bp_n vbn vbp vcm en2 en1 en0 vdd vss}
draw_core core_b 0
draw_core section_b_top 1

# Check cells: a flat copy of a cell under the name of its schematic, with its ports
# labelled, written as GDS

# The bodies of its rhigh resistors go to NAME.rhigh, since the GDS alone cannot tell them
# from rppd until finish_gds.py adds their nSD.
proc write_check {cell name labels} {
    load $cell -quiet
    flatten $name
    load $name -quiet
    save $name
    set file [open $name.rhigh w]
    foreach body [gather [read_mag $name] xpolyres] { puts $file $body }
    close $file
    foreach label $labels {
        lassign $label net x y layer
        square $layer $x $y 0.3
        box [q $x]um [q $y]um [q $x]um [q $y]um
        label $net c $layer
    }
    gds write $name.gds
    if {[feedback count] > 0} {
        feedback save $name.feedback
        error "Magic reports [feedback count] problems in $name, listed in $name.feedback"
    }
}

set labels {}
dict for {net x} [dict get $block(slice_u1z1) trunks] {
    if {$net in $slice_ports} { lappend labels [list $net $x [expr {[dict get $block(slice_u1z1) height] / 2.0}] m4] }
}
write_check slice_u1z1 cccii_u1z1 $labels
foreach z {1 2} {
    set labels {}
    dict for {net y} [dict get $bank(bank_z$z) lines] { lappend labels [list $net 0.3 $y m5] }
    write_check bank_z$z cccii_bank_z$z $labels
}
set labels {}
dict for {net y} [dict get $block(cascode_b) lines] { lappend labels [list $net 0.3 $y m5] }
write_check cascode_b cascode_bias $labels
set labels {}
dict for {net y} [dict get $block(cmfb_b) lines] {
    if {$net ni {avg cz}} { lappend labels [list $net [expr {[dict get $block(cmfb_b) x0] + 0.3}] $y m5] }
}
write_check cmfb_b cmfb $labels
write_check core_b biquad_b $core(core_b)
write_check section_b_top section_b $core(section_b_top)
puts "section_b: done"
quit -noprompt
