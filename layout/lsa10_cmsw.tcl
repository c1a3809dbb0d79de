# lsa10_cmsw layout from the kit's device generators, wired by hand

# Device sizes (um): finger width, length, fingers
set size(MON) {5 0.13 32}
set size(MSB) {5 0.13 16}
set size(MOP) {5 0.13 16}
set size(MSP) {5 0.13 2}
set size(MOR) {2 0.13 1}
set size(MBR) {2 0.13 1}
set size(MRP) {2.8 2 1}
set size(MRN) {4.8 4 1}
set size(MIP) {1 0.13 1}
set size(MIN) {0.5 0.13 1}
set size(MBP) {1 0.13 1}
set size(MBN) {0.5 0.13 1}

# Cm1b side (um)
set cap_side 34.1

# Column nets from the left. Series pairs share one diffusion: MON1 then MON2 (cb to cbo to out),
# MSB1 then MSB2 (n1 to cbn to cb). cb takes the fewest columns in each, since its capacitance
# loads n1.
proc alternate {first second count} {
    set nets {}
    for {set i 0} {$i <= $count} {incr i} {lappend nets [expr {$i % 2 ? $second : $first}]}
    return $nets
}
set nets(MON) [concat [lrange [alternate cbo cb 16] 0 end-1] [alternate cbo out 16]]
set nets(MSB) [concat [lrange [alternate cbn n1 8] 0 end-1] [alternate cbn cb 8]]
set nets(MOP) [alternate out cb 16]
set nets(MSP) {rep cb rep}
set nets(MOR) {cbo rep}
set nets(MBR) {cbn rep}
set nets(MRN) {rep vss}
set nets(MIN) {cmob vss}
set nets(MBN) {vss cmbb}
set nets(MRP) {rep vdd}
set nets(MIP) {cmob vdd}
set nets(MBP) {vdd cmbb}

# The narrowest devices' columns reach up beside their gate contact, so these gates get no
# Metal2 from the generator and step up in Metal1 first (M2.b).
set plain_gates {MIN MBN}

# Wiring (um)
set track_pitch 0.8
set tie_height 1.0
set tie_clearance 0.8
set device_gap 1.0

drc off
cellname rename (UNNAMED) lsa10_cmsw

source [file join [file dirname [info script]] paint.tcl]
source [file join [file dirname [info script]] devices.tcl]

# Column onto a Metal3 track that crosses its diffusion
# A track below a narrow diffusion is reached by a Metal2 stub.
proc column_tap {name index y} {
    set x [column $name $index]
    set low [geometry $name low]
    if {$y - 0.3 < $low} {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$low + 0.3}]
    }
    via via2 $x $y
    short_column $name $x
}

# Gate contact onto a Metal3 track, through a Metal2 stub
proc gate_tap {name index y} {
    global plain_gates
    set x [pad $name $index]
    set pad_y [geometry $name pad_y]
    if {$name in $plain_gates} {
        set step [expr {$y > $pad_y ? 0.5 : -0.5}]
        rect m1 [expr {$x - 0.2}] [expr {min($pad_y, $pad_y + $step) - 0.105}] [expr {$x + 0.2}] [expr {max($pad_y, $pad_y + $step) + 0.105}]
        set pad_y [expr {$pad_y + $step}]
        via via1 $x $pad_y m1 m2
    }
    rect m2 [expr {$x - 0.1}] [expr {min($pad_y, $y) - 0.145}] [expr {$x + 0.1}] [expr {max($pad_y, $y) + 0.145}]
    via via2 $x $y
}

# Gate contacts of a multi-finger device joined into one strap: at 0.13 um the generator's pads
# stand 0.08 um apart in Metal1.
proc gate_strap {name} {
    set first [pad $name 0]
    set last [pad $name end]
    set y [geometry $name pad_y]
    rect m1 [expr {$first - 0.215}] [expr {$y - 0.105}] [expr {$last + 0.215}] [expr {$y + 0.105}]
    rect m2 [expr {$first - 0.1}] [expr {$y - 0.145}] [expr {$last + 0.1}] [expr {$y + 0.145}]
}

# Diode: the gate contact to the column on its left, in Metal1
proc gate_to_column {name} {
    set x [column $name 0]
    set pad_x [pad $name 0]
    set edge [geometry $name high]
    rect m1 [expr {$x - 0.15}] [expr {$edge - 0.3}] [expr {$pad_x + 0.15}] [expr {[geometry $name pad_y] + 0.105}]
}

# Columns of a device to their tracks or rails; the x of every tap is kept for its track
proc wire_columns {name row rail_y} {
    global nets track_y taps
    set index 0
    foreach net $nets($name) {
        if {$net in {vss vdd}} {
            column_rail $name $index $rail_y
        } else {
            column_tap $name $index $track_y($row,$net)
            dict lappend taps($row) $net [column $name $index]
        }
        incr index
    }
}

# Metal3 track over every tap of a net in a row, stretched to the x values given
proc row_track {row net args} {
    global taps track_y
    set xs [concat [dict get $taps($row) $net] $args]
    track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_y($row,$net)
}

# Floorplan
# Cm1b stands on the left with its top plate's tab on the right edge. Between it and the rows
# run the Metal4 spines of cb and out. From the bottom: the substrate tie, the NMOS row (MON1
# and MON2, MSB1 and MSB2, MSP, the bleeders, the replica diode, the inverters' NMOS), a channel
# of gate tracks, the PMOS row (MOP, the replica's PMOS, the inverters' PMOS) and the n-well tie.
set n_edge [expr {$tie_height + $tie_clearance + [lindex $size(MON) 0]}]
set index 0
foreach net {cmbp cmbb cmo cmb cmob vbp} {
    set channel($net) [expr {$n_edge + 1.0 + $index * $track_pitch}]
    incr index
}
set p_edge [expr {$channel(vbp) + 1.0}]
foreach {net level} {cb 0 cbo 1 out 2 cbn 2 n1 3 rep 3} {
    set track_y(n,$net) [expr {$n_edge - 0.6 - $level * $track_pitch}]
}
set track_y(n,cmob) [expr {$n_edge - 0.25}]
set track_y(n,cmbb) $track_y(n,cmob)
foreach {net level} {cb 0 rep 0 out 1} {
    set track_y(p,$net) [expr {$p_edge + 0.6 + $level * $track_pitch}]
}
set track_y(p,cmob) [expr {$p_edge + 0.5}]
set track_y(p,cmbb) $track_y(p,cmob)
set taps(n) {}
set taps(p) {}

# Cm1b, centred on the channel
set plate_half [expr {$cap_side / 2.0 + 0.6}]
set tab_y [expr {($n_edge + $p_edge) / 2.0}]
set cap_bottom [expr {$tab_y - $plate_half}]
box 0um [snap $cap_bottom]um 0um [snap $cap_bottom]um
magic::gencell sg13g2::cap_cmim Cm1b w $cap_side l $cap_side wmax 75 lmax 75
set plate_right [expr {2 * $plate_half}]
set island_x [expr {$plate_right + 1.6}]
set cb_x [expr {$island_x + 1.5}]
set out_x [expr {$cb_x + 1.2}]
set rows_left [expr {$out_x + 1.0}]

# NMOS row
set x $rows_left
foreach name {MON MSB MSP MOR MBR MRN} {
    mos $name nmos $x $n_edge
    set x [expr {[geometry $name right] + $device_gap}]
}
set cmob_x $x
set x [expr {$x + $device_gap}]
foreach name {MIN MBN} {
    mos $name nmos $x $n_edge
    set x [expr {[geometry $name right] + $device_gap}]
}
set cmbb_x $x
set right [expr {$x + 0.5}]
tie p $rows_left $right 0
foreach name {MON MSB MSP MOR MBR MRN MIN MBN} {
    wire_columns $name n 0.5
}

# PMOS row, each small device over its NMOS partner
set ntap_y [expr {$p_edge + [lindex $size(MOP) 0] + $tie_clearance}]
mos MOP pmos $rows_left $p_edge bottom
foreach {name partner} {MRP MRN MIP MIN MBP MBN} {
    set x [expr {([column $partner 0] + [column $partner end]) / 2.0}]
    mos $name pmos $x $p_edge bottom
    # centre the device over its partner
    set shift [snap [expr {$x - ([column $name 0] + [column $name end]) / 2.0}]]
    select cell $name
    move e ${shift}um
    select clear
    dict set device($name) columns [lmap column [geometry $name columns] {expr {$column + $shift}}]
    dict set device($name) pads [lmap column [geometry $name pads] {expr {$column + $shift}}]
}
tie n $rows_left $right $ntap_y
rect nwell [expr {$rows_left - 0.31}] [expr {$p_edge - 0.31}] [expr {$right + 0.31}] [expr {$ntap_y + $tie_height + 0.31}]
foreach name {MOP MRP MIP MBP} {
    wire_columns $name p [expr {$ntap_y + 0.5}]
}

# Gates
foreach {name net} {MON cmo MSB cmb MSP cmbp MOP cmob} {
    gate_strap $name
    gate_tap $name 0 $channel($net)
}
foreach {name net} {MOR cmob MBR cmbb MIN cmo MBN cmb MRP vbp MIP cmo MBP cmb} {
    gate_tap $name 0 $channel($net)
}
gate_to_column MRN

# Tracks over the rows
row_track n cb $cb_x
row_track n cbo
row_track n out $out_x
row_track n cbn
row_track n n1
row_track n rep [column MRP 0]
row_track n cmob $cmob_x
row_track n cmbb $cmbb_x
row_track p cb $cb_x
row_track p out $out_x
row_track p rep
row_track p cmob $cmob_x
row_track p cmbb $cmbb_x
riser [column MRP 0] $track_y(p,rep) $track_y(n,rep)
riser $cmob_x $track_y(n,cmob) $track_y(p,cmob)
via via3 $cmob_x $channel(cmob)
riser $cmbb_x $track_y(n,cmbb) $track_y(p,cmbb)
via via3 $cmbb_x $channel(cmbb)

# Channel tracks
track [pad MSP 0] [pad MSP end] $channel(cmbp)
track [pad MBR 0] $cmbb_x $channel(cmbb)
track [pad MON 0] [pad MIN 0] $channel(cmo)
track [pad MSB 0] [pad MBN 0] $channel(cmb)
track [pad MOP 0] $cmob_x $channel(cmob)
track [pad MRP 0] [expr {[pad MRP 0] + 1.0}] $channel(vbp)

# Spines of cb and out, and Cm1b's plates onto them
# The top plate leaves in TopMetal1 for a TopVia1 on a Metal5 island, as in lsa10_amp.
riser $cb_x $track_y(n,cb) $track_y(p,cb)
riser $out_x $track_y(n,out) $track_y(p,out)
rect m6 [expr {$plate_right - 1.8}] [expr {$tab_y - 1.0}] [expr {$island_x + 0.9}] [expr {$tab_y + 1.0}]
rect m5 [expr {$island_x - 0.5}] [expr {$tab_y - 0.5}] [expr {$island_x + 0.5}] [expr {$tab_y + 0.5}]
rect via5 [expr {$island_x - 0.31}] [expr {$tab_y - 0.31}] [expr {$island_x + 0.31}] [expr {$tab_y + 0.31}]
rect m5 $island_x [expr {$tab_y - 0.3}] [expr {$cb_x + 0.3}] [expr {$tab_y + 0.3}]
via via4 $cb_x $tab_y
rect m5 [expr {$plate_right - 0.6}] [expr {$track_y(n,out) - 0.3}] [expr {$out_x + 0.3}] [expr {$track_y(n,out) + 0.3}]
via via4 $out_x $track_y(n,out)

# Port labels
set n1_x [lindex [dict get $taps(n) n1] 0]
set index 1
foreach {port layer x0 y0} [list \
    n1 m3 $n1_x $track_y(n,n1) out m4 $out_x $track_y(p,out) vbp m3 [pad MRP 0] $channel(vbp) \
    cmb m3 [pad MBN 0] $channel(cmb) cmo m3 [pad MIN 0] $channel(cmo) cmbp m3 [pad MSP 0] $channel(cmbp) \
    vdd m1 $rows_left [expr {$ntap_y + 0.5}] vss m1 $rows_left 0.5] {
    label_port $port $layer [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] $index
    incr index
}

select top cell
puts "lsa10_cmsw size: [box size]"
save lsa10_cmsw
gds write lsa10_cmsw
quit -noprompt
