# SA core layout

# Geometry is in um on the 5 nm grid. Horizontal wires between rows run on
# metal2 and vertical ones on metal3, so a crossing never connects unless a
# via2 is drawn. The top plates come down on metal4.

set grid 0.005
set track_pitch 0.6
set stub_width 0.38
set cell_gap 1.4
set spine_pitch 0.8

# Nets that join several channels rise in a corridor at the middle of the
# rows, P side to the left of the top plates and N side to the right.
# The comparator's clock rises between the two top plates, and the gate
# nets sit where the array's bottom-plate tracks come down, since their
# spines stop below the array's channel.
set plate_x 0.8
set spines_center {CLKB}
set spines_left {OPB VDD DP OP PHI1 INP BOTP2 BOTP1 BOTP0 GPP2 GPP1 GPP0 GNP2 BOTPT GNP1 GNP0}
set spines_right {ONB VSS DN ON PHI1B VCM INN BOTN2 BOTN1 GPN2 GPN1 GPN0 GNN2 BOTN0 BOTNT GNN1 GNN0}

# Half width of a row's corridor for the spines that pass through the row
proc corridor_for {nets} {
    global spines_left spines_right spine_pitch
    set count 0
    foreach net $nets {
        set count [expr {max($count, [lsearch $spines_left $net] + 1, [lsearch $spines_right $net] + 1)}]
    }
    return [expr {1.6 + $count * $spine_pitch + 1.0}]
}
set corridor [corridor_for [concat $spines_left $spines_right]]

# Round to the grid
proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

# Write a length for box
proc um {value} {
    return "[format %.3f [on_grid $value]]um"
}

# Paint a rectangle given in um
proc paint_rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw a via1 on a 0.26 um square, with the metals grown along y
proc via1 {x y} {
    paint_rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint_rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw a via2 with the kit procedure
proc via2 {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

# Draw a via3 with the kit procedure
proc via3 {x y} {
    box [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

# Stack local interconnect up to metal2
proc mcon_via1 {x y} {
    paint_rect li [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

# Pins and wires

set pins {}
set vertical {}

# Record a pin on metal3 that joins its net in a channel
proc add_pin {channel net x y} {
    global pins
    lappend pins [list $channel $net [on_grid $x] [on_grid $y]]
}

# Place a cell by its origin; getcell puts the fixed bounding box at the box
proc place_cell {name x y fixed} {
    load sa_core
    set x1 [expr {$x + [lindex $fixed 0]}]
    set y1 [expr {$y + [lindex $fixed 1]}]
    box [um $x1] [um $y1] [um $x1] [um $y1]
    getcell $name
}

# Read rectangles of some layers from a saved cell
proc read_rects {file layers} {
    set result [dict create]
    foreach layer $layers { dict set result $layer {} }
    set handle [open $file]
    set current ""
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set current $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {[dict exists $result $current]} {
                dict lappend result $current [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                    [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
            }
        } elseif {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set result bbox [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    return $result
}

# Devices

set protos [dict create]

# Gates are contacted at both ends unless a row asks for the end that faces
# its channel (top or bottom).
set gate_side both

# Draw one kit device in a cell of its own and learn its geometry
proc device_cell {type w l nf} {
    global protos gate_side
    set name [string map {. p} "${type}_w${w}_l${l}_nf${nf}"]
    set contacts [list topc 1 botc 1]
    if {$gate_side eq "top"} {
        append name _top
        set contacts [list topc 1 botc 0]
    } elseif {$gate_side eq "bottom"} {
        append name _bottom
        set contacts [list topc 0 botc 1]
    }
    if {[dict exists $protos $name]} { return $name }
    load $name
    box 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] [list w $w l $l nf $nf m 1] $contacts]
    sky130::sky130_fd_pr__${type}_draw $parameters
    save $name
    set shapes [read_rects $name.mag {ndiffc pdiffc polycont psubdiffcont nsubdiffcont nwell}]
    set stripes [lsort -real -unique [lmap r [concat [dict get $shapes ndiffc] [dict get $shapes pdiffc]] {
        expr {([lindex $r 0] + [lindex $r 2]) / 2.0}
    }]]

    # A gate contacted at one end moves the fingers off the cell's centre.
    set r [lindex [concat [dict get $shapes ndiffc] [dict get $shapes pdiffc]] 0]
    set shift [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
    set pads [lmap r [dict get $shapes polycont] {
        list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
    }]
    set ring [concat [dict get $shapes psubdiffcont] [dict get $shapes nsubdiffcont]]
    set ring_bottom 1e9
    foreach r $ring {
        set ring_bottom [expr {min($ring_bottom, ([lindex $r 1] + [lindex $r 3]) / 2.0)}]
    }
    set bbox [dict get $shapes bbox]
    set fixed $bbox
    foreach r [dict get $shapes nwell] {
        set bbox [list [expr {min([lindex $bbox 0], [lindex $r 0])}] [expr {min([lindex $bbox 1], [lindex $r 1])}] \
            [expr {max([lindex $bbox 2], [lindex $r 2])}] [expr {max([lindex $bbox 3], [lindex $r 3])}]]
    }
    set finger [expr {$w / 2.0}]
    set x_a [expr {[lindex $stripes 0] - 0.9}]
    set x_b [expr {[lindex $stripes end] + 0.9}]
    set top [expr {max([lindex $bbox 3], [gate_top $pads $finger] + 0.7)}]
    set bbox [list [expr {min([lindex $bbox 0], $x_a - 0.2)}] [lindex $bbox 1] \
        [expr {max([lindex $bbox 2], $x_b + 0.2)}] $top]
    dict set protos $name [dict create stripes $stripes pads $pads ring_bottom $ring_bottom \
        bbox $bbox fixed $fixed finger $finger shift $shift x_a $x_a x_b $x_b]
    return $name
}

# Height of the gate bar over the fingers
proc gate_top {pads finger} {
    set y_top ""
    foreach p $pads {
        if {[lindex $p 1] > 0} { set y_top [lindex $p 1] }
    }
    if {$y_top eq ""} {
        set y_top [expr {-[lindex [lindex $pads 0] 1]}]
    }
    return $y_top
}

# Place a device with its left edge at x and its ring bottom at y, and strap it
proc place_device {type w l nf x y net_a net_g net_b {mirrored 0} {facing 1}} {
    global protos
    set name [device_cell $type $w $l $nf]
    set geometry [dict get $protos $name]
    dict with geometry {}
    set ox [expr {$x - [lindex $bbox 0]}]
    set oy [expr {$y - $ring_bottom}]
    place_cell $name $ox $oy $fixed

    # strap terminal A on the side that faces the channel, B on the other
    set ya [expr {$oy + $shift + $facing * ($finger - 0.18)}]
    set yb [expr {$oy + $shift - $facing * ($finger - 0.18)}]
    set parity [expr {$mirrored && $nf % 2 == 1}]
    set a_stripes {}
    set b_stripes {}
    set index 0
    foreach s $stripes {
        set xs [expr {$ox + $s}]
        if {$index % 2 == $parity} {
            via1 $xs $ya
            lappend a_stripes $xs
        } else {
            via1 $xs $yb
            lappend b_stripes $xs
        }
        incr index
    }

    # A mirrored device takes A out on the right and B on the left.
    if {$mirrored} {
        set xa [expr {$ox + $x_b}]
        set xb [expr {$ox + $x_a}]
    } else {
        set xa [expr {$ox + $x_a}]
        set xb [expr {$ox + $x_b}]
    }
    set a_low [expr {min($xa, [lindex $a_stripes 0])}]
    set a_high [expr {max($xa, [lindex $a_stripes end])}]
    set b_low [expr {min($xb, [lindex $b_stripes 0])}]
    set b_high [expr {max($xb, [lindex $b_stripes end])}]
    paint_rect m2 [expr {$a_low - 0.14}] [expr {$ya - 0.18}] [expr {$a_high + 0.14}] [expr {$ya + 0.18}]
    paint_rect m2 [expr {$b_low - 0.14}] [expr {$yb - 0.18}] [expr {$b_high + 0.14}] [expr {$yb + 0.18}]
    via2 $xa $ya
    via2 $xb $yb

    # join the gate contacts and lift the gate to metal3
    set xg [expr {$ox + ([lindex $stripes 0] + [lindex $stripes end]) / 2.0}]
    set yt [expr {$oy + $facing * [gate_top $pads $finger]}]
    set x_low $xg
    set x_high $xg
    set bottoms {}
    set tops 0
    foreach p $pads {
        set px [expr {$ox + [lindex $p 0]}]
        if {$facing * [lindex $p 1] > 0} {
            incr tops
            set x_low [expr {min($x_low, $px)}]
            set x_high [expr {max($x_high, $px)}]
        } else {
            lappend bottoms $px
        }
    }
    if {[llength $bottoms] > 0} {
        # Contacts below the fingers are joined round the outer side.
        if {$mirrored} {
            set x_side [expr {$ox + [lindex $stripes end] + 0.45}]
        } else {
            set x_side [expr {$ox + [lindex $stripes 0] - 0.45}]
        }
        set yl [expr {$oy - $facing * [gate_top $pads $finger]}]
        set x_near $x_side
        foreach px $bottoms {
            set x_near [expr {$mirrored ? min($x_near, $px) : max($x_near, $px)}]
        }
        set x1 [expr {min($x_side, $x_near)}]
        set x2 [expr {max($x_side, $x_near)}]
        paint_rect m1 [expr {$x1 - 0.145}] [expr {$yl - 0.115}] [expr {$x2 + 0.145}] [expr {$yl + 0.115}]
        paint_rect m1 [expr {$x_side - 0.1}] [expr {$yl - 0.115}] [expr {$x_side + 0.1}] [expr {$yt + 0.115}]
        set x_low [expr {min($x_low, $x_side - 0.1)}]
        set x_high [expr {max($x_high, $x_side + 0.1)}]
    }
    paint_rect m1 [expr {$x_low - 0.145}] [expr {$yt - 0.115}] [expr {$x_high + 0.145}] [expr {$yt + 0.115}]
    set yg [expr {$yt + $facing * 0.5}]
    paint_rect m1 [expr {$xg - 0.13}] $yt [expr {$xg + 0.13}] $yg
    via1 $xg $yg
    via2 $xg $yg

    return [list [expr {$x + [lindex $bbox 2] - [lindex $bbox 0]}] [expr {$y + [lindex $bbox 3] - $ring_bottom}] \
        [list $net_a $xa $ya] [list $net_g $xg $yg] [list $net_b $xb $yb]]
}

# Place a row of devices; each entry is type w l nf net_a net_g net_b, and a
# gap entry leaves room. The row's body ties join along the ring bottoms.
proc device_row {channel x y entries body {facing 1}} {
    global cell_gap
    set x_start $x
    set top $y
    foreach entry $entries {
        if {[lindex $entry 0] eq "gap"} {
            set x [expr {$x + [lindex $entry 1]}]
            continue
        }
        lassign $entry type w l nf net_a net_g net_b mirrored
        if {$mirrored eq ""} { set mirrored 0 }
        set placed [place_device $type $w $l $nf $x $y $net_a $net_g $net_b $mirrored $facing]
        set x [expr {[lindex $placed 0] + $cell_gap}]
        set top [expr {max($top, [lindex $placed 1])}]
        foreach terminal [lrange $placed 2 end] {
            lassign $terminal net px py
            add_pin $channel $net $px $py
        }
    }

    # tie the rings and take the tie to metal3 at the left end
    paint_rect li [expr {$x_start - 1.2}] [expr {$y - 0.085}] [expr {$x - $cell_gap}] [expr {$y + 0.085}]
    mcon_via1 [expr {$x_start - 1.0}] $y
    via2 [expr {$x_start - 1.0}] $y
    add_pin $channel $body [expr {$x_start - 1.0}] $y
    return [list [expr {$x - $cell_gap}] $top]
}

# Standard cells

# Each pin is reached at a point of its local interconnect, from the kit's
# LEF, and leaves west, east or north so that no two stubs of a cell meet.
set cell_pins [dict create \
    nand2_1 {A {1.105 1.20 e} B {0.26 1.19 w} Y {0.70 1.90 n}} \
    nand2_2 {A {1.60 1.20 e} B {0.26 1.20 w} Y {1.52 2.05 n}} \
    nand2_4 {A {3.90 1.20 e} B {0.26 1.20 w} Y {2.36 2.05 n}} \
    nor2_2 {A {0.30 1.175 w} B {1.60 1.175 e} Y {1.54 1.93 n}} \
    nor2_4 {A {0.30 1.175 w} B {3.32 1.175 e} Y {2.80 1.595 n}} \
    inv_4 {A {0.30 1.20 w} Y {1.57 2.05 n}}]
set cell_width [dict create nand2_1 1.38 nand2_2 2.30 nand2_4 4.14 nor2_2 2.30 nor2_4 4.14 inv_4 2.30 \
    tapvpwrvgnd_1 0.46]

# Place kit cells in a row, each with its pins lifted to metal3 beside it
proc cell_row {channel x y entries} {
    global cell_pins cell_width
    set x_start $x
    load sa_core
    foreach entry $entries {
        set kind [lindex $entry 0]
        if {$kind eq "gap"} {
            set x [expr {$x + [lindex $entry 1]}]
            continue
        }
        box [um $x] [um $y] [um $x] [um $y]
        getcell sky130_fd_sc_hd__$kind
        set width [dict get $cell_width $kind]
        if {$kind ne "tapvpwrvgnd_1"} {
            foreach {port net} [lrange $entry 1 end] {
                lassign [dict get $cell_pins $kind $port] px py side
                set px [expr {$x + $px}]
                set py [expr {$y + $py}]
                paint_rect mcon [expr {$px - 0.085}] [expr {$py - 0.085}] [expr {$px + 0.085}] [expr {$py + 0.085}]
                via1 $px $py
                switch $side {
                    w { set sx [expr {$x - 0.6}] }
                    e { set sx [expr {$x + $width + 0.6}] }
                    n { set sx $px }
                }
                paint_rect m2 $px [expr {$py - 0.18}] $sx [expr {$py + 0.18}]
                via2 $sx $py
                add_pin $channel $net $sx $py
            }
            set x_end [expr {$x + $width}]
            set x [expr {$x + $width + 2.0}]
        } else {
            set x_end [expr {$x + $width}]
            set x [expr {$x + $width + 0.77}]
        }
    }

    # continue the wells and rails over the gaps
    paint_rect nwell [expr {$x_start - 0.19}] [expr {$y + 1.305}] [expr {$x_end + 0.19}] [expr {$y + 2.91}]
    paint_rect m1 [expr {$x_start - 3.0}] [expr {$y - 0.24}] $x_end [expr {$y + 0.24}]
    paint_rect m1 [expr {$x_start - 3.0}] [expr {$y + 2.48}] $x_end [expr {$y + 2.96}]
    via1 [expr {$x_start - 1.6}] $y
    via2 [expr {$x_start - 1.6}] $y
    add_pin $channel VSS [expr {$x_start - 1.6}] $y
    via1 [expr {$x_start - 2.4}] [expr {$y + 2.72}]
    via2 [expr {$x_start - 2.4}] [expr {$y + 2.72}]
    add_pin $channel VDD [expr {$x_start - 2.4}] [expr {$y + 2.72}]
    return [list $x_end [expr {$y + 2.96}]]
}

# Channels

set channel_tracks [dict create]

# Give every net of a channel a metal2 track, from y upwards or downwards
proc make_channel {channel y direction {order {}} {pitch ""}} {
    global pins track_pitch channel_tracks
    if {$pitch eq ""} { set pitch $track_pitch }
    set nets {}
    foreach p $pins {
        if {[lindex $p 0] eq $channel && [lsearch $nets [lindex $p 1]] < 0} {
            lappend nets [lindex $p 1]
        }
    }
    if {[llength $order] > 0} {
        set listed {}
        foreach net $order {
            if {[lsearch $nets $net] >= 0} { lappend listed $net }
        }
        foreach net $nets {
            if {[lsearch $listed $net] < 0} { lappend listed $net }
        }
        set nets $listed
    }

    # Keep the top plates on the far tracks, beside each other and a supply,
    # so that no switching net runs along one plate and not the other.
    if {[llength $order] == 0 && [lsearch $nets TOPP] >= 0} {
        set plates {}
        foreach net {VDD VSS TOPP TOPN} {
            set index [lsearch $nets $net]
            if {$index >= 0} {
                set nets [lreplace $nets $index $index]
                lappend plates $net
            }
        }
        set nets [concat $nets $plates]
    }
    set tracks [dict create]
    set k 0
    foreach net $nets {
        dict set tracks $net [on_grid [expr {$y + $direction * (0.9 + $k * $pitch)}]]
        incr k
    }
    dict set channel_tracks $channel $tracks
    return [expr {$y + $direction * (0.9 + $k * $pitch + 0.6)}]
}

# Place of a net's spine in the corridor, or nothing
proc spine_x {net} {
    global spines_left spines_right spines_center spine_pitch
    set left [lsearch $spines_left $net]
    set right [lsearch $spines_right $net]
    if {[lsearch $spines_center $net] >= 0} { return 0.0 }
    if {$left >= 0} { return [expr {-1.6 - $left * $spine_pitch}] }
    if {$right >= 0} { return [expr {1.6 + $right * $spine_pitch}] }
    return ""
}

# Draw the stubs and tracks; tracks of nets in several channels reach their spine
proc draw_channels {spine_start} {
    global pins channel_tracks stub_width spine_pitch vertical
    set spans [dict create]
    dict for {channel tracks} $channel_tracks {
        dict for {net ty} $tracks {
            dict lappend spans $net $ty
        }
    }
    set spines [dict create]
    set x $spine_start
    dict for {net levels} $spans {
        if {[llength $levels] < 2 || [lsearch {TOPP TOPN} $net] >= 0} continue
        set sx [spine_x $net]
        if {$sx ne ""} {
            dict set spines $net $sx
        } else {
            puts "net $net has no place in the corridor, so it rises at x = $x"
            dict set spines $net $x
            set x [expr {$x + $spine_pitch}]
        }
    }
    set half [expr {$stub_width / 2.0}]
    set twins {DP DN DN DP OP ON ON OP OPB ONB ONB OPB TOPP TOPN TOPN TOPP}
    set extents [dict create]
    dict for {channel tracks} $channel_tracks {
        dict for {net ty} $tracks {
            set low 1e9
            set high -1e9

            # A twin's stubs rise as far as the other twin's track, so both
            # carry the same length of metal3.
            set twin_ty $ty
            if {[dict exists $twins $net] && [dict exists $tracks [dict get $twins $net]]} {
                set twin_ty [dict get $tracks [dict get $twins $net]]
            }
            foreach p $pins {
                lassign $p c n px py
                if {$c ne $channel || $n ne $net} continue
                if {$py < $ty} {
                    set reach [expr {max($ty, $twin_ty) + 0.165}]
                } else {
                    set reach [expr {min($ty, $twin_ty) - 0.165}]
                }
                paint_rect m3 [expr {$px - $half}] $py [expr {$px + $half}] $reach
                via2 $px $ty
                set low [expr {min($low, $px)}]
                set high [expr {max($high, $px)}]
            }
            foreach extra [lsearch -all -inline -index 0 $vertical $net] {
                set ex [lindex $extra 1]
                set low [expr {min($low, $ex)}]
                set high [expr {max($high, $ex)}]
            }
            if {[dict exists $spines $net]} {
                set sx [dict get $spines $net]
                set low [expr {min($low, $sx)}]
                set high [expr {max($high, $sx)}]
                via2 $sx $ty
            }
            dict set extents $channel $net [list $low $high]
        }
    }

    # Give each twin the mirror of the other's reach, so that a pair drawn
    # outside its twin (A B B A) carries no more wire than the twin.
    foreach {one other} {DP DN OP ON OPB ONB TOPP TOPN} {
        dict for {channel tracks} $channel_tracks {
            if {![dict exists $tracks $one] || ![dict exists $tracks $other]} continue
            lassign [dict get $extents $channel $one] low_one high_one
            lassign [dict get $extents $channel $other] low_other high_other
            set low [expr {min($low_one, -$high_other)}]
            set high [expr {max($high_one, -$low_other)}]
            dict set extents $channel $one [list $low $high]
            dict set extents $channel $other [list [expr {-$high}] [expr {-$low}]]
        }
    }

    dict for {channel tracks} $channel_tracks {
        dict for {net ty} $tracks {
            lassign [dict get $extents $channel $net] low high
            paint_rect m2 [expr {$low - 0.14}] [expr {$ty - 0.19}] [expr {$high + 0.14}] [expr {$ty + 0.19}]
        }
    }
    dict for {net sx} $spines {
        set levels [lsort -real [dict get $spans $net]]
        paint_rect m3 [expr {$sx - $half}] [lindex $levels 0] [expr {$sx + $half}] [lindex $levels end]
    }
    return $spines
}

# Capacitor array

set unit_pitch_x 10.5
set unit_pitch_y 8.6

# Common centroid of the eight units of each side, P in columns 0 and 2
set array_map {
    {P2 N2 P2 N2}
    {P1 NT PT N1}
    {P0 N1 P1 N0}
    {P2 N2 P2 N2}
}

# Track of each bottom-plate net beside its column, counted from the column
set column_tracks {
    {P2 P1 P0}
    {N2 NT N1}
    {P2 PT P1}
    {N2 N1 N0}
}

# Draw the 50 fF unit once and learn its plates
proc proto_mim {} {
    global protos
    set name cap_mim_unit
    if {[dict exists $protos $name]} { return $name }
    load $name
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 4.85 l 4.85}]
    save $name
    set shapes [read_rects $name.mag {metal3 mimcap}]
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r [dict get $shapes metal3] {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    set c1 1e9; set c2 -1e9
    foreach r [dict get $shapes mimcap] {
        set c1 [expr {min($c1, [lindex $r 0])}]
        set c2 [expr {max($c2, [lindex $r 2])}]
    }
    dict set protos $name [dict create plate [list $x1 $y1 $x2 $y2] cap_x [expr {($c1 + $c2) / 2.0}] \
        fixed [dict get $shapes bbox]]
    return $name
}

proc unit_center {column row} {
    global unit_pitch_x unit_pitch_y array_x array_y
    return [list [expr {$array_x + $column * $unit_pitch_x}] [expr {$array_y + $row * $unit_pitch_y}]]
}

# Place one unit with its cell origin at the unit centre
proc place_unit {column row} {
    global protos
    lassign [unit_center $column $row] x y
    set name [proto_mim]
    place_cell $name $x $y [dict get $protos $name fixed]
}

# Build the array with its bottom edge at y_bottom, centred on x = 0
proc cap_array {y_bottom} {
    global protos array_x array_y unit_pitch_x unit_pitch_y array_map column_tracks
    set name [proto_mim]
    lassign [dict get $protos $name plate] px1 py1 px2 py2
    set cap_x [dict get $protos $name cap_x]
    set array_x [expr {-1.5 * $unit_pitch_x}]
    set array_y [expr {$y_bottom + $unit_pitch_y - $py1}]

    # place the active units and the ring of dummies
    for {set row -1} {$row <= 4} {incr row} {
        for {set column -1} {$column <= 4} {incr column} {
            place_unit $column $row
        }
    }

    # short each dummy through its bottom-plate strap
    for {set row -1} {$row <= 4} {incr row} {
        for {set column -1} {$column <= 4} {incr column} {
            if {$row >= 0 && $row <= 3 && $column >= 0 && $column <= 3} continue
            lassign [unit_center $column $row] x y
            paint_rect m4 [expr {$x + $cap_x + 1.5}] [expr {$y - 1.0}] [expr {$x + $px2 - 0.3}] [expr {$y + 1.0}]
        }
    }

    # join the dummies into one ring, open under the centre gap
    for {set column -1} {$column < 4} {incr column} {
        foreach row {-1 4} {
            if {$row == -1 && $column == 1} continue
            lassign [unit_center $column $row] x y
            paint_rect m3 [expr {$x + $px2}] [expr {$y - 0.5}] [expr {$x + $unit_pitch_x + $px1}] [expr {$y + 0.5}]
        }
    }
    for {set row -1} {$row < 4} {incr row} {
        foreach column {-1 4} {
            lassign [unit_center $column $row] x y
            paint_rect m3 [expr {$x - 0.5}] [expr {$y + $py2}] [expr {$x + 0.5}] [expr {$y + $unit_pitch_y + $py1}]
        }
    }
    lassign [unit_center -1 -1] x y
    add_pin 5 VSS $x [expr {$y + $py1}]

    # bring each bottom plate to its metal2 track beside the column
    set y_pin [expr {$y_bottom - 1.5}]
    lassign [unit_center 0 3] - y_top
    for {set column 0} {$column < 4} {incr column} {
        lassign [unit_center $column 0] x -
        set nets [lindex $column_tracks $column]
        for {set k 0} {$k < 3} {incr k} {
            if {$column < 2} {
                set tx [on_grid [expr {$x + $px1 - 0.6 - $k * 0.7}]]
            } else {
                set tx [on_grid [expr {$x + $px2 + 0.6 + $k * 0.7}]]
            }
            set net [lindex $nets $k]
            paint_rect m2 [expr {$tx - 0.15}] $y_pin [expr {$tx + 0.15}] [expr {$y_top + 0.3}]
            via2 $tx $y_pin
            add_pin 5 BOT$net $tx $y_pin
            for {set row 0} {$row < 4} {incr row} {
                if {[lindex $array_map $row $column] ne $net} continue
                lassign [unit_center $column $row] ux uy
                if {$column < 2} {
                    paint_rect m3 [expr {$tx - 0.19}] [expr {$uy - 0.25}] [expr {$ux + $px1}] [expr {$uy + 0.25}]
                } else {
                    paint_rect m3 [expr {$ux + $px2}] [expr {$uy - 0.25}] [expr {$tx + 0.19}] [expr {$uy + 0.25}]
                }
                via2 $tx $uy
            }
        }
    }

    # strap the top plates by column and join each side below row 0
    lassign [unit_center 0 0] - y0
    set y1 [expr {$y0 + $py1 - 1.425}]
    set y2 [expr {$y1 - 1.0}]
    for {set column 0} {$column < 4} {incr column} {
        lassign [unit_center $column 0] x -
        set xs [expr {$x + $cap_x}]
        if {$column % 2 == 0} {
            paint_rect m4 [expr {$xs - 0.5}] $y1 [expr {$xs + 0.5}] $y_top
            via3 $xs $y1
        } else {
            paint_rect m4 [expr {$xs - 0.5}] [expr {$y2 - 0.25}] [expr {$xs + 0.5}] $y_top
        }
    }
    lassign [unit_center 0 0] x0 -
    lassign [unit_center 2 0] x2 -
    paint_rect m3 [expr {$x0 + $cap_x - 0.21}] [expr {$y1 - 0.2}] [expr {$x2 + $cap_x + 0.21}] [expr {$y1 + 0.2}]
    lassign [unit_center 1 0] x1 -
    lassign [unit_center 3 0] x3 -
    paint_rect m4 [expr {$x1 + $cap_x - 0.5}] [expr {$y2 - 0.25}] [expr {$x3 + $cap_x + 0.5}] [expr {$y2 + 0.25}]

    # The two top plates leave through the centre gap side by side, and the
    # P plate changes to metal4 below the array so that both run on metal4.
    global plate_x
    paint_rect m3 [expr {-$plate_x - 0.2}] $y_pin [expr {-$plate_x + 0.2}] [expr {$y1 + 0.2}]
    via3 -$plate_x $y_pin
    paint_rect m4 [expr {$plate_x - 0.2}] $y_pin [expr {$plate_x + 0.2}] [expr {$y2 + 0.25}]
    return [list $y_pin [expr {$array_y + 4 * $unit_pitch_y + $py2}] [expr {$array_x - $unit_pitch_x + $px1}] \
        [expr {$array_x + 4 * $unit_pitch_x + $px2}]]
}

# Row width of a list of devices
proc row_width {entries} {
    global protos cell_gap
    set width 0
    foreach entry $entries {
        lassign $entry type w l nf
        set name [device_cell $type $w $l $nf]
        set bbox [dict get $protos $name bbox]
        set width [expr {$width + [lindex $bbox 2] - [lindex $bbox 0] + $cell_gap}]
    }
    return $width
}

# Place a row in two mirrored halves round a gap at x = 0
proc split_row {channel y left right body half_width {facing 1}} {
    global cell_gap
    set x_start [expr {-[row_width $left] + $cell_gap - $half_width}]
    set entries [concat $left [list [list gap [expr {2 * $half_width - $cell_gap}]]] $right]
    return [device_row $channel $x_start $y $entries $body $facing]
}

# Stubs of one device with its left edge at x, as a list of x and net
proc device_stubs {entry x mirrored} {
    global protos
    lassign $entry type w l nf net_a net_g net_b
    set name [device_cell $type $w $l $nf]
    set geometry [dict get $protos $name]
    set stripes [dict get $geometry stripes]
    set ox [expr {$x - [lindex [dict get $geometry bbox] 0]}]
    set xa [expr {$ox + [dict get $geometry x_a]}]
    set xb [expr {$ox + [dict get $geometry x_b]}]
    if {$mirrored} { lassign [list $xb $xa] xa xb }
    set xg [expr {$ox + ([lindex $stripes 0] + [lindex $stripes end]) / 2.0}]
    return [list [list $xa $net_a] [list $xg $net_g] [list $xb $net_b]]
}

# Width of one device
proc device_width {entry} {
    global protos
    lassign $entry type w l nf
    set name [device_cell $type $w $l $nf]
    set bbox [dict get $protos $name bbox]
    return [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
}

# Height of a row above its ring bottoms
proc row_height {entries} {
    global protos
    set height 0
    foreach entry $entries {
        lassign $entry type w l nf
        set name [device_cell $type $w $l $nf]
        set geometry [dict get $protos $name]
        set height [expr {max($height, [lindex [dict get $geometry bbox] 3] - [dict get $geometry ring_bottom])}]
    }
    return $height
}

# Stubs that split_row would give a row, as x and net
proc row_stubs {left right half_width body} {
    global cell_gap
    set x [expr {-[row_width $left] + $cell_gap - $half_width}]
    set stubs [list [list [expr {$x - 1.0}] $body]]
    foreach entry [concat $left [list [list gap [expr {2 * $half_width - $cell_gap}]]] $right] {
        if {[lindex $entry 0] eq "gap"} {
            set x [expr {$x + [lindex $entry 1]}]
            continue
        }
        set mirrored [lindex $entry 7]
        if {$mirrored eq ""} { set mirrored 0 }
        set stubs [concat $stubs [device_stubs $entry $x $mirrored]]
        set x [expr {$x + [device_width $entry] + $cell_gap}]
    }
    return $stubs
}

# Track of a net in the comparator's lower channel, or its twin's where
# that is higher (a stub from below) or lower (a stub from above)
proc twin_track {net side} {
    global latch_tracks
    set twins {DP DN DN DP OP ON ON OP OPB ONB ONB OPB}
    set ty [dict get $latch_tracks $net]
    if {[dict exists $twins $net]} {
        set other [dict get $latch_tracks [dict get $twins $net]]
        set ty [expr {$side eq "higher" ? max($ty, $other) : min($ty, $other)}]
    }
    return $ty
}

# Whether a stub rising from below to its track meets a stub or spine that
# comes down from above to a lower level
proc blocked {stubs obstacles} {
    foreach stub $stubs {
        lassign $stub x net
        set top [expr {[twin_track $net higher] + 0.2}]
        foreach obstacle $obstacles {
            lassign $obstacle ox bottom
            if {abs($x - $ox) >= 0.8} continue
            if {$top + 0.35 > $bottom} { return 1 }
        }
    }
    return 0
}

# Place a mirrored row under the row that shares its channel, from the
# centre outwards. Each device goes as near the centre as its stubs allow,
# since a stub may pass under one from above that stops at a higher track.
proc split_row_under {channel y left right body obstacles} {
    global cell_gap
    set edge_right [expr {-$cell_gap / 2.0}]
    set low 0
    set top $y
    foreach entry [lreverse $left] twin [lreverse $right] {
        set width [device_width $entry]
        set edge [expr {$edge_right - $width}]
        while 1 {
            set found -1
            foreach mirrored {0 1} {
                set stubs [concat [device_stubs $entry $edge $mirrored] \
                    [device_stubs $twin [expr {-$edge - $width}] [expr {1 - $mirrored}]]]
                if {![blocked $stubs $obstacles]} {
                    set found $mirrored
                    break
                }
            }
            if {$found >= 0} break
            set edge [expr {$edge - 0.1}]
        }
        foreach {x mirrored nets} [list $edge $found [lrange $entry 4 6] \
            [expr {-$edge - $width}] [expr {1 - $found}] [lrange $twin 4 6]] {
            lassign $nets net_a net_g net_b
            lassign $entry type w l nf
            set placed [place_device $type $w $l $nf $x $y $net_a $net_g $net_b $mirrored]
            set top [expr {max($top, [lindex $placed 1])}]
            foreach terminal [lrange $placed 2 end] {
                lassign $terminal net px py
                add_pin $channel $net $px $py
            }
        }
        set low $edge
        set edge_right [expr {$edge - $cell_gap}]
    }

    # tie the rings and take the tie to metal3 clear of the row above
    set x_tie [expr {$low - 1.0}]
    while {[blocked [list [list $x_tie $body]] $obstacles]} { set x_tie [expr {$x_tie - 0.1}] }
    paint_rect li [expr {$x_tie - 0.2}] [expr {$y - 0.085}] [expr {-$low}] [expr {$y + 0.085}]
    mcon_via1 $x_tie $y
    via2 $x_tie $y
    add_pin $channel $body $x_tie $y
    return [list [expr {-$low}] $top]
}

# Mirror a half row: reverse the order and draw each device mirrored
proc mirror_half {entries} {
    set result {}
    foreach entry [lreverse $entries] {
        lappend result [concat [lrange $entry 0 6] 1]
    }
    return $result
}

# Repeat a device entry
proc repeat_entry {count entry} {
    return [lrepeat $count $entry]
}

# List one side's DAC devices of one type, bit 2 first
proc dac_half {side type} {
    if {$type eq "nmos"} {
        set sampler {nfet_01v8_lvt 4 0.15}
        set vcm_switch $sampler
        lassign {PHI1 PHI1B} track hold
        set switch {nfet_01v8 1 0.15 1 REFN}
        set gate GN$side
    } else {
        # Keep the input samplers' PMOS narrow, so that the pin capacitance
        # stays flat with the input level. The VCM switch keeps its width.
        set sampler {pfet_01v8_lvt 2 0.35}
        set vcm_switch {pfet_01v8_lvt 7 0.35}
        lassign {PHI1B PHI1} track hold
        set switch {pfet_01v8 4 0.15 1 REFP}
        set gate GP$side
    }
    set entries {}
    foreach {units bottom} [list 8 BOT${side}2 4 BOT${side}1 2 BOT${side}0 2 BOT${side}T] {
        lappend entries [concat $sampler [list $units IN$side $track $bottom]]
    }
    lappend entries [concat $vcm_switch [list 2 VCM $hold BOT${side}T]]
    foreach {count bit} {4 2 2 1 1 0} {
        set entries [concat $entries [repeat_entry $count [concat $switch [list $gate$bit BOT$side$bit]]]]
    }
    if {$type eq "nmos"} {
        lappend entries [list nfet_01v8_lvt 1.75 0.15 2 VCMI PHI1E TOP$side]
    }
    return $entries
}

# Floorplan

load sa_core
set extent_right 0

# Comparator: the NMOS row and the latch PMOS row face one channel, which
# holds the latch nets, and the input pair and tail face a second channel
# above the latch PMOS.
set nmos_left {
    {nfet_01v8 2 0.15 1 DP CLKB VSS}
    {nfet_01v8 1 0.15 1 OPB OP VSS}
    {nfet_01v8 1 0.15 1 OP CLKB VSS}
    {nfet_01v8_lvt 1.5 0.15 2 VSS ON OP}
}
set nmos_right {
    {nfet_01v8 2 0.15 1 DN CLKB VSS}
    {nfet_01v8 1 0.15 1 ONB ON VSS}
    {nfet_01v8 1 0.15 1 ON CLKB VSS}
    {nfet_01v8_lvt 1.5 0.15 2 VSS OP ON}
}

# Two-finger devices keep the latch nodes on their shared middle stripe.
set latch_left {
    {pfet_01v8 2 0.15 2 VDD OP OPB}
    {pfet_01v8 4 0.15 2 DP ON OP}
}
set latch_right {
    {pfet_01v8 2 0.15 2 VDD ON ONB}
    {pfet_01v8 4 0.15 2 DN OP ON}
}

# input pair as N P P N round the centre, the tail at both ends
set input_left {
    {pfet_01v8 6 0.15 2 VDD CLKB TAIL}
    {pfet_01v8_lvt 7 0.35 2 TAIL TOPN DN}
    {pfet_01v8_lvt 7 0.35 2 TAIL TOPP DP}
}
set input_right $input_left

# Twins take mirrored places, OP and ON either side of VSS, and
# the nets that leave the lower channel take its upper tracks, so that the
# NMOS row can pass under their stubs.
set latch_order {OPB OP VSS ON ONB CLKB DP DN VDD}
set input_order {DP DN TAIL CLKB VDD TOPP TOPN}
set comparator_pitch 0.8

# Contact each comparator gate at the end that faces its channel only. The
# strap that joins the far contacts runs beside a drain, and on the latch
# devices it coupled OP to ON by 4.4 fF.
set gate_side top

# find the lower channel's tracks before the NMOS row is placed
set nmos_top [row_height $nmos_left]
set latch_tracks [dict create]
set k 0
foreach net $latch_order {
    dict set latch_tracks $net [on_grid [expr {$nmos_top + 0.9 + $k * $comparator_pitch}]]
    incr k
}
set y_latch [expr {$nmos_top + 0.9 + ([llength $latch_order] - 1) * $comparator_pitch + 1.2}]
set latch_half [corridor_for {OPB VDD DP ONB VSS DN}]
set gate_side bottom

# collect what comes down into the lower channel from above
set obstacles {}
foreach stub [row_stubs $latch_left [mirror_half $latch_right] $latch_half VDD] {
    lassign $stub x net
    lappend obstacles [list $x [expr {[twin_track $net lower] - 0.2}]]
}
foreach net {CLKB OPB ONB VDD VSS DP DN} {
    lappend obstacles [list [spine_x $net] [expr {[dict get $latch_tracks $net] - 0.2}]]
}

puts "placing the comparator NMOS"
set gate_side top
lassign [split_row_under 0 0 $nmos_left $nmos_right VSS $obstacles] right_end -
set extent_right [expr {max($extent_right, $right_end)}]

puts "placing the comparator latch PMOS"
set gate_side bottom
lassign [split_row 0 $y_latch $latch_left [mirror_half $latch_right] VDD $latch_half -1] right_end top
set extent_right [expr {max($extent_right, $right_end)}]
make_channel 0 $nmos_top 1 $latch_order $comparator_pitch

set y_input [expr {$top + 0.9 + ([llength $input_order] - 1) * $comparator_pitch + 1.2}]

puts "placing the comparator input pair and tail"
set gate_side both
lassign [split_row 1 $y_input $input_left [mirror_half $input_right] VDD [corridor_for {OPB VDD ONB VSS}] -1] \
    right_end input_top
set extent_right [expr {max($extent_right, $right_end)}]
make_channel 1 $top 1 $input_order $comparator_pitch
set top $input_top
set y [expr {$top + 1.0}]

# Gates of the reference switches and the comparator's logic. Each switch
# gate is sized to its switches and wiring, and bit 2 sits next to the
# comparator's cells, nearest the corridor, since its gate nets are the
# heaviest and its switches lie near the centre.
set tap {tapvpwrvgnd_1}
set left [list $tap \
    {nand2_2 A B0 B PHI1B Y GPP0} {nor2_2 A B0 B PHI1 Y GNP0} $tap \
    {nand2_2 A B1 B PHI1B Y GPP1} {nor2_2 A B1 B PHI1 Y GNP1} $tap \
    {nand2_4 A B2 B PHI1B Y GPP2} {nor2_4 A B2 B PHI1 Y GNP2} $tap \
    {inv_4 A CKC Y CLKB} {nand2_1 A OPB B QN Y Q} $tap]
set right [list $tap \
    {nand2_1 A ONB B Q Y QN} {nand2_1 A OPB B ONB Y READY} $tap \
    {nand2_4 A B2N B PHI1B Y GPN2} {nor2_4 A B2N B PHI1 Y GNN2} $tap \
    {nand2_2 A B1N B PHI1B Y GPN1} {nor2_2 A B1N B PHI1 Y GNN1} $tap \
    {nand2_2 A B0N B PHI1B Y GPN0} {nor2_2 A B0N B PHI1 Y GNN0} $tap]
set width 0
foreach entry $left {
    set kind [lindex $entry 0]
    set width [expr {$width + [dict get $cell_width $kind] + ($kind eq "tapvpwrvgnd_1" ? 0.77 : 2.0)}]
}
set half_width $corridor
set x_start [expr {-$half_width - $width + 0.77}]
set cells [concat $left [list [list gap [expr {2 * $half_width - 0.77}]]] $right]
puts "placing the logic cells"
lassign [cell_row 2 $x_start [expr {$y + 0.3}] $cells] right_end top
set extent_right [expr {max($extent_right, $right_end)}]
set y [expr {[make_channel 2 $top 1] + 0.5}]

# DAC NMOS: samplers, REFN switches and the top-plate switch
set left [dac_half P nmos]
set right [dac_half N nmos]
puts "placing the DAC NMOS"
lassign [split_row 3 $y $left [mirror_half $right] VSS $corridor] right_end top
set extent_right [expr {max($extent_right, $right_end)}]
set y [expr {[make_channel 3 $top 1] + 0.5}]

# DAC PMOS: samplers and REFP switches
set left [dac_half P pmos]
set right [dac_half N pmos]
puts "placing the DAC PMOS"
lassign [split_row 4 $y $left [mirror_half $right] VDD $corridor] right_end top
set extent_right [expr {max($extent_right, $right_end)}]
set y_channel [make_channel 4 $top 1]

# capacitor array over its own channel
puts "placing the capacitor array"
lassign [cap_array [expr {$y_channel + 0.9 + 9 * $track_pitch + 2.5}]] y_pin y_top array_left array_right
set extent_right [expr {max($extent_right, $array_right)}]
make_channel 5 $y_channel 1

# Wiring

puts "drawing the channels"
lappend vertical [list TOPP -$plate_x] [list TOPN $plate_x]
set spines [draw_channels [expr {$extent_right + 2.0}]]

# drop the top plates onto their tracks
foreach {net x} [list TOPP -$plate_x TOPN $plate_x] {
    set y_lowest $y_pin
    dict for {channel tracks} $channel_tracks {
        if {![dict exists $tracks $net]} continue
        set ty [dict get $tracks $net]
        via2 $x $ty
        paint_rect m3 [expr {$x - 0.25}] [expr {$ty - 0.25}] [expr {$x + 0.25}] [expr {$ty + 0.25}]
        via3 $x $ty
        set y_lowest [expr {min($y_lowest, $ty)}]
    }
    paint_rect m4 [expr {$x - 0.2}] [expr {$y_lowest - 0.165}] [expr {$x + 0.2}] $y_pin
}

# label the ports on metal, and the top plates
set ports {VDD VSS INP INN REFP REFN VCM VCMI PHI1 PHI1B PHI1E B2 B1 B0 B2N B1N B0N CKC Q QN READY}
set index 1
foreach net [concat $ports {TOPP TOPN}] {
    if {[dict exists $spines $net]} {
        set sx [dict get $spines $net]
        set ty 1e9
        dict for {channel tracks} $channel_tracks {
            if {[dict exists $tracks $net]} { set ty [expr {min($ty, [dict get $tracks $net])}] }
        }
        box [um [expr {$sx - 0.19}]] [um [expr {$ty - 0.19}]] [um [expr {$sx + 0.19}]] [um [expr {$ty + 0.19}]]
        label $net c metal3
    } else {
        dict for {channel tracks} $channel_tracks {
            if {[dict exists $tracks $net]} {
                set ty [dict get $tracks $net]
                set px 1e9
                foreach p $pins {
                    if {[lindex $p 0] eq $channel && [lindex $p 1] eq $net} { set px [expr {min($px, [lindex $p 2])}] }
                }
                if {$px > 1e8} { set px [expr {$net eq "TOPP" ? -$plate_x : $plate_x}] }
                box [um [expr {$px - 0.14}]] [um [expr {$ty - 0.19}]] [um [expr {$px + 0.14}]] [um [expr {$ty + 0.19}]]
                label $net c metal2
                break
            }
        }
    }
    if {[lsearch $ports $net] >= 0} {
        port make $index
        incr index
    }
}

# Write the cell

puts "writing sa_core"
select top cell
save sa_core
gds write sa_core.gds
quit -noprompt
