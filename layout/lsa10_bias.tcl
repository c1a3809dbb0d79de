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
source [file join [file dirname [info script]] devices.tcl]

# Column onto a Metal3 track that crosses its diffusion
proc column_tap {name index y} {
    set x [column $name $index]
    via via2 $x $y
    short_column $name $x
}

# Gate contact onto a Metal3 track, through a Metal2 stub
proc gate_tap {name index y} {
    set x [pad $name $index]
    set pad_y [geometry $name pad_y]
    rect m2 [expr {$x - 0.1}] [expr {min($pad_y, $y) - 0.145}] [expr {$x + 0.1}] [expr {max($pad_y, $y) + 0.145}]
    via via2 $x $y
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
