# lsa10_amp layout from the kit's device generators, wired by hand

# Device sizes (um): total width, length, fingers
set size(M0) {100 2 10}
set size(M1) {140 1.5 20}
set size(M2) {140 1.5 20}
set size(MA0) {3.03 2 1}
set size(MA1) {4.24 1.5 1}
set size(MA2) {4.24 1.5 1}
set size(M3) {86.4 4 18}
set size(M4) {86.4 4 18}
set size(M5) {300 4 30}
set size(M6) {300 4 30}
set size(M7) {14 4 4}
set size(M8) {6 0.3 1}
set size(M9) {6 0.3 1}
set size(MP) {60 0.3 10}
set size(MN) {124.8 4 26}
set size(MU2) {1 0.5 1}
set size(MIP) {1 0.5 1}
set size(MIN) {0.5 0.5 1}
set size(MD) {1 0.5 1}

# Miller capacitor sides (um)
set cm1_side 35.07
set cm2_side 29.4

# Rows that the stage-2 pair and the stage-1 mirror fold into
set pair2_rows 3
set mirror1_rows 2

# Wiring and tie dimensions (um)
set unit_gap 0.6
set track_width 0.4
set track_pitch 0.8
set row_gap 1.2
set vertical_width 0.6
set vertical_pitch 1.2
set tie_height 1.0
set tie_clearance 0.8

# Device terminals: source, drain, gate
array set terminals {
    M0 {vdd ps vbp}
    M1 {ps n1d inn}
    M2 {ps n1 inp}
    MA0 {vdd psa vbp}
    MA1 {psa n1d tn}
    MA2 {psa n1 tp}
    M3 {vss n1d n1d}
    M4 {vss n1 n1d}
    M5 {s2 n2d n1}
    M6 {s2 n2 n1d}
    M7 {vss s2 vbn}
    M8 {vdd n2d n2d}
    M9 {vdd n2 n2d}
    MP {vdd out n2}
    MN {vss out n1}
    MU2 {vdd n2 en}
    MIP {vdd enb en}
    MIN {vss enb en}
    MD {vss out enb}
}

drc off
cellname rename (UNNAMED) lsa10_amp

source [file join [file dirname [info script]] paint.tcl]

# Metal1 to Metal4 stack
proc stack_m1_m4 {x y} {
    via via1 $x $y m1 m2
    via via2 $x $y m2 m3
    via via3 $x $y m3 m4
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

# One generated MOS, top edge of its diffusion on edge_y and gate contacts above.
# Fingers keep their own gate contacts because the generator's conn_gates strap ends
# 0.15 um from the column Metal2 (M2.b). The gate bus joins them instead.
# Columns alternate source and drain from the left, so an odd finger count ends on a drain.
proc place_mos {name kind width length fingers x edge_y source drain gate} {
    global units
    box [snap $x]um 0um [snap $x]um 0um
    magic::gencell sg13g2::sg13_lv_$kind $name w $width l $length nf $fingers topc 1 botc 0 guard 0
    set cellname [instance list celldef $name]
    lassign [cell_geometry $cellname $fingers] bbox first pitch centre gate_y
    set dx [expr {$x - [lindex $bbox 0]}]
    set dy [expr {0 - [lindex $bbox 1]}]
    set half [expr {$width / 2.0}]
    set shift [snap [expr {$edge_y - $half - ($centre + $dy)}]]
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
        gate_y [expr {$gate_y + $dy}] right [expr {[lindex $bbox 2] + $dx}] left $x]
    return [expr {[lindex $bbox 2] + $dx}]
}

# Interdigitated pair order
# Units of two or else three fingers are used where their count still allows a mirrored ABBA order.
proc pair_sequence {first second fingers} {
    set per_unit 1
    foreach candidate {3 2} {
        if {$fingers % (2 * $candidate) == 0} {set per_unit $candidate}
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

# Fingers per row
# A matched device splits evenly. Any other takes its share, the larger shares in the lower rows.
proc even_share {device rows} {
    global size
    set fingers [lindex $size($device) 2]
    if {$fingers % $rows} {error "$device: $fingers fingers do not fold into $rows equal rows"}
    return [expr {$fingers / $rows}]
}

proc share {device rows index} {
    global size
    set fingers [lindex $size($device) 2]
    return [expr {($fingers + $rows - 1 - $index) / $rows}]
}

# Rows
# A row holds units side by side on its diffusion's top edge, with the gate contacts above
# and the tie strip below. Rows stack upwards in the order they are begun.

proc row_begin {row kind rail edge_y} {
    global rows row_order
    set rows($row) [dict create kind $kind rail $rail edge_y $edge_y members {}]
    lappend row_order $row
}

proc row_unit {row name device fingers source drain gate x} {
    global rows size
    set length [lindex $size($device) 1]
    set finger [finger_width $device]
    dict with rows($row) {
        set right [place_mos $name $kind $finger $length $fingers $x $edge_y $source $drain $gate]
        lappend members $name
    }
    return $right
}

# Next unit of a device on its own terminals, and the x after it
proc row_device {row device fingers x} {
    global terminals placed unit_gap
    if {$fingers == 0} {return $x}
    set name ${device}_[incr placed($device)]
    return [expr {[row_unit $row $name $device $fingers {*}$terminals($device) $x] + $unit_gap}]
}

proc row_dummy {row device x} {
    global rows placed unit_gap
    set rail [dict get $rows($row) rail]
    set name dummy_[incr placed(dummy)]
    return [expr {[row_unit $row $name $device 1 $rail $rail $rail $x] + $unit_gap}]
}

proc row_pair {row first second fingers x} {
    lassign [pair_sequence $first $second $fingers] per_unit sequence
    foreach device $sequence {
        set x [row_device $row $device $per_unit $x]
    }
    return $x
}

# Diffusion edge of a new row above the last
proc row_depth {devices} {
    global tie_height tie_clearance
    set widest 0
    foreach device $devices {set widest [expr {max($widest, [finger_width $device])}]}
    return [expr {$widest + $tie_clearance + $tie_height + 0.31}]
}

proc next_edge {devices} {
    global rows row_order row_gap
    set depth [row_depth $devices]
    if {[llength $row_order] == 0} {return $depth}
    return [expr {[dict get $rows([lindex $row_order end]) top] + $row_gap + $depth}]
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

# Bus extents, from the channel for nets that have a vertical
proc bus_intervals {positions} {
    set intervals {}
    dict for {net xs} $positions {
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        set channel [vertical_x $net]
        if {$channel ne ""} {set low [expr {$channel - 0.2}]}
        lappend intervals [list $net $low $high]
    }
    return $intervals
}

# Row wiring
proc row_route {row} {
    global rows units track_width track_pitch tie_height tie_clearance
    dict with rows($row) {}
    set low_edge 1e9
    set high_edge -1e9
    set row_right 0
    foreach name $members {
        set unit $units($name)
        set low_edge [expr {min($low_edge, [dict get $unit low])}]
        set high_edge [expr {max($high_edge, [dict get $unit high])}]
        set row_right [expr {max($row_right, [dict get $unit right])}]
    }
    set row_left [dict get $units([lindex $members 0]) left]

    # tie strip
    set tie_high [expr {$low_edge - $tie_clearance}]
    set tie_low [expr {$tie_high - $tie_height}]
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
    set column_low {}
    foreach name $members {
        set unit $units($name)
        foreach column [dict get $unit columns] {
            lassign $column x net
            if {$net eq $rail} {
                set unit_low [dict get $unit low]
                set unit_high [dict get $unit high]
                # stop short of a narrow unit's gate contact (M1.b)
                set reach [expr {min($unit_low + 0.5, ($unit_low + $unit_high) / 2)}]
                rect m1 [expr {$x - 0.15}] $tie_y [expr {$x + 0.15}] $reach
                # The generator's column Metal2 on a diffusion under 0.72 um is below the minimum area (M2.d).
                if {$unit_high - $unit_low < 0.72} {
                    rect m2 [expr {$x - 0.1}] [expr {$unit_low - 0.3}] [expr {$x + 0.1}] [expr {$unit_low + 0.3}]
                }
            } else {
                dict lappend buses $net $x
                dict set column_low $x [dict get $unit low]
            }
        }
    }

    # source and drain buses
    # A unit narrower than the row reaches the tracks below its diffusion with a Metal2 stub.
    set intervals [bus_intervals $buses]
    set tracks [assign_tracks $intervals]
    set count [llength [lsort -unique [dict values $tracks]]]
    set depth [expr {$high_edge - $low_edge}]
    if {0.6 + ($count - 1) * $track_pitch + $track_width > $depth} {
        error "row $row: $count bus tracks do not fit in $depth um of diffusion"
    }
    foreach interval $intervals {
        lassign $interval net low high
        set y [expr {$edge_y - 0.6 - [dict get $tracks $net] * $track_pitch}]
        rect m3 $low [expr {$y - $track_width / 2}] $high [expr {$y + $track_width / 2}]
        foreach x [dict get $buses $net] {
            set bottom [dict get $column_low $x]
            if {$y - 0.3 < $bottom} {
                rect m2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$bottom + 0.3}]
            }
            via via2 $x $y
        }
        if {[vertical_x $net] ne ""} {
            via via3 [vertical_x $net] $y
            add_drop $net $y
        }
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
                rect m1 [expr {$column - 0.15}] [expr {$edge_y - 0.105}] [expr {$x + 0.1}] [expr {$pad_y + 0.105}]
            } else {
                dict lappend pads $net $x
            }
        }
    }
    set intervals [bus_intervals $pads]
    set tracks [assign_tracks $intervals]
    set top_y $pad_y
    foreach interval $intervals {
        lassign $interval net low high
        set y [expr {$pad_y + [dict get $tracks $net] * $track_pitch}]
        rect m3 $low [expr {$y - $track_width / 2}] $high [expr {$y + $track_width / 2}]
        # every contact gets a stub, since a short gate's contact alone is below the Metal2 area (M2.d)
        set reach [expr {max($y, $pad_y + 0.45)}]
        foreach x [dict get $pads $net] {
            rect m2 [expr {$x - 0.1}] [expr {$pad_y - 0.15}] [expr {$x + 0.1}] [expr {$reach + 0.15}]
            via via2 $x $y
        }
        if {[vertical_x $net] ne ""} {
            via via3 [vertical_x $net] $y
            add_drop $net $y
        }
        dict set rows($row) gate_bus_y $net $y
        dict set rows($row) gate_bus_x $net $low
        set top_y [expr {max($top_y, $y)}]
    }

    # row n-well
    if {$kind eq "pmos"} {
        rect nwell [expr {$row_left - 0.31}] [expr {$tie_low - 0.31}] \
            [expr {$row_right + 0.31}] [expr {$high_edge + 0.31}]
    }

    dict set rows($row) top [expr {$top_y + $track_width}]
    dict set rows($row) bottom [expr {$tie_low - 0.31}]
    dict set rows($row) tie_y $tie_y
}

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

# Floorplan
# The Miller capacitors are stacked on the left from the output PMOS upwards, and a channel of
# Metal4 verticals joins them to the rows. From the bottom the rows hold the power-down PMOS and
# the output PMOS with the stage-2 mirror and the stage-1 tail, the folded stage-2 pair with the
# power-down NMOS at the end of its lowest row, the folded stage-1 mirror with the output NMOS and
# the stage-2 tail, and the input pair with the nulling pair beside it. The nulling pair's tail
# follows the stage-1 tail.

# Buses take their tracks in this order from the gate side. It puts s2 rather than n2 beside the
# stage-2 gate buses and keeps s2 away from n1d in the mirror rows.
set vertical_order {vdd vss s2 out n2 n1 n2d n1d ps en enb psa}
set cap_column [expr {max($cm1_side, $cm2_side) + 1.2}]
set channel_left [expr {$cap_column + 4.6}]
set channel_right [expr {$channel_left + 0.6 + [llength $vertical_order] * $vertical_pitch}]
set rows_left [expr {$channel_right + 1.0}]
set row_order {}

# power-down PMOS, output PMOS, stage-2 mirror and stage-1 tail
row_begin mirror2 pmos vdd [next_edge {MP M8 M0}]
set x [row_device mirror2 MIP [lindex $size(MIP) 2] $rows_left]
set x [row_device mirror2 MU2 [lindex $size(MU2) 2] $x]
set x [row_device mirror2 MP [lindex $size(MP) 2] $x]
set x [row_pair mirror2 M8 M9 [lindex $size(M8) 2] $x]
set x [row_device mirror2 M0 [lindex $size(M0) 2] $x]
row_device mirror2 MA0 [lindex $size(MA0) 2] $x
row_route mirror2

# stage-2 pair, with the power-down NMOS after it in the lowest row
# Each row swaps the devices of the row below. That keeps a common centroid over an even number
# of rows, or over any number where a row is symmetric about its centre. The pair rows end well
# short of the mirror rows, so the power-down NMOS add no width there.
set fingers [even_share M5 $pair2_rows]
set sequence [lindex [pair_sequence M5 M6 $fingers] 1]
if {$pair2_rows % 2 && $sequence ne [lreverse $sequence]} {
    error "stage-2 pair: $pair2_rows rows of $fingers fingers have no common centroid"
}
set pair {M5 M6}
for {set i 0} {$i < $pair2_rows} {incr i} {
    row_begin pair2_$i nmos vss [next_edge {M5 M6}]
    set x [row_pair pair2_$i {*}$pair $fingers $rows_left]
    if {$i == 0} {
        set x [row_device pair2_0 MIN [lindex $size(MIN) 2] $x]
        row_device pair2_0 MD [lindex $size(MD) 2] $x
    }
    row_route pair2_$i
    set pair [lreverse $pair]
}

# stage-1 mirror, output NMOS and stage-2 tail
# The tail starts at the same x in every row, after the widest share of MN, so that one straight
# strap joins its gates.
set fingers [even_share M3 $mirror1_rows]
set pair {M3 M4}
set tail_x 0
for {set i 0} {$i < $mirror1_rows} {incr i} {
    row_begin mirror1_$i nmos vss [next_edge {M3 MN M7}]
    set x [row_pair mirror1_$i {*}$pair $fingers $rows_left]
    set x [row_device mirror1_$i MN [share MN $mirror1_rows $i] $x]
    set tail_x [expr {max($tail_x, $x)}]
    row_device mirror1_$i M7 [share M7 $mirror1_rows $i] $tail_x
    row_route mirror1_$i
    set pair [lreverse $pair]
}

# tail gates joined over the mirror rows
set x [lindex [dict get $units(M7_1) pads] end 0]
set ys {}
for {set i 0} {$i < $mirror1_rows} {incr i} {
    set y [dict get $rows(mirror1_$i) gate_bus_y vbn]
    via via3 $x $y
    lappend ys $y
}
rect m4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
    [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]

# input pair with a dummy at each end, then the nulling pair in the same orientation
row_begin pair1 pmos vdd [next_edge {M1 M2}]
set x [row_dummy pair1 M1 $rows_left]
set x [row_pair pair1 M1 M2 [lindex $size(M1) 2] $x]
set x [row_dummy pair1 M1 $x]
set x [row_device pair1 MA1 1 $x]
set x [row_device pair1 MA2 1 $x]
row_dummy pair1 MA1 $x
row_route pair1

# Miller capacitors, Cm2 level with the output PMOS
set bottom [dict get $rows(mirror2) bottom]
set top [miller Cm2 $cm2_side n2 0 $bottom]
miller Cm1a $cm1_side n1 0 [expr {$top + 2.0}]

# Channel verticals
foreach net $vertical_order {
    set x [vertical_x $net]
    set low [expr {[tcl::mathfunc::min {*}$drops($net)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$drops($net)] + 0.3}]
    rect m4 [expr {$x - $vertical_width / 2}] $low [expr {$x + $vertical_width / 2}] $high
}
foreach row $row_order {
    stack_m1_m4 [vertical_x [dict get $rows($row) rail]] [dict get $rows($row) tie_y]
}

# Port labels, on a gate bus or on the channel vertical
set index 1
foreach {port row} {
    inp pair1 inn pair1 out {} vbp mirror2 vbn mirror1_0 vdd {} vss {} n1 {} n1d {} en {}
    tp pair1 tn pair1
} {
    if {$row eq ""} {
        set x [vertical_x $port]
        set y [tcl::mathfunc::min {*}$drops($port)]
        label_port $port m4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + 0.6}] $index
    } else {
        set x [dict get $rows($row) gate_bus_x $port]
        set y [dict get $rows($row) gate_bus_y $port]
        label_port $port m3 $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}] $index
    }
    incr index
}

select top cell
puts "lsa10_amp size: [box size]"
save lsa10_amp
gds write lsa10_amp
quit -noprompt
