# lsa10_amp layout from the kit's device generators, wired by hand

# Device sizes (um): total width, length, fingers
set size(M0) {60 2 6}
set size(M1) {84 1.5 12}
set size(M2) {84 1.5 12}
set size(M3) {50 4 10}
set size(M4) {50 4 10}
set size(M5) {300 4 30}
set size(M6) {300 4 30}
set size(M7) {14 4 4}
set size(M8) {6 0.3 1}
set size(M9) {6 0.3 1}
set size(MP) {60 0.3 10}
set size(MN) {85 4 17}

# Miller capacitor sides (um)
set cm1_side 38.7
set cm2_side 24.4

# Wiring and tie dimensions (um)
set unit_gap 0.6
set track_width 0.4
set track_pitch 0.8
set row_gap 1.2
set vertical_width 0.6
set vertical_pitch 1.2
set tie_height 1.0
set tie_clearance 0.8

drc off
cellname rename (UNNAMED) lsa10_amp

# Grid and paint helpers
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# Via cut with metal patches
proc via {cut x y {below ""} {above ""}} {
    if {$below ne ""} {rect $below [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
    if {$above ne ""} {rect $above [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 to Metal4 stack
proc stack_m1_m4 {x y} {
    via via1 $x $y m1 m2
    via via2 $x $y m2 m3
    via via3 $x $y m3 m4
}

proc label_port {name layer x0 y0 x1 y1 index} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc finger_width {device} {
    global size
    lassign $size($device) width length fingers
    return [format %.2f [expr {double($width) / $fingers}]]
}

# findlabel leaves the box where it was when a label is missing, so we start from a box far away
proc label_at {name} {
    box -1000um -1000um -1000um -1000um
    findlabel $name
    set where [box values]
    if {[lindex $where 0] <= -1000} {error "generated cell has no label $name"}
    return $where
}

# Generated cell geometry, read once
proc cell_geometry {cellname fingers} {
    global geometry
    if {[info exists geometry($cellname)]} {return $geometry($cellname)}
    pushstack $cellname
    select top cell
    set bbox [box values]
    if {$fingers == 1} {
        set names {D S G}
    } else {
        set names {D0 S1 G0}
    }
    lassign [label_at [lindex $names 0]] first centre
    set pitch [expr {[lindex [label_at [lindex $names 1]] 0] - $first}]
    set gate_y [lindex [label_at [lindex $names 2]] 1]
    popstack
    set geometry($cellname) [list $bbox $first $pitch $centre $gate_y]
    return $geometry($cellname)
}

# One generated MOS, gate-side diffusion edge on edge_y.
# Fingers keep their own gate contacts because the generator's conn_gates strap ends
# 0.15 um from the column Metal2 (M2.b). The gate bus joins them instead.
# Columns alternate source and drain from the left, so an odd finger count ends on a drain.
proc place_mos {name kind width length fingers gate_side x edge_y source drain gate} {
    global units
    set contacts [expr {$gate_side eq "top" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    box [snap $x]um 0um [snap $x]um 0um
    magic::gencell sg13g2::sg13_lv_$kind $name w $width l $length nf $fingers {*}$contacts guard 0
    set cellname [instance list celldef $name]
    lassign [cell_geometry $cellname $fingers] bbox first pitch centre gate_y
    set dx [expr {$x - [lindex $bbox 0]}]
    set dy [expr {0 - [lindex $bbox 1]}]
    set half [expr {$width / 2.0}]
    set target [expr {$gate_side eq "top" ? $edge_y - $half : $edge_y + $half}]
    set shift [snap [expr {$target - ($centre + $dy)}]]
    select cell $name
    if {$shift > 0} {move n ${shift}um} elseif {$shift < 0} {move s [expr {-$shift}]um}
    select clear
    set dy [expr {$dy + $shift}]
    set columns {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set net [expr {$i % 2 ? $drain : $source}]
        lappend columns [list [expr {$first + $dx + $i * $pitch}] $net]
    }
    set pads {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend pads [list [expr {$first + $dx + ($i + 0.5) * $pitch}] $gate]
    }
    set units($name) [dict create columns $columns pads $pads \
        low [expr {$centre + $dy - $half}] high [expr {$centre + $dy + $half}] \
        gate_y [expr {$gate_y + $dy}] right [expr {[lindex $bbox 2] + $dx}] \
        left $x kind $kind length $length]
    return [expr {[lindex $bbox 2] + $dx}]
}

# Interdigitated pair order
# Two-finger units are used where their count still allows a mirrored ABBA order.
proc pair_sequence {first second} {
    global size
    set fingers [lindex $size($first) 2]
    if {$fingers % 4 == 0} {
        set per_unit 2
    } else {
        set per_unit 1
    }
    set count [expr {$fingers / $per_unit}]
    set sequence {}
    if {$count % 2 == 0} {
        set half {}
        for {set i 0} {$i < $count} {incr i} {
            lappend half [expr {(($i + 1) / 2) % 2 ? $second : $first}]
        }
        set sequence [concat $half [lreverse $half]]
    } else {
        for {set i 0} {$i < $count} {incr i} {
            lappend sequence $first $second
        }
    }
    return [list $per_unit $sequence]
}

# Rows
# A row holds units side by side, with the gate contacts on one side and the tie strip on
# the other. It is aligned on the diffusion edge that faces its gate contacts.

proc row_begin {row kind gate_side rail edge_y} {
    global rows
    set rows($row) [dict create kind $kind gate_side $gate_side rail $rail edge_y $edge_y members {}]
}

proc row_unit {row name device fingers source drain gate x} {
    global rows size
    lassign $size($device) width length
    set finger [finger_width $device]
    dict with rows($row) {
        set right [place_mos $name $kind $finger $length $fingers $gate_side $x $edge_y $source $drain $gate]
        lappend members $name
    }
    return $right
}

proc row_dummy {row name device x} {
    global rows
    set rail [dict get $rows($row) rail]
    return [row_unit $row $name $device 1 $rail $rail $rail $x]
}

# Left-edge track assignment
proc assign_tracks {intervals} {
    global track_pitch
    set ends {}
    set result {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $low - $track_pitch} {incr track}
        if {$track == [llength $ends]} {lappend ends $high} else {lset ends $track $high}
        dict set result $net $track
    }
    return $result
}

# Channel vertical of a net
proc vertical_x {net} {
    global vertical_order channel_left vertical_pitch
    set index [lsearch $vertical_order $net]
    if {$index < 0} {return ""}
    return [expr {$channel_left + 0.6 + $index * $vertical_pitch}]
}

proc add_drop {net y} {
    global drops
    lappend drops($net) $y
}

# Row wiring
proc row_route {row} {
    global rows units track_width track_pitch tie_height tie_clearance
    dict with rows($row) {}
    set sign [expr {$gate_side eq "top" ? 1 : -1}]
    set low_edge 1e9
    set high_edge -1e9
    set row_right 0
    set min_width 1e9
    foreach name $members {
        set unit $units($name)
        set low_edge [expr {min($low_edge, [dict get $unit low])}]
        set high_edge [expr {max($high_edge, [dict get $unit high])}]
        set row_right [expr {max($row_right, [dict get $unit right])}]
        set min_width [expr {min($min_width, [dict get $unit high] - [dict get $unit low])}]
    }
    set row_left [dict get $units([lindex $members 0]) left]

    # tie strip
    if {$gate_side eq "top"} {
        set tie_high [expr {$low_edge - $tie_clearance}]
        set tie_low [expr {$tie_high - $tie_height}]
    } else {
        set tie_low [expr {$high_edge + $tie_clearance}]
        set tie_high [expr {$tie_low + $tie_height}]
    }
    set tie_y [expr {($tie_low + $tie_high) / 2.0}]
    if {$kind eq "nmos"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $row_left $tie_low $row_right $tie_high
    rect $contact [expr {$row_left + 0.07}] [expr {$tie_low + 0.07}] [expr {$row_right - 0.07}] [expr {$tie_high - 0.07}]
    rect m1 [vertical_x $rail] $tie_low $row_right $tie_high
    add_drop $rail $tie_y

    # rail columns
    set buses {}
    foreach name $members {
        set unit $units($name)
        foreach column [dict get $unit columns] {
            lassign $column x net
            if {$net eq $rail} {
                if {$gate_side eq "top"} {
                    rect m1 [expr {$x - 0.15}] $tie_y [expr {$x + 0.15}] [expr {[dict get $unit low] + 0.5}]
                } else {
                    rect m1 [expr {$x - 0.15}] [expr {[dict get $unit high] - 0.5}] [expr {$x + 0.15}] $tie_y
                }
            } else {
                dict lappend buses $net $x
            }
        }
    }

    # source and drain buses
    set intervals {}
    dict for {net xs} $buses {
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        set channel [vertical_x $net]
        if {$channel ne ""} {set low [expr {$channel - 0.2}]}
        lappend intervals [list $net $low $high]
    }
    set tracks [assign_tracks $intervals]
    set needed [expr {([llength [lsort -unique [dict values $tracks]]] + 0.5) * $track_pitch}]
    if {$needed > $min_width} {
        error "row $row: [dict size $tracks] buses do not fit in $min_width um of diffusion"
    }
    foreach interval $intervals {
        lassign $interval net low high
        set y [expr {$edge_y - $sign * (0.6 + [dict get $tracks $net] * $track_pitch)}]
        rect m3 $low [expr {$y - $track_width / 2}] $high [expr {$y + $track_width / 2}]
        foreach x [dict get $buses $net] {via via2 $x $y}
        if {[vertical_x $net] ne ""} {
            via via3 [vertical_x $net] $y
            add_drop $net $y
        }
        dict set rows($row) bus_y $net $y
    }

    # gate buses
    set pads {}
    set pad_y [dict get $units([lindex $members 0]) gate_y]
    foreach name $members {
        set unit $units($name)
        foreach pad [dict get $unit pads] {
            lassign $pad x net
            if {$net eq $rail} {
                # dummy gate to its rail column
                set column [lindex [dict get $unit columns] 0 0]
                set low [expr {min($pad_y, $edge_y) - 0.105}]
                set high [expr {max($pad_y, $edge_y) + 0.105}]
                rect m1 [expr {$column - 0.15}] $low [expr {$x + 0.1}] $high
            } else {
                dict lappend pads $net $x
            }
        }
    }
    set intervals {}
    dict for {net xs} $pads {
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        set channel [vertical_x $net]
        if {$channel ne ""} {set low [expr {$channel - 0.2}]}
        lappend intervals [list $net $low $high]
    }
    set tracks [assign_tracks $intervals]
    set last_y $pad_y
    foreach interval $intervals {
        lassign $interval net low high
        set y [expr {$pad_y + $sign * [dict get $tracks $net] * $track_pitch}]
        rect m3 $low [expr {$y - $track_width / 2}] $high [expr {$y + $track_width / 2}]
        # every contact gets a stub, since a short gate's contact alone is below the Metal2 area (M2.d)
        set reach [expr {$sign * ($y - $pad_y) > 0.45 ? $y : $pad_y + $sign * 0.45}]
        foreach x [dict get $pads $net] {
            rect m2 [expr {$x - 0.1}] [expr {min($reach, $pad_y) - 0.15}] [expr {$x + 0.1}] [expr {max($reach, $pad_y) + 0.15}]
            via via2 $x $y
        }
        if {[vertical_x $net] ne ""} {
            via via3 [vertical_x $net] $y
            add_drop $net $y
        }
        dict set rows($row) gate_bus_y $net $y
        dict set rows($row) gate_bus_x $net $low
        if {$sign * ($y - $last_y) > 0} {set last_y $y}
    }

    # row n-well
    if {$kind eq "pmos"} {
        rect nwell [expr {$row_left - 0.31}] [expr {min($tie_low, $low_edge) - 0.31}] \
            [expr {$row_right + 0.31}] [expr {max($tie_high, $high_edge) + 0.31}]
    }

    if {$gate_side eq "top"} {
        dict set rows($row) bottom [expr {$tie_low - 0.31}]
        dict set rows($row) top [expr {$last_y + $track_width}]
    } else {
        dict set rows($row) bottom [expr {$last_y - $track_width}]
        dict set rows($row) top [expr {$tie_high + 0.31}]
    }
    dict set rows($row) right $row_right
    dict set rows($row) tie_y $tie_y
}

# Row extents
proc row_depth {devices} {
    global tie_height tie_clearance
    set widest 0
    foreach device $devices {set widest [expr {max($widest, [finger_width $device])}]}
    return [expr {$widest + $tie_clearance + $tie_height + 0.31}]
}

proc gate_reach {tracks} {
    global track_pitch track_width
    return [expr {0.4 + ($tracks - 1) * $track_pitch + $track_width}]
}

# Floorplan
# The Miller capacitors sit on the left and a channel of Metal4 verticals joins them to four
# rows. From the bottom these are the stage-2 mirror with the output PMOS, the stage-2 pair
# with its tail, the stage-1 mirror with the output NMOS, and the input pair with its tail,
# whose gates face down towards the mirror.

set vertical_order {vdd vss out n2 n1 n2d n1d}
set cap_column [expr {max($cm1_side, $cm2_side) + 1.2}]
set channel_left [expr {$cap_column + 4.6}]
set channel_right [expr {$channel_left + 0.6 + [llength $vertical_order] * $vertical_pitch}]
set rows_left [expr {$channel_right + 1.0}]

# stage-2 mirror and output PMOS
set edge [expr {[row_depth {M8 MP}] + 1.0}]
row_begin mirror2 pmos top vdd $edge
set x $rows_left
lassign [pair_sequence M8 M9] per_unit sequence
set index 0
foreach device $sequence {
    set drain [expr {$device eq "M8" ? "n2d" : "n2"}]
    set x [expr {[row_unit mirror2 ${device}_$index $device $per_unit vdd $drain n2d $x] + $unit_gap}]
    incr index
}
set x [expr {[row_unit mirror2 MP MP [lindex $size(MP) 2] vdd out n2 $x] + $unit_gap}]
row_route mirror2

# stage-2 pair and tail
set edge [expr {[dict get $rows(mirror2) top] + $row_gap + [row_depth {M5 M7}]}]
row_begin pair2 nmos top vss $edge
set x $rows_left
lassign [pair_sequence M5 M6] per_unit sequence
set index 0
foreach device $sequence {
    if {$device eq "M5"} {
        set drain n2d
        set gate n1
    } else {
        set drain n2
        set gate n1d
    }
    set x [expr {[row_unit pair2 ${device}_$index $device $per_unit s2 $drain $gate $x] + $unit_gap}]
    incr index
}
set x [expr {[row_unit pair2 M7 M7 [lindex $size(M7) 2] vss s2 vbn $x] + $unit_gap}]
row_route pair2

# stage-1 mirror beside the output NMOS
set edge [expr {[dict get $rows(pair2) top] + $row_gap + [row_depth {M3 MN}]}]
row_begin mirror1 nmos top vss $edge
set x $rows_left
lassign [pair_sequence M3 M4] per_unit sequence
set index 0
foreach device $sequence {
    set drain [expr {$device eq "M3" ? "n1d" : "n1"}]
    set x [expr {[row_unit mirror1 ${device}_$index $device $per_unit vss $drain n1d $x] + $unit_gap}]
    incr index
}
set x [expr {[row_unit mirror1 MN MN [lindex $size(MN) 2] vss out n1 $x] + $unit_gap}]
row_route mirror1

# input pair, dummies and tail
set edge [expr {[dict get $rows(mirror1) top] + $row_gap + [gate_reach 3]}]
row_begin pair1 pmos bottom vdd $edge
set x [row_dummy pair1 dummy_left M1 $rows_left]
set x [expr {$x + $unit_gap}]
lassign [pair_sequence M1 M2] per_unit sequence
set index 0
foreach device $sequence {
    if {$device eq "M1"} {
        set drain n1d
        set gate inn
    } else {
        set drain n1
        set gate inp
    }
    set x [expr {[row_unit pair1 ${device}_$index $device $per_unit ps $drain $gate $x] + $unit_gap}]
    incr index
}
set x [expr {[row_dummy pair1 dummy_right M1 $x] + $unit_gap}]
set x [expr {[row_unit pair1 M0 M0 [lindex $size(M0) 2] vdd ps vbp $x] + $unit_gap}]
row_route pair1

# Miller capacitors
# The top plate leaves in TopMetal1 for a TopVia1 on a Metal5 island. The island and the
# bottom plate (out) run in Metal5 to the channel.
# The generator clamps a side to 30 um, while the deck allows 75 x 75 um (MIM.g), so we raise its limits.
proc miller {name side net x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 75 lmax 75
    set plate_right [expr {$x + $side + 1.2}]
    set centre_y [expr {$y + 0.6 + $side / 2.0}]
    set island_x [expr {$plate_right + 1.6}]
    rect m6 [expr {$x + 0.6 + $side - 0.2 - 1.0}] [expr {$centre_y - 1.0}] [expr {$island_x + 0.9}] [expr {$centre_y + 1.0}]
    rect m5 [expr {$island_x - 0.5}] [expr {$centre_y - 0.5}] [expr {$island_x + 0.5}] [expr {$centre_y + 0.5}]
    rect via5 [expr {$island_x - 0.31}] [expr {$centre_y - 0.31}] [expr {$island_x + 0.31}] [expr {$centre_y + 0.31}]
    set channel [vertical_x $net]
    rect m5 $island_x [expr {$centre_y - 0.3}] [expr {$channel + 0.3}] [expr {$centre_y + 0.3}]
    via via4 $channel $centre_y
    add_drop $net $centre_y
    set out_y [expr {$centre_y - $side / 4.0}]
    set out_x [vertical_x out]
    rect m5 [expr {$plate_right - 0.6}] [expr {$out_y - 0.3}] [expr {$out_x + 0.3}] [expr {$out_y + 0.3}]
    via via4 $out_x $out_y
    add_drop out $out_y
    return [expr {$y + $side + 1.2}]
}

set bottom [dict get $rows(mirror2) bottom]
set top [miller Cm2 $cm2_side n2 0 $bottom]
miller Cm1 $cm1_side n1 0 [expr {$top + 2.0}]

# Channel verticals
foreach net $vertical_order {
    set x [vertical_x $net]
    set low [expr {[tcl::mathfunc::min {*}$drops($net)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$drops($net)] + 0.3}]
    rect m4 [expr {$x - $vertical_width / 2}] $low [expr {$x + $vertical_width / 2}] $high
}
foreach row {mirror2 pair2 mirror1 pair1} {
    set rail [dict get $rows($row) rail]
    stack_m1_m4 [vertical_x $rail] [dict get $rows($row) tie_y]
}

# Port labels
set index 1
foreach port {inp inn} {
    set x [dict get $rows(pair1) gate_bus_x $port]
    set y [dict get $rows(pair1) gate_bus_y $port]
    label_port $port m3 $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}] $index
    incr index
}
set x [vertical_x out]
label_port out m4 [expr {$x - 0.3}] [lindex [lsort -real $drops(out)] 0] [expr {$x + 0.3}] [expr {[lindex [lsort -real $drops(out)] 0] + 0.6}] $index
incr index
foreach {port row} {vbp pair1 vbn pair2} {
    set x [dict get $rows($row) gate_bus_x $port]
    set y [dict get $rows($row) gate_bus_y $port]
    label_port $port m3 $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}] $index
    incr index
}
foreach port {vdd vss} {
    set x [vertical_x $port]
    set y [lindex [lsort -real $drops($port)] 0]
    label_port $port m4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + 0.6}] $index
    incr index
}

select top cell
puts "lsa10_amp size: [box size]"
save lsa10_amp
gds write lsa10_amp
quit -noprompt
