# Generated devices and their wiring, shared by the leaf scripts that place MOS rows

# Devices named here are generated without the gate via, where its Metal2 would crowd the
# column Metal2 of a short device (M2.b).
if {![info exists plain_gates]} {set plain_gates {}}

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
    global size device plain_gates
    lassign $size($name) width length fingers
    box [snap $x]um 0um [snap $x]um 0um
    if {$side eq "top"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    if {$name in $plain_gates} {lappend contacts viagate 0}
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

# A column on a diffusion under 0.72 um has less Metal2 than the minimum area (M2.d).
proc short_column {name x} {
    set low [geometry $name low]
    if {[geometry $name high] - $low < 0.72} {
        rect m2 [expr {$x - 0.1}] [expr {$low - 0.3}] [expr {$x + 0.1}] [expr {$low + 0.3}]
    }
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
