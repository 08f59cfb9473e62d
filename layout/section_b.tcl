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
    via5 {m5 m6 0.62 0.62 1.3}
}
proc via {cut x y} {
    global via_shape
    lassign [dict get $via_shape $cut] below above size pad_below pad_above
    square $cut $x $y $size
    square $below $x $y $pad_below
    square $above $x $y $pad_above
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

# Each device is a cell of its own, drawn once. cell(NAME) holds its outline, its active
# area and the metal2 pads of its terminals: d, s and g for a transistor, top and bottom
# for a resistor.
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
    } else {
        sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l nx 1 guard 0 bar 0 doports 0]]
    }
    save $name
    set layers [read_mag $name]
    set pads [gather $layers {metal2 via1}]
    if {$kind in {n p}} {
        set outline [union [gather $layers {ndiff pdiff ndiffc pdiffc nmos pmos poly polycont metal1 via1 metal2}]]
        set active [union [gather $layers {ndiff pdiff ndiffc pdiffc nmos pmos}]]
        set sides {d s g}
    } else {
        set outline [union [gather $layers {ppolyres poly polycont metal1 via1 metal2}]]
        set active $outline
        set sides {top bottom}
    }
    foreach side $sides { set part($side) {} }
    foreach pad $pads {
        lassign $pad x1 y1 x2 y2
        if {$kind eq "r"} {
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
# the row, gates and resistor bottoms the channel below.
proc terminals {name} {
    global cell
    return [expr {[dict get $cell($name) kind] eq "r" ? {top bottom} : {d s g}}]
}
proc upward {terminal} { return [expr {$terminal in {d s top}}] }

# Resistors keep the generator's own array pitch.
proc gap {name} {
    global cell
    return [expr {[dict get $cell($name) kind] eq "r" ? 0.48 : 0.3}]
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

proc channel_nets {fingers up {extra {}}} {
    set nets $extra
    foreach finger $fingers {
        lassign $finger name terminal_nets
        foreach terminal [terminals $name] net $terminal_nets {
            if {[upward $terminal] == $up && $net ni $nets} { lappend nets $net }
        }
    }
    return [lsort $nets]
}

set track_pitch 0.6
set channel_margin 0.45
proc channel {nets y} {
    global tracks track_pitch channel_margin
    set index [array size tracks]
    set tracks($index) [dict create]
    foreach net $nets {
        dict set tracks($index) $net [expr {$y + $channel_margin + [llength [dict keys $tracks($index)]] * $track_pitch}]
    }
    return $index
}
proc channel_top {index} {
    global tracks channel_margin
    return [expr {[tcl::mathfunc::max {*}[dict values $tracks($index)]] + $channel_margin}]
}

# A metal2 stub from a pad to its track, with a via2 onto the bus there
proc stub {x y index net} {
    global tracks bus
    set track [dict get $tracks($index) $net]
    vwire m2 $y [expr {$track > $y ? $track + 0.15 : $track - 0.15}] $x 0.2
    via via2 $x $track
    dict lappend bus($index) $net $x
}

# Tie ring of substrate (p) or well (n) contacts around a box, its metal1 0.3 wide
set ring_width 0.36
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

# One row of kind n, p or r, its ring and its two channels, drawn from y upward.
# Returns the top of the upper channel.
proc draw_row {row y x_centre} {
    global cell ring_width tracks
    lassign $row kind fingers
    set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
    set below [channel [channel_nets $fingers 0] $y]

    set bottom 1e9
    set top -1e9
    foreach finger $fingers {
        lassign [dict get $cell([lindex $finger 0]) outline] x1 y1 x2 y2
        lassign [dict get $cell([lindex $finger 0]) active] ax1 ay1 ax2 ay2
        set bottom [expr {min($bottom, $y1 - $ay1)}]
        set top [expr {max($top, $y2 - $ay1)}]
    }
    set clearance [expr {$kind eq "r" ? 0.6 : 0.35}]
    set ring_bottom [expr {[channel_top $below] + 0.3}]
    set base [expr {$ring_bottom + $ring_width + $clearance - $bottom}]
    set ring_top [expr {$base + $top + $clearance + $ring_width}]
    set width [row_width $fingers]
    set x [expr {$x_centre - $width / 2.0}]
    set ring_left [expr {$x - $clearance - $ring_width}]
    set ring_right [expr {$x + $width + $clearance + $ring_width}]
    ring $kind $ring_left $ring_bottom $ring_right $ring_top
    if {$kind eq "p"} {
        rect nwell [expr {$ring_left - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$ring_right + 0.4}] [expr {$ring_top + 0.4}]
    }
    set above [channel [channel_nets $fingers 1 [list $rail]] [expr {$ring_top + 0.3}]]

    # the ring's tie at its upper left corner
    set tie_x [expr {$ring_left + $ring_width / 2.0}]
    set tie_y [expr {$ring_top - $ring_width / 2.0}]
    via via1 $tie_x $tie_y
    stub $tie_x $tie_y $above $rail

    foreach finger $fingers {
        lassign $finger name terminal_nets
        lassign [dict get $cell($name) active] ax1 ay1 ax2 ay2
        set origin_x [expr {$x - $ax1}]
        set origin_y [expr {$base - $ay1}]
        box [q $origin_x]um [q $origin_y]um [q $origin_x]um [q $origin_y]um
        getcell $name child 0 0
        foreach terminal [terminals $name] net $terminal_nets {
            lassign [dict get $cell($name) $terminal] px1 py1 px2 py2
            set pin_x [expr {$origin_x + ($px1 + $px2) / 2.0}]
            if {[upward $terminal]} {
                stub $pin_x [expr {$origin_y + $py2 - 0.1}] $above $net
            } else {
                stub $pin_x [expr {$origin_y + $py1 + 0.1}] $below $net
            }
        }
        set x [expr {$x + $ax2 - $ax1 + [gap $name]}]
    }
    return [channel_top $above]
}

# Buses along the tracks, and metal4 trunks joining the channels of a net. A port's
# trunk runs the whole height, so that the level above can meet it anywhere.
proc draw_nets {ports width height} {
    global bus tracks
    set spans [dict create]
    foreach index [array names bus] {
        dict for {net xs} $bus($index) {
            dict lappend spans $net [list $index [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
    set trunked $ports
    foreach net [lsort [dict keys $spans]] {
        if {$net ni $trunked && [llength [dict get $spans $net]] > 1} { lappend trunked $net }
    }
    set pitch [expr {double($width) / ([llength $trunked] + 1)}]
    if {$pitch < 0.8} { error "no room for [llength $trunked] trunks in $width um" }
    set trunks [dict create]
    foreach net $trunked {
        dict set trunks $net [q [expr {[dict size $trunks] * $pitch + $pitch}]]
    }
    dict for {net segments} $spans {
        set low $height
        set high 0
        foreach segment $segments {
            lassign $segment index x1 x2
            set y [dict get $tracks($index) $net]
            if {[dict exists $trunks $net]} {
                set x [dict get $trunks $net]
                set x1 [expr {min($x1, $x)}]
                set x2 [expr {max($x2, $x)}]
                via via3 $x $y
                set low [expr {min($low, $y)}]
                set high [expr {max($high, $y)}]
            }
            # at least the metal3 area rule
            set middle [expr {($x1 + $x2) / 2.0}]
            set half [expr {max(($x2 - $x1) / 2.0 + 0.15, 0.3)}]
            hwire m3 [expr {$middle - $half}] [expr {$middle + $half}] $y 0.3
        }
        if {[dict exists $trunks $net]} {
            if {$net in $ports} { lassign [list 0 $height] low high }
            vwire m4 [expr {$low - 0.15}] [expr {$high + 0.15}] [dict get $trunks $net] 0.3
        }
    }
    foreach net $ports {
        if {![dict exists $spans $net]} { error "port $net reaches no device" }
    }
    return $trunks
}

# A block of rows, drawn bottom up and centred. block(NAME) holds its size and the x of
# each port's trunk.
proc draw_block {name rows ports {least_width 0}} {
    global bus tracks block
    array unset bus
    array unset tracks
    set width $least_width
    foreach row $rows { set width [expr {max($width, [row_width [lindex $row 1]] + 2.0)}] }
    load $name -quiet
    set y 0
    foreach row $rows { set y [draw_row $row $y [expr {$width / 2.0}]] }
    set trunks [draw_nets $ports $width $y]
    save $name
    set block($name) [dict create width $width height $y trunks $trunks]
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
    set pm [device p 1 1]

    set rows {}
    # degeneration of the NMOS mirror
    lappend rows [list r [with_dummies [list $rn {vss vss}] [centroid [list \
        [list [list $rn {sx2 vss}] $u] [list [list $rn {sn2 vss}] $u] [list [list $rn {sz2 vss}] $zu]]]]]
    # NMOS mirror, diode MN2
    lappend rows [list n [with_dummies [list $nm {vss vss vss}] [centroid [list \
        [list [list $nm {xn sx2 n2}] $u] [list [list $nm {n2c sn2 n2}] $u] [list [list $nm {zn sz2 n2}] $zu]]]]]
    # NMOS cascodes
    lappend rows [list n [with_dummies [list $nc {vss vss vss}] [centroid [list \
        [list [list $nc {x xn vcasn}] $u] [list [list $nc {n2 n2c vcasn}] $u] [list [list $nc {z zn vcasn}] $zu]]]]]
    # tail and its switch
    lappend rows [list n [concat [lrepeat $u [list $ns {tsw vss en}]] [lrepeat [expr {2 * $u}] [list $nt {src tsw vbn}]] \
        [lrepeat $u [list $ns {tsw vss en}]]]]
    # input pair
    lappend rows [list n [with_dummies [list $np {vss vss vss}] [centroid [list \
        [list [list $np {d1 src y}] $u] [list [list $np {d2 src x}] $u]]]]]
    # correction sink, its switch, enable inverter and NMOS mirror pull-down
    lappend rows [list n [concat [lrepeat $zu [list $nk {z scn vcmfb}]] [lrepeat $u [list $nw {scn vss en}]] \
        [list [list $nl {enb vss en}] [list $nl {n2 vss enb}]]]]
    # correction source, its switch, enable inverter and PMOS mirror pull-ups
    lappend rows [list p [concat [lrepeat $u [list $pw {scp vdd enb}]] [lrepeat $zu [list $pk {z scp vbp}]] \
        [list [list $pl {enb vdd en}] [list $pl {d1 vdd en}] [list $pl {d2 vdd en}]]]]
    # PMOS cascodes
    lappend rows [list p [with_dummies [list $pc {vdd vdd vdd}] [centroid [list \
        [list [list $pc {z zp vcasp}] $zu] [list [list $pc {x xp vcasp}] $u] [list [list $pc {d1 d1c vcasp}] $u] \
        [list [list $pc {d2 d2c vcasp}] $u] [list [list $pc {n2 f2c vcasp}] $u]]]]]
    # PMOS mirrors, diodes MD1 and MD2 side by side
    lappend rows [list p [with_dummies [list $pm {vdd vdd vdd}] [centroid [list \
        [list [list $pm {zp sz1 d1}] $zu] [list [list $pm {xp sx1 d1}] $u] [list [list $pm {d1c sd1 d1}] $u] \
        [list [list $pm {d2c sd2 d2}] $u] [list [list $pm {f2c sf2 d2}] $u]]]]]
    # degeneration of the PMOS mirrors
    lappend rows [list r [with_dummies [list $rp {vss vss}] [centroid [list \
        [list [list $rp {vdd sz1}] $zu] [list [list $rp {vdd sx1}] $u] [list [list $rp {vdd sd1}] $u] \
        [list [list $rp {vdd sd2}] $u] [list [list $rp {vdd sf2}] $u]]]]]
    return $rows
}

set slice_ports {y x z vbn vbp vcasn vcasp vcmfb en vdd vss}

foreach {u z} {1 1 2 1 4 1 1 2 2 2 4 2} {
    draw_block slice_u${u}z$z [slice_rows $u $z] $slice_ports 32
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

# Check cells: a flat copy of a cell under the name of its schematic, with its ports
# labelled, written as GDS

proc write_check {cell name labels} {
    load $cell -quiet
    flatten $name
    load $name -quiet
    foreach label $labels {
        lassign $label net x y layer
        square $layer $x $y 0.3
        box [q $x]um [q $y]um [q $x]um [q $y]um
        label $net c $layer
    }
    gds write $name.gds
}

set labels {}
dict for {net x} [dict get $block(slice_u1z1) trunks] {
    if {$net in $slice_ports} { lappend labels [list $net $x [expr {[dict get $block(slice_u1z1) height] / 2.0}] m4] }
}
write_check slice_u1z1 cccii_u1z1 $labels
foreach z {1 2} {
    set labels {}
    dict for {net y} [dict get $bank(bank_z$z) lines] { lappend labels [list $net 1.0 $y m5] }
    write_check bank_z$z cccii_bank_z$z $labels
}
puts "section_b: done"
quit -noprompt
