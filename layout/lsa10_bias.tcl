# lsa10_bias layout from the kit's device generators, wired by hand

# Device sizes (um): finger width, length, fingers
set size(MB) {3.5 4 10}
set size(MB3) {10 2 1}
set size(MEP) {1 0.5 1}
set size(MEN) {2 1 1}
set size(MIP) {1 0.5 1}
set size(MIN) {0.5 0.5 1}

# rppd: width, length of one segment, segments in series
set size(RF) {1 10 1}
set size(RD) {1 20 4}

# MB1 and MB2 share one diffusion of ten fingers: a dummy at each end and two-finger units
# in the order MB1 MB2 MB2 MB1, every unit with its drain between its own two fingers.
set mb_columns {vss vss ibias vss mb2d vss mb2d vss ibias vss vss}
set mb_gates {vss ibias ibias vbn vbn vbn vbn ibias ibias vss}

# Wiring (um)
set track_pitch 0.8
set tie_height 1.0
set tie_clearance 0.8
set device_gap 1.0
set resistor_pitch 2.4

drc off
cellname rename (UNNAMED) lsa10_bias

source [file join [file dirname [info script]] paint.tcl]

# Point of a label in the generated cell being edited. findlabel leaves the box where it was
# when the label is missing, so we start from a box far away.
proc label_at {name} {
    box -1000um -1000um -1000um -1000um
    findlabel $name
    lassign [box values] x y
    if {$x <= -1000} {error "generated cell has no label $name"}
    return [list $x $y]
}

# One generated MOS with its bounding box's left edge on x. The diffusion's top edge goes on
# edge with the gate contacts above it, or its bottom edge with the contacts below (side bottom).
proc mos {name kind x edge {side top}} {
    global size device
    lassign $size($name) width length fingers
    box [snap $x]um 0um [snap $x]um 0um
    if {$side eq "top"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    magic::gencell sg13g2::sg13_lv_$kind $name w $width l $length nf $fingers {*}$contacts guard 0
    pushstack [instance list celldef $name]
    select top cell
    set bbox [box values]
    if {$fingers == 1} {set labels {D S G}} else {set labels {D0 S1 G0}}
    lassign [label_at [lindex $labels 0]] first centre
    set pitch [expr {[lindex [label_at [lindex $labels 1]] 0] - $first}]
    set pad_y [lindex [label_at [lindex $labels 2]] 1]
    popstack

    set half [expr {$width / 2.0}]
    set target [expr {$side eq "top" ? $edge - $half : $edge + $half}]
    set dx [expr {$x - [lindex $bbox 0]}]
    set shift [snap [expr {$target - $centre + [lindex $bbox 1]}]]
    select cell $name
    if {$shift > 0} {move n ${shift}um} elseif {$shift < 0} {move s [expr {-$shift}]um}
    select clear
    set dy [expr {$shift - [lindex $bbox 1]}]

    set columns {}
    set pads {}
    for {set i 0} {$i <= $fingers} {incr i} {lappend columns [expr {$first + $dx + $i * $pitch}]}
    for {set i 0} {$i < $fingers} {incr i} {lappend pads [expr {$first + $dx + ($i + 0.5) * $pitch}]}
    set device($name) [dict create columns $columns pads $pads pad_y [expr {$pad_y + $dy}] \
        low [expr {$centre + $dy - $half}] high [expr {$centre + $dy + $half}] \
        right [expr {[lindex $bbox 2] + $dx}]]
}

proc column {name index} {
    global device
    return [lindex [dict get $device($name) columns] $index]
}

proc pad {name index} {
    global device
    return [lindex [dict get $device($name) pads] $index]
}

proc geometry {name key} {
    global device
    return [dict get $device($name) $key]
}

# Column onto a Metal3 track that crosses its diffusion
proc column_tap {name index y} {
    set x [column $name $index]
    via via2 $x $y
    short_column $name $x
}

# A column on a diffusion under 0.72 um has less Metal2 than the minimum area (M2.d).
proc short_column {name x} {
    set low [geometry $name low]
    if {[geometry $name high] - $low < 0.72} {
        rect m2 [expr {$x - 0.1}] [expr {$low - 0.3}] [expr {$x + 0.1}] [expr {$low + 0.3}]
    }
}

# Gate contact onto a Metal3 track, through a Metal2 stub
proc gate_tap {name index y} {
    set x [pad $name $index]
    set pad_y [geometry $name pad_y]
    rect m2 [expr {$x - 0.1}] [expr {min($pad_y, $y) - 0.145}] [expr {$x + 0.1}] [expr {max($pad_y, $y) + 0.145}]
    via via2 $x $y
}

# Rail column down or up to its tie strip in Metal1
proc column_rail {name index y} {
    set x [column $name $index]
    set low [geometry $name low]
    set high [geometry $name high]
    if {$y < $low} {
        rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$low + 0.3}]
    } else {
        rect m1 [expr {$x - 0.15}] [expr {$high - 0.3}] [expr {$x + 0.15}] $y
    }
    short_column $name $x
}

proc track {x0 x1 y} {
    rect m3 [expr {min($x0, $x1) - 0.2}] [expr {$y - 0.2}] [expr {max($x0, $x1) + 0.2}] [expr {$y + 0.2}]
}

# Metal4 between two Metal3 tracks
proc riser {x y0 y1} {
    via via3 $x $y0
    via via3 $x $y1
    rect m4 [expr {$x - 0.3}] [expr {min($y0, $y1) - 0.3}] [expr {$x + 0.3}] [expr {max($y0, $y1) + 0.3}]
}

proc tie {kind x0 x1 y0} {
    global tie_height
    set y1 [expr {$y0 + $tie_height}]
    if {$kind eq "p"} {set layers {psd psc}} else {set layers {nsd nsc}}
    rect [lindex $layers 0] $x0 $y0 $x1 $y1
    rect [lindex $layers 1] [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect m1 $x0 $y0 $x1 $y1
}

# rppd segment centred on x with its lower head on head_y; gives the centres of both heads.
# The generator's head metal sits 0.04 um nearer the body than the contact label.
proc resistor {name device x head_y} {
    global size
    lassign $size($device) width length
    box [snap $x]um 0um [snap $x]um 0um
    magic::gencell sg13g2::rppd $name w $width l $length bar 0 guard 0
    pushstack [instance list celldef $name]
    select top cell
    lassign [box values] left bottom right
    set low [expr {[lindex [label_at R2] 1] + 0.04}]
    set high [expr {[lindex [label_at R1] 1] - 0.04}]
    popstack
    set shift [snap [expr {$head_y - ($low - $bottom)}]]
    select cell $name
    move w [snap [expr {($right - $left) / 2.0}]]um
    if {$shift > 0} {move n ${shift}um} elseif {$shift < 0} {move s [expr {-$shift}]um}
    select clear
    set dy [expr {$shift - $bottom}]
    return [list [expr {$low + $dy}] [expr {$high + $dy}]]
}

# Head of a resistor onto Metal3
proc head_tap {x y} {
    via via2 $x $y m2 m3
}

# Floorplan
# From the bottom: the substrate tie, the NMOS row (the MB1 and MB2 array, MEN, MIN) with its
# drain tracks over the diffusion, a channel of gate tracks, the PMOS row (MB3, MEP, MIP) with
# its gate contacts facing the channel, and the n-well tie. RD and RF stand on the left.
set n_edge [expr {$tie_height + $tie_clearance + [lindex $size(MB) 0]}]
set track_y(n,ibias) [expr {$n_edge - 0.6}]
set track_y(n,mb2d) [expr {$n_edge - 0.6 - $track_pitch}]
set track_y(n,enb) [expr {$n_edge - 0.25}]
set index 0
foreach net {ibias vbn enb en vbp} {
    set channel($net) [expr {$n_edge + 1.0 + $index * $track_pitch}]
    incr index
}
set p_edge [expr {$channel(vbp) + 1.0}]
set track_y(p,vbp) [expr {$p_edge + 0.5}]
set track_y(p,enb) $track_y(p,vbp)

# RD's segments joined head to head, so that both of its ends sit low; RF beside them
set x 0.7
for {set i 0} {$i < [lindex $size(RD) 2]} {incr i} {
    lassign [resistor RD_$i RD $x $track_y(n,mb2d)] low high
    lappend rd_centres $x
    if {$i > 0} {
        set head [expr {$i % 2 ? $high : $low}]
        rect m1 [expr {$x - $resistor_pitch + 0.4}] [expr {$head - 0.145}] [expr {$x - 0.4}] [expr {$head + 0.145}]
    }
    set x [expr {$x + $resistor_pitch}]
}
set rf_x $x
lassign [resistor RF RF $rf_x $track_y(n,ibias)] rf_low rf_high
set array_left [expr {$rf_x + $resistor_pitch + 0.5}]

# NMOS row
mos MB nmos $array_left $n_edge
mos MEN nmos [expr {[geometry MB right] + $device_gap}] $n_edge
mos MIN nmos [expr {[geometry MEN right] + $device_gap}] $n_edge
set n_right [geometry MIN right]
tie p $array_left $n_right 0

set index 0
foreach net $mb_columns {
    if {$net eq "vss"} {column_rail MB $index 0.5} else {column_tap MB $index $track_y(n,$net)}
    incr index
}
set index 0
foreach net $mb_gates {
    if {$net eq "vss"} {
        # dummy gate to the column beside it
        set x [column MB [expr {$index == 0 ? 0 : "end"}]]
        set pad_x [pad MB $index]
        rect m1 [expr {min($x, $pad_x) - 0.15}] [expr {$n_edge - 0.3}] [expr {max($x, $pad_x) + 0.15}] [expr {[geometry MB pad_y] + 0.105}]
    } else {
        gate_tap MB $index $channel($net)
    }
    incr index
}
column_tap MEN 0 $track_y(n,ibias)
column_rail MEN 1 0.5
gate_tap MEN 0 $channel(enb)
column_rail MIN 0 0.5
column_tap MIN 1 $track_y(n,enb)
gate_tap MIN 0 $channel(en)

# PMOS row
# MB3's columns alternate drain and source from the left, whatever its finger count.
set p_left [expr {$array_left + 2.0}]
mos MB3 pmos $p_left $p_edge bottom
mos MEP pmos [expr {[geometry MB3 right] + $device_gap}] $p_edge bottom
mos MIP pmos [expr {[geometry MEP right] + $device_gap}] $p_edge bottom
set p_right [geometry MIP right]
set ntap_y [expr {[geometry MB3 high] + $tie_clearance}]
set vdd_y [expr {$ntap_y + $tie_height / 2}]
tie n $p_left $p_right $ntap_y
rect nwell [expr {$p_left - 0.31}] [expr {$p_edge - 0.31}] [expr {$p_right + 0.31}] [expr {$ntap_y + $tie_height + 0.31}]

for {set i 0} {$i <= [lindex $size(MB3) 2]} {incr i} {
    if {$i % 2} {column_rail MB3 $i $vdd_y} else {column_tap MB3 $i $track_y(p,vbp)}
    if {$i > 0} {gate_tap MB3 [expr {$i - 1}] $channel(vbp)}
}
column_tap MEP 0 $track_y(p,vbp)
column_rail MEP 1 $vdd_y
gate_tap MEP 0 $channel(en)
column_tap MIP 0 $track_y(p,enb)
column_rail MIP 1 $vdd_y
gate_tap MIP 0 $channel(en)

# Tracks
set rd_first [lindex $rd_centres 0]
set rd_last [lindex $rd_centres end]
set ibias_x [expr {$array_left - 0.8}]
set enb_x [expr {$n_right + 1.0}]

track $rf_x [column MEN 0] $track_y(n,ibias)
head_tap $rf_x $track_y(n,ibias)
track $ibias_x [pad MB 8] $channel(ibias)
riser $ibias_x $track_y(n,ibias) $channel(ibias)

track $rd_last [column MB 6] $track_y(n,mb2d)
head_tap $rd_last $track_y(n,mb2d)

track $rf_x [pad MB 6] $channel(vbn)
head_tap $rf_x $rf_high
riser $rf_x $channel(vbn) $rf_high

track $rd_first [pad MB3 end] $channel(vbp)
head_tap $rd_first $track_y(n,mb2d)
riser $rd_first $track_y(n,mb2d) $channel(vbp)
track [column MB3 0] [column MEP 0] $track_y(p,vbp)
riser [column MB3 0] $channel(vbp) $track_y(p,vbp)

track [column MIN 1] $enb_x $track_y(n,enb)
track [pad MEN 0] $enb_x $channel(enb)
track [column MIP 0] $enb_x $track_y(p,enb)
riser $enb_x $track_y(n,enb) $track_y(p,enb)
via via3 $enb_x $channel(enb)

track [pad MEP 0] [pad MIN 0] $channel(en)

# Port labels
set index 1
foreach {port layer x0 y0} [list \
    ibias m3 $ibias_x $channel(ibias) vbp m3 [pad MB3 0] $channel(vbp) vbn m3 [pad MB 6] $channel(vbn) \
    vdd m1 $p_left $vdd_y vss m1 $array_left 0.5 en m3 [pad MIN 0] $channel(en)] {
    label_port $port $layer [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] $index
    incr index
}

select top cell
puts "lsa10_bias size: [box size]"
save lsa10_bias
gds write lsa10_bias
quit -noprompt
