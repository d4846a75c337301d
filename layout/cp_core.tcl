drc off
snap internal
cellname create cp_core
load cp_core

proc grid {value} { expr {round($value * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    set x [grid $x]
    set y [grid $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one cut with its two metals, centred on x y
proc via {kind x y} {
    switch $kind {
        mcon { square m1 $x $y 0.145; square mcon $x $y 0.085 }
        via1 { square m1 $x $y 0.18;  square m2 $x $y 0.18;  square via1 $x $y 0.13 }
        via2 { square m2 $x $y 0.2;   square m3 $x $y 0.25;   square via2 $x $y 0.14 }
        via3 { square m3 $x $y 0.25;  square m4 $x $y 0.2;   square via3 $x $y 0.16 }
        via4 { square m4 $x $y 0.8;   square m5 $x $y 0.8;   square via4 $x $y 0.6 }
    }
}

proc stack {x y from to} {
    set kinds {mcon via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $kinds $level] $x $y
    }
}

# a generated device, centred on x y
proc device {type name x y args} {
    # generated away from the drawing, so that a copy never lands on another
    box values -2000um -2000um -2000um -2000um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [magic::i2u [expr {$x2 - $x1}]]
    set height [magic::i2u [expr {$y2 - $y1}]]
    move to [grid [expr {$x - $width / 2.0}]]um [grid [expr {$y - $height / 2.0}]]um
    select clear
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
}

# mim array: 7 x 6 units of 20 um, one orientation, a ring of dummies
set unit 20.0
set plate [expr {$unit / 2.0}]
set pitch_x 26.0
set pitch_y 25.0
proc unit_x {i} { expr {$::plate + 0.93 + $::pitch_x * $i} }
proc unit_y {j} { expr {$::plate + 0.2 + $::pitch_y * $j} }
proc gap_x {i} { expr {[unit_x $i] + $::pitch_x / 2.0} }
set array_top [expr {[unit_y 5] + $plate + 0.2}]
set array_east [expr {[unit_x 6] + $plate + 0.93}]

array set plates {
    1,4 {n1 phi1}    2,4 {n2 phi2}    3,4 {n3 phi1}   4,4 {n4 phi2}   5,4 {n5 phi1}
    1,3 {vpump vdd}  2,3 {vpump vdd}  3,3 {vpump vdd} 4,3 {vpump vdd} 5,3 {vpump vdd}
    1,2 {vpump vdd}  2,2 {vpump vdd}  3,2 {vout vdd}  4,2 {vout vdd}  5,2 {vout vdd}
                                      3,1 {vout vdd}  4,1 {vout vdd}  5,1 {vout vdd}
}

for {set i 0} {$i < 7} {incr i} {
    for {set j 0} {$j < 6} {incr j} {
        set x [unit_x $i]
        set y [unit_y $j]
        device cap_mim_m3_1 c_${i}_$j $x $y w $unit l $unit
        if {![info exists plates($i,$j)]} {
            # dummy: top plate onto its bottom-plate contact
            rect m4 [expr {$x + $::plate - 1.1}] [expr {$y - 1.0}] [expr {$x + $::plate + 0.6}] [expr {$y + 1.0}]
        }
    }
}

# bottom plates joined on met3 across a gap
proc join_x {i j} {
    set y [unit_y $j]
    rect m3 [expr {[unit_x $i] + $::plate + 0.8}] [expr {$y - 2.0}] [expr {[unit_x [expr {$i + 1}]] - $::plate - 0.8}] [expr {$y + 2.0}]
}
proc join_y {i j} {
    set x [unit_x $i]
    rect m3 [expr {$x - 2.0}] [expr {[unit_y $j] + $::plate + 0.1}] [expr {$x + 2.0}] [expr {[unit_y [expr {$j + 1}]] - $::plate - 0.1}]
}

# dummy ring on vss, with the two inner dummies of row 1
for {set i 0} {$i < 6} {incr i} { join_x $i 0; join_x $i 5 }
for {set j 0} {$j < 5} {incr j} { join_y 0 $j; join_y 6 $j }
foreach i {0 1} { join_x $i 1 }

# cp and chold bottom plates on vdd
foreach i {1 2 3 4} { join_x $i 3; join_x $i 2 }
foreach i {3 4} { join_x $i 1 }
foreach i {1 3 5} { join_y $i 2 }
foreach i {3 5} { join_y $i 1 }

# phases west along the gap above row 4: phi2 low, phi1 high
set gap4 [expr {[unit_y 4] + $plate + 0.2}]
set phi2_y [expr {$gap4 + 0.9}]
set phi1_y [expr {$gap4 + 2.8}]
rect m4 -6.0 [expr {$phi2_y - 0.6}] [expr {[unit_x 4] + $plate + 0.91}] [expr {$phi2_y + 0.6}]
rect m4 -6.0 [expr {$phi1_y - 0.6}] [expr {[unit_x 5] + 6.0}] [expr {$phi1_y + 0.6}]
foreach i {2 4} {
    set x [unit_x $i]
    rect m4 [expr {$x + $plate + 0.43}] [expr {[unit_y 4] + $plate - 0.1}] [expr {$x + $plate + 0.91}] [expr {$phi2_y + 0.6}]
}
foreach i {1 3 5} {
    set x [expr {[unit_x $i] + 5.0}]
    rect m3 [expr {$x - 1.0}] [expr {$gap4 - 0.3}] [expr {$x + 1.0}] [expr {$phi1_y + 0.25}]
    via via3 $x $phi1_y
}
pin phi1 m4 -6.0 [expr {$phi1_y - 0.6}] -5.0 [expr {$phi1_y + 0.6}] 2
pin phi2 m4 -6.0 [expr {$phi2_y - 0.6}] -5.0 [expr {$phi2_y + 0.6}] 3

# vdd west along the gap under row 1, then up the west side on met5
set gap0 [expr {[unit_y 0] + $plate + 0.2}]
set vdd_y [expr {$gap0 + 2.4}]
rect m4 -6.0 [expr {$vdd_y - 1.6}] [expr {[unit_x 3] + 6.0}] [expr {$vdd_y + 1.6}]
rect m3 [expr {[unit_x 3] + 4.0}] [expr {$vdd_y - 0.25}] [expr {[unit_x 3] + 6.0}] [expr {[unit_y 1] - $plate}]
via via3 [expr {[unit_x 3] + 5.0}] $vdd_y
via via4 -4.5 $vdd_y

# transistor row above the array, tracks on met3 between
set row_y [expr {$array_top + 26.4}]
# in-phase nodes side by side, so that no track runs beside one of the other phase
set track_net {n2 n4 vpump n5 n3 n1 vdd}
proc track_y {net} { expr {$::array_top + 2.9 + 2.0 * [lsearch $::track_net $net]} }
array set reach {}
proc drop {net x y} {
    # met2 from a device terminal down to its track
    set yt [track_y $net]
    rect m2 [expr {$x - 0.15}] $yt [expr {$x + 0.15}] $y
    via via2 $x $yt
    lappend ::reach($net) $x
}
proc riser {net x y up_x} {
    # met5 from a top plate across to a gap between columns, then up the gap to its track
    set yt [track_y $net]
    via via4 $x $y
    rect m5 $x [expr {$y - 1.0}] $up_x [expr {$y + 1.0}]
    rect m5 [expr {$up_x - 1.0}] [expr {$y - 1.0}] [expr {$up_x + 1.0}] $yt
    via via4 $up_x $yt
    via via3 $up_x $yt
    lappend ::reach($net) $up_x
}

# pump nodes up the gaps between columns, because a riser over a dummy couples to vss
set out_x [expr {$array_east + 2.82}]
riser n1 [expr {[unit_x 1] - 4.0}] [unit_y 4] [gap_x 0]
riser n2 [expr {[unit_x 2] + 4.0}] [unit_y 4] [gap_x 2]
riser n3 [expr {[unit_x 3] + 4.0}] [unit_y 4] [gap_x 3]
riser n4 [expr {[unit_x 4] + 4.0}] [unit_y 4] [gap_x 4]
riser n5 [expr {[unit_x 5] + 4.0}] [unit_y 4] [gap_x 5]

# vpump: row 3 and the two cp units of row 2
foreach i {1 2 3 4} { via via4 [unit_x $i] [unit_y 3] }
foreach i {1 2} { via via4 [unit_x $i] [unit_y 2] }
rect m5 [expr {[unit_x 1] - 1.0}] [expr {[unit_y 3] - 1.0}] [unit_x 5] [expr {[unit_y 3] + 1.0}]
rect m5 [expr {[unit_x 1] - 1.0}] [expr {[unit_y 2] - 1.0}] [expr {[unit_x 2] + 1.0}] [expr {[unit_y 2] + 1.0}]
rect m5 [expr {[unit_x 1] - 1.0}] [unit_y 2] [expr {[unit_x 1] + 1.0}] [unit_y 3]
riser vpump [unit_x 5] [unit_y 3] $out_x
rect m5 -6.0 $vdd_y -3.0 [track_y vdd]
via via4 -4.5 [track_y vdd]
via via3 -4.5 [track_y vdd]
lappend reach(vdd) -4.5
pin vdd m5 -6.0 60.0 -3.0 62.0 1

# terminal of a source or drain column, with a via to met2 set outward
proc column {x y side} {
    set vx [expr {$x + 0.065 * $side}]
    via via1 $vx $y
    return $vx
}

# gate pad below a device, jogged west to a free met2 track
proc gate_down {x y pad_low gx net} {
    set jog [expr {$y - 7.0}]
    rect m1 [expr {$x - 0.2}] [expr {$jog - 0.2}] [expr {$x + 0.2}] [expr {$pad_low + 0.05}]
    rect m1 [expr {$gx - 0.18}] [expr {$jog - 0.2}] [expr {$x + 0.2}] [expr {$jog + 0.2}]
    via via1 $gx $jog
    drop $net $gx $jog
}

# substrate tap ring on a centreline box, its top and bottom widened beside the contacts for the hvi width
proc tap_ring {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sky130::mvsubconn_guard_draw
    foreach side {-1 1} {
        foreach y [list $y1 $y2] {
            rect mvpsd [expr {$x1 - 0.085}] [expr {$y + 0.085 * $side}] [expr {$x2 + 0.085}] [expr {$y + 0.215 * $side}]
        }
    }
}

# vss line along the top of the row
set vss_y [expr {$array_top + 37.4}]
proc to_vss {x y half} {
    set x [grid $x]
    set y [grid $y]
    rect mcon [expr {$x - $half}] [expr {$y - 0.085}] [expr {$x + $half}] [expr {$y + 0.085}]
    rect m1 [expr {$x - $half - 0.06}] [expr {$y - 0.145}] [expr {$x + $half + 0.06}] [expr {$y + 0.145}]
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.145}] [expr {$x + 0.3}] [expr {$::vss_y + 0.5}]
}

# natives d0 to d2: drain and gate on the input, each in its own tap ring
set chain {vdd n1 n2 n3}
foreach k {0 1 2} {
    set x [expr {4.0 + 6.0 * $k}]
    set in [lindex $chain $k]
    set out [lindex $chain [expr {$k + 1}]]
    device nfet_05v0_nvt d$k $x $row_y w 10 l 1 nf 1 guard 1
    drop $in [column [expr {$x - 0.645}] $row_y -1] $row_y
    drop $out [column [expr {$x + 0.645}] $row_y 1] $row_y
    gate_down $x $row_y [expr {$row_y - 5.39}] [expr {$x - 2.0}] $in
    to_vss $x [expr {$row_y + 5.965}] 0.8
}

# pmos stages d3 and d4: transfer device and its two well switches share one n-well
proc pmos_stage {name x0 in out} {
    set y $::row_y
    foreach k {0 1 2} {
        device pfet_g5v0d10v5 ${name}_m$k [expr {$x0 + 2.13 * $k}] $y w 10 l 0.5 nf 1 guard 1
    }
    set well ${name}_well

    # m1 transfer, m2 ties the well to the input, m3 to the output
    drop $in [column [expr {$x0 - 0.395}] $y -1] $y
    drop $out [column [expr {$x0 + 0.395}] $y 1] $y
    gate_down $x0 $y [expr {$y - 5.435}] [expr {$x0 - 1.065}] $out
    drop $in [column [expr {$x0 + 1.735}] $y -1] $y
    gate_down [expr {$x0 + 2.13}] $y [expr {$y - 5.435}] [expr {$x0 + 1.065}] $out
    drop $out [column [expr {$x0 + 4.655}] $y 1] $y
    gate_down [expr {$x0 + 4.26}] $y [expr {$y - 5.435}] [expr {$x0 + 3.195}] $in

    # well strap on the n-tap ring
    set strap [expr {$y + 6.01}]
    rect mcon [expr {$x0 - 0.8}] [expr {$strap - 0.085}] [expr {$x0 + 5.06}] [expr {$strap + 0.085}]
    rect m1 [expr {$x0 - 0.86}] [expr {$strap - 0.145}] [expr {$x0 + 5.12}] [expr {$strap + 0.145}]
    foreach {column side} {2.525 1 3.865 -1} {
        set vx [column [expr {$x0 + $column}] $y $side]
        rect m2 [expr {$vx - 0.15}] $y [expr {$vx + 0.15}] $strap
        via via1 $vx $strap
    }

    # substrate tap ring around the well
    tap_ring [expr {$x0 - 2.94}] [expr {$y - 7.885}] [expr {$x0 + 7.2}] [expr {$y + 7.885}]
    to_vss [expr {$x0 + 2.13}] [expr {$y + 7.885}] 0.6
}
pmos_stage d3 26.0 n3 n4
pmos_stage d4 40.0 n4 n5

# dout and its well drive in one n-well, the rings on shared sides
set y $row_y
device pfet_g5v0d10v5 dout 54.0 $y w 10 l 0.5 nf 1 guard 1
drop n5 [column 53.605 $y -1] $y
drop vpump [column 54.395 $y 1] $y
gate_down 54.0 $y [expr {$y - 5.435}] 52.935 vpump

# m2 sits half a contact pitch low, so that its ring contacts land on dout's
# and do not merge with them into a slot, which neither deck flags
device pfet_g5v0d10v5 dout_m2 56.13 [expr {$y - 0.17}] w 2 l 0.5 nf 1 guard 1
device pfet_g5v0d10v5 dout_m5 58.51 $y w 0.42 l 1 nf 1 guard 1
device pfet_g5v0d10v5 dout_m4 62.64 $y w 0.42 l 4 nf 1 guard 1
device pfet_g5v0d10v5 dout_m3 68.27 $y w 0.42 l 4 nf 1 guard 1
device pfet_g5v0d10v5 dout_m6 73.9 $y w 0.42 l 4 nf 1 guard 1
device pfet_g5v0d10v5 dout_m7 79.53 $y w 0.42 l 4 nf 1 guard 1

# n5 to m2, the ring between m2 and m5, vpump between m5 and m4
drop n5 [column 55.735 $y -1] $y
rect m1 56.41 [expr {$y - 0.15}] 57.98 [expr {$y + 0.15}]
via mcon 57.195 $y
rect m1 59.04 [expr {$y - 0.15}] 60.61 [expr {$y + 0.15}]
via via1 59.825 $y
drop vpump 59.825 $y

# gs between m4 and m3, m3 and m6 onto the ring between them, m3's gate on vpump
rect m1 64.34 $y 64.9 [expr {$y + 0.645}]
rect m1 64.67 [expr {$y - 0.15}] 66.24 [expr {$y + 0.15}]
rect m1 70.3 [expr {$y - 0.15}] 71.87 [expr {$y + 0.15}]
via mcon 71.085 $y
gate_down 68.27 $y [expr {$y - 0.645}] 68.27 vpump

# stack between m6 and m7, each with its gate on its drain, m7's drain on vpump
rect m1 75.6 $y 76.16 [expr {$y + 0.645}]
rect m1 75.93 [expr {$y - 0.15}] 77.5 [expr {$y + 0.15}]
rect m1 81.23 $y 81.79 [expr {$y + 0.645}]
drop vpump [column 81.56 $y 1] $y

# well strap along the top of the small rings, m5's gate onto it
set strap [expr {$y + 1.22}]
rect mcon 57.46 [expr {$strap - 0.085}] 82.08 [expr {$strap + 0.085}]
rect m1 57.4 [expr {$strap - 0.145}] 82.14 [expr {$strap + 0.145}]
rect m1 58.31 [expr {$y + 0.5}] 58.71 $strap

# gs from m2's gate on met2 to m4
set gs_y [expr {$y + 1.15}]
via via1 56.13 $gs_y
rect m2 55.95 [expr {$gs_y - 0.15}] 65.605 [expr {$gs_y + 0.15}]
rect m2 65.305 $y 65.605 $gs_y
via via1 65.455 $y

# substrate tap ring around the well
tap_ring 51.06 [expr {$y - 7.885}] 84.22 [expr {$y + 7.885}]
to_vss 56.13 [expr {$y + 7.885}] 0.6

# c6 and c7 in series from gs to sample_n along the top edge, gs up from below on met4
set series_y [expr {$vss_y + 0.5 - 4.2}]
device cap_mim_m3_1 dout_c6 55.5 $series_y w 8 l 8
device cap_mim_m3_1 dout_c7 67.0 $series_y w 8 l 8
rect m4 59.93 [expr {$series_y - 1.0}] 62.9 [expr {$series_y + 1.0}]
stack 58.0 $gs_y 2 4
rect m4 57.7 [expr {$gs_y - 0.2}] 58.3 [expr {$series_y - 3.5}]
rect m3 70.4 [expr {$vss_y - 0.5}] 71.4 [expr {$vss_y + 0.5}]
pin sample_n m3 70.4 [expr {$vss_y - 0.5}] 71.4 [expr {$vss_y + 0.5}] 6

# c8 from the strap to a tab off the vdd track
set well_cap_y [expr {[track_y vdd] + 1.7 + 7.2}]
device cap_mim_m3_1 dout_c8 81.5 $well_cap_y w 14 l 14
stack 70.5 $strap 1 4
rect m4 70.3 [expr {$strap - 0.6}] 74.5 [expr {$strap + 0.6}]
rect m3 81.0 [track_y vdd] 82.0 [expr {$well_cap_y - 7.2}]
lappend reach(vdd) 81.5

# clamp: five pmos diodes, each in its own well tied to its source
set clamp_x {95.0 105.0 115.0 125.0 135.0}
set chain_lo [expr {$row_y - 0.2}]
set chain_hi [expr {$row_y + 0.2}]
foreach x $clamp_x k {1 2 3 4 5} {
    device pfet_g5v0d10v5 clamp_p$k $x $row_y w 1 l 4 nf 1 guard 1
    rect m1 [expr {$x + 1.7}] [expr {$row_y + 0.3}] [expr {$x + 2.26}] [expr {$row_y + 0.935}]
    rect mcon [expr {$x - 2.9}] [expr {$row_y - 0.15}] [expr {$x - 2.73}] [expr {$row_y + 0.15}]
    rect m1 [expr {$x - 2.96}] $chain_lo [expr {$x - 2.03}] $chain_hi
    if {$k < 5} {
        rect m1 [expr {$x + 2.03}] $chain_lo [expr {$x + 10.0 - 2.03}] $chain_hi
    }
    tap_ring [expr {$x - 4.69}] [expr {$row_y - 3.385}] [expr {$x + 4.69}] [expr {$row_y + 3.385}]
    to_vss $x [expr {$row_y + 3.385}] 0.8
}
drop vpump [column [expr {95.0 - 2.145}] $row_y -1] $row_y

# native leaker from g to vss, gate on vss
set x 143.0
device nfet_05v0_nvt clamp_leak $x $row_y w 2 l 1 nf 1 guard 1
rect m1 [expr {135.0 + 2.03}] $chain_lo [expr {$x - 0.53}] $chain_hi
set g_x [column [expr {$x - 0.645}] $row_y -1]
rect m1 [expr {$x + 0.53}] [expr {$row_y - 0.4}] [expr {$x + 1.46}] [expr {$row_y + 0.4}]
rect mcon [expr {$x + 1.23}] [expr {$row_y - 0.3}] [expr {$x + 1.4}] [expr {$row_y + 0.3}]
rect m1 [expr {$x - 0.4}] [expr {$row_y + 1.16}] [expr {$x + 0.4}] [expr {$row_y + 2.11}]
to_vss $x [expr {$row_y + 1.965}] 0.4

# shunt from vpump to vss, gate on g
set x 149.0
device nfet_g5v0d10v5 clamp_shunt $x $row_y w 1 l 0.5 nf 1 guard 1
drop vpump [column [expr {$x - 0.395}] $row_y -1] $row_y
rect m1 [expr {$x + 0.28}] [expr {$row_y - 0.3}] [expr {$x + 1.21}] [expr {$row_y + 0.3}]
rect mcon [expr {$x + 0.98}] [expr {$row_y - 0.2}] [expr {$x + 1.15}] [expr {$row_y + 0.2}]
rect m1 [expr {$x + 0.9}] [expr {$row_y - 0.145}] [expr {$x + 1.5}] [expr {$row_y + 0.145}]
rect m1 [expr {$x + 1.2}] [expr {$row_y - 0.145}] [expr {$x + 1.5}] [expr {$vss_y + 0.5}]
set gate_y [expr {$row_y + 2.6}]
rect m1 [expr {$x - 0.23}] [expr {$row_y + 0.66}] [expr {$x + 0.23}] [expr {$gate_y + 0.18}]
via via1 $x $gate_y
rect m2 [expr {$g_x - 0.15}] [expr {$gate_y - 0.15}] [expr {$x + 0.15}] [expr {$gate_y + 0.15}]
rect m2 [expr {$g_x - 0.15}] $row_y [expr {$g_x + 0.15}] [expr {$gate_y + 0.15}]

# vpump from its track up to a pin on the north edge
set x 167.3
rect m4 [expr {$x - 0.5}] [track_y vpump] [expr {$x + 0.5}] [expr {$vss_y + 0.5}]
via via3 $x [track_y vpump]
lappend reach(vpump) $x
pin vpump m4 [expr {$x - 0.5}] [expr {$vss_y - 0.5}] [expr {$x + 0.5}] [expr {$vss_y + 0.5}] 7

# filter resistor rf: 21 high_po bars in series east of the array
set bars 21
set middle [expr {($bars - 1) / 2}]
set rf_x [expr {$out_x + 3.23 + $middle * 0.83}]
set rf_y [expr {$array_top / 2.0}]
set bar_l 119.05
device res_high_po_0p35 rf $rf_x $rf_y w 0.35 l $bar_l nx $bars guard 1
set bar_top [expr {$rf_y + $bar_l / 2.0}]
set bar_bottom [expr {$rf_y - $bar_l / 2.0}]
for {set k 0} {$k < $bars - 1} {incr k} {
    set xa [expr {$rf_x + ($k - $middle) * 0.83 - 0.125}]
    set xb [expr {$xa + 0.83 + 0.25}]
    if {$k % 2 == 0} {
        rect m1 $xa [expr {$bar_top + 0.5}] $xb [expr {$bar_top + 1.5}]
    } else {
        rect m1 $xa [expr {$bar_bottom - 1.5}] $xb [expr {$bar_bottom - 0.5}]
    }
}

# rf ends: vout at the bottom of the first bar, vpump at the top of the last
set first [expr {$rf_x - $middle * 0.83}]
set last [expr {$rf_x + $middle * 0.83}]
rect m1 [expr {$out_x - 0.2}] [expr {$bar_bottom - 1.3}] [expr {$first + 0.125}] [expr {$bar_bottom - 0.7}]
stack $out_x [expr {$bar_bottom - 1.0}] 1 5
foreach j {1 2} {
    foreach i {3 4 5} { via via4 [unit_x $i] [unit_y $j] }
    rect m5 [expr {[unit_x 3] - 1.0}] [expr {[unit_y $j] - 1.0}] [expr {$out_x + 1.0}] [expr {[unit_y $j] + 1.0}]
}
rect m5 [expr {$out_x - 1.0}] [expr {$bar_bottom - 1.8}] [expr {$out_x + 1.0}] [expr {[unit_y 2] + 1.0}]
pin vout m5 [expr {$out_x - 1.0}] 10.0 [expr {$out_x + 1.0}] 12.0 4
rect m1 [expr {$last - 0.17}] [expr {$bar_top + 1.0}] [expr {$last + 0.17}] [expr {$bar_top + 4.3}]
via via1 $last [expr {$bar_top + 4.1}]
drop vpump $last [expr {$bar_top + 4.1}]

# vss: line along the row, met4 down to the dummy ring, and the rf tap ring
set vss_east [expr {$last + 3.23}]
rect m1 -1.0 [expr {$vss_y - 0.5}] $vss_east [expr {$vss_y + 0.5}]
pin vss m1 -1.0 [expr {$vss_y - 0.5}] 0.0 [expr {$vss_y + 0.5}] 5
rect m4 2.0 [expr {[unit_y 5] + 6.0}] 4.0 $vss_y
stack 3.0 $vss_y 1 4
to_vss [expr {$first + 0.27}] [expr {$bar_top + 2.645}] 0.5

# tracks, each as long as its connections
foreach net $track_net {
    set xs [lsort -real $reach($net)]
    set y [track_y $net]
    rect m3 [expr {[lindex $xs 0] - 0.5}] [expr {$y - 0.5}] [expr {[lindex $xs end] + 0.5}] [expr {$y + 0.5}]
}

select top cell
gds write cp_core.gds
quit -noprompt
