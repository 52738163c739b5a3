# Run from the project root with make layout.
# Coordinates are in microns and mirrored about x = 0, the axis of the input
# quad and of every second-stage pair. Metal2 runs across, Metal3 runs up and
# down, and Metal4 to TopMetal1 serve only the capacitors.

units microns
drc off
set output build/layout

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc across {layer y x0 x1} {
    rect $layer [expr {min($x0, $x1) - 0.13}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.13}] [expr {$y + 0.15}]
}

proc along {layer x y0 y1} {
    rect $layer [expr {$x - 0.13}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.13}] [expr {max($y0, $y1) + 0.15}]
}

proc metal1 {x y0 y1} {
    rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

proc tap_down {x from y} {
    metal1 $x $from $y
    via via1 m1 m2 $x $y
}

# Via1 and Via2 of one column stand 0.45 um or more apart, since Magic replaces
# a contact painted over another one that shares its plane.
proc stack {x y1 y2} {
    via via1 m1 m2 $x $y1
    along m2 $x $y1 $y2
    via via2 m2 m3 $x $y2
}

# Devices are placed by the centre of their gate. Source and drain vias are
# drawn here rather than by the generator, whose vias break the spacing rules
# on narrow devices.
set devices {}

proc device {name cell type w l nf x y contact {joined 1}} {
    global devices
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] [list \
            w $w l $l nf $nf doports 0 viasrc 0 viadrn 0 viagate 0 \
            topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}] \
            conn_gates [expr {$joined && $nf > 1}]]]
        load sar_comparator
    }
    box values 0 0 0 0
    # the generator centres the gate together with its one contact
    set shift [expr {$contact eq "top" ? 0.095 : -0.095}]
    getcell $cell child 0 0 parent $x [expr {$y + $shift}]
    dict set devices $name [list $x $y $w $l $nf $contact]
}

proc column {name index} {
    lassign [dict get $::devices $name] x y w l nf
    expr {$x + ($index - $nf / 2.0) * ($l + 0.38)}
}

proc finger {name index} {
    column $name [expr {$index + 0.5}]
}

proc gate_contact {name} {
    lassign [dict get $::devices $name] x y w l nf contact
    expr {$contact eq "top" ? $y + $w / 2.0 + 0.22 : $y - $w / 2.0 - 0.22}
}

proc strip_end {name side} {
    lassign [dict get $::devices $name] x y w
    expr {$side eq "top" ? $y + $w / 2.0 - 0.07 : $y - $w / 2.0 + 0.07}
}

proc inner {name} {
    lassign [dict get $::devices $name] x
    expr {$x < 0 ? [column $name 1] : [column $name 0]}
}

proc outer {name} {
    lassign [dict get $::devices $name] x
    expr {$x < 0 ? [column $name 0] : [column $name 1]}
}

load sar_comparator
box values 0 0 0 0

# input quad
# Each row is one diffusion of four 3.5 um fingers, ABBA in the upper row and
# BAAB in the lower one. B's fingers in the upper row share their drain and
# form one 2-finger half of M2, A's two end fingers the matching half of M1,
# and the lower row holds the other halves. A single dummy finger closes each
# end of each row with every terminal on vdd.
set upper_y 3.87
set lower_y -3.87
set dummy_x 1.85
set finger_w 3.5
foreach row {upper lower} y [list $upper_y $lower_y] contact {bottom top} {
    device $row quad_$row pmos $finger_w 0.15 4 0 $y $contact 0
    device dummy_${row}_left dummy_$row pmos $finger_w 0.15 1 -$dummy_x $y $contact
    device dummy_${row}_right dummy_$row pmos $finger_w 0.15 1 $dummy_x $y $contact
}

# Metal2 straps across each row, mirrored about the channel at y = 0
set strap [dict create]
foreach row {upper lower} y [list $upper_y $lower_y] sign {1 -1} {
    dict set strap $row tail_far [expr {$y + $sign * 1.35}]
    dict set strap $row dip [expr {$y + $sign * 0.45}]
    dict set strap $row din [expr {$y - $sign * 0.45}]
    dict set strap $row tail_near [expr {$y - $sign * 1.35}]
}

# The channel holds two tracks of each input, inp outside and inn inside, so
# that upper gates drop and lower gates rise to their own track without
# meeting in a column, and only two tracks of different inputs run side by side.
set track {inp_high 0.95 inn_high 0.28 inn_low -0.28 inp_low -0.95}
set upper_columns {dip tail din tail dip}
set lower_columns {din tail dip tail din}
set upper_gates {inp_high inn_high inn_high inp_high}
set lower_gates {inn_low inp_low inp_low inn_low}
foreach row {upper lower} {
    foreach net [set ${row}_columns] index {0 1 2 3 4} {
        set levels [expr {$net eq "tail" ? {tail_far tail_near} : $net}]
        foreach level $levels {
            via via1 m1 m2 [column $row $index] [dict get $strap $row $level]
        }
    }
    foreach target [set ${row}_gates] index {0 1 2 3} {
        tap_down [finger $row $index] [gate_contact $row] [dict get $track $target]
    }
}

set tail_x 1.5
set din_x -0.6
set dip_x 0.6
set edge_drain [column upper 4]
foreach row {upper lower} {
    foreach level {tail_far tail_near} {
        set y [dict get $strap $row $level]
        across m2 $y -$tail_x $tail_x
        via via2 m2 m3 -$tail_x $y
        via via2 m2 m3 $tail_x $y
    }
}
across m2 [dict get $strap upper dip] -$edge_drain $edge_drain
across m2 [dict get $strap upper din] $din_x 0
across m2 [dict get $strap lower din] -$edge_drain $edge_drain
across m2 [dict get $strap lower dip] 0 $dip_x

# Both tracks of each input join outside the well, and one of each runs on to
# the right edge.
set cell_left -7.3
set cell_right 6.5
set inp_join 3.5
set inn_join 4.0
foreach {name end} [list inp_high $inp_join inn_high $cell_right inn_low $inn_join inp_low $cell_right] {
    across m2 [dict get $track $name] [finger upper 0] $end
}
via via1 m1 m2 $inp_join [dict get $track inp_high]
via via1 m1 m2 $inp_join [dict get $track inp_low]
metal1 $inp_join [dict get $track inp_low] [dict get $track inp_high]
along m2 $inn_join [dict get $track inn_low] [dict get $track inn_high]

# well of the quad, with the tail device above the upper row
set well_side 2.96
set well_bottom [expr {$lower_y - 3.65}]
set tail_y [expr {$upper_y + 3.9}]
set vdd_upper [expr {$tail_y - 0.4}]
set vdd_lower [expr {$lower_y - 2.9}]
set tail_top [expr {$tail_y + 0.3}]
set clkb_top [expr {$tail_y + 1.35}]
set well_top [expr {$tail_y + 2.05}]
box values -$well_side $well_bottom $well_side $well_top
sg13g2::nwell_draw

device mt1 tail pmos 1.5 0.13 1 0 $tail_y top
via via1 m1 m2 [column mt1 0] $tail_top
via via1 m1 m2 [column mt1 1] $vdd_upper
foreach x [list -$tail_x $tail_x] {
    via via2 m2 m3 $x $tail_top
    along m3 $x $tail_top [dict get $strap lower tail_far]
}
tap_down 0 [gate_contact mt1] $clkb_top

# MT2 holds the tail at vss in reset, outside the well to the left of MT1.
# Its source reaches vss down the left side on Metal3, which joins the
# bottom plate of the din capacitor above the first substrate tie.
set hold_x -4.6
set hold_vss_y [expr {$tail_y - 0.77}]
set vss_x -5.0
device mt2 tail_reset nmos 0.5 0.13 1 $hold_x $tail_top top
via via1 m1 m2 [column mt2 1] $tail_top
across m2 $tail_top [column mt2 1] $tail_x
tap_down [column mt2 0] [strip_end mt2 bottom] $hold_vss_y
across m2 $hold_vss_y [expr {$vss_x - 0.3}] [column mt2 0]
via via2 m2 m3 $vss_x $hold_vss_y
tap_down $hold_x [gate_contact mt2] $clkb_top
along m3 $vss_x $hold_vss_y [expr {$well_bottom - 0.6}]

# The dummies reach vdd through straps beyond the far ends of the rows, which
# also screen the quad from the clock above it. Each gate contact joins the
# near ends of its own strips, so no vdd runs along the input tracks.
across m2 $vdd_upper -$well_side $well_side
across m2 $vdd_lower -$well_side $well_side
foreach x [list -$well_side $well_side] {
    via via1 m1 m2 $x $vdd_upper
    via via1 m1 m2 $x $vdd_lower
}
foreach name {dummy_upper_left dummy_upper_right dummy_lower_left dummy_lower_right} {
    lassign [dict get $devices $name] x y w l nf contact
    set far [expr {$y > 0 ? $vdd_upper : $vdd_lower}]
    set end [strip_end $name [expr {$y > 0 ? "top" : "bottom"}]]
    foreach index {0 1} {
        tap_down [column $name $index] $end $far
    }
    set gate [gate_contact $name]
    set near [strip_end $name [expr {$y > 0 ? "bottom" : "top"}]]
    set inward [expr {$y > 0 ? -0.08 : 0.08}]
    rect m1 [expr {[column $name 0] - 0.13}] [expr {$gate + $inward}] \
        [expr {[column $name 1] + 0.13}] [expr {$near - $inward}]
}

# first nmos row: M7 and M8 under dip and din, MR1 and MR2 outside them
set first_tie [expr {$well_bottom - 1.6}]
set first_y [expr {$first_tie - 2.0}]
device m7 input_nmos nmos 2 0.3 4 -1.9 $first_y top
device m8 input_nmos nmos 2 0.3 4 1.9 $first_y top
device mr2 reset nmos 1.5 0.13 1 -4.2 [expr {$first_y + 0.25}] bottom
device mr1 reset nmos 1.5 0.13 1 4.2 [expr {$first_y + 0.25}] bottom
# The Metal2 of dip and din runs 0.07 um above the gate contacts of M7 and M8,
# so that the Via1 pads on them clear the strips below by 0.18 um.
set first_gate [expr {[gate_contact m7] + 0.07}]
set first_vss [expr {$first_y + 0.4}]
set latch_tail [expr {$first_y - 0.4}]
set clkb_reset [expr {$first_y - 1.3}]
set clkb_x -6.9

foreach name {m7 m8} {
    foreach index {0 2 4} {
        via via1 m1 m2 [column $name $index] $first_vss
    }
}
foreach name {m7 m8} {
    foreach index {1 3} {
        via via1 m1 m2 [column $name $index] $latch_tail
    }
    across m2 $latch_tail [column $name 1] [column $name 3]
}

# dip and din leave the quad side by side on Metal3, both from the height of
# the upper dip strap so that they match, and end on the gate contacts of M8
# and M7, which lie between them and the drains of MR1 and MR2
foreach name {m7 m8} reset {mr2 mr1} net {din dip} x [list $din_x $dip_x] {
    foreach row {upper lower} {
        via via2 m2 m3 $x [dict get $strap $row $net]
    }
    along m3 $x [dict get $strap upper dip] $first_gate
    via via2 m2 m3 $x $first_gate
    via via1 m1 m2 [lindex [dict get $devices $name] 0] $first_gate
    tap_down [inner $reset] [strip_end $reset top] $first_gate
    across m2 $first_gate $x [inner $reset]

    via via1 m1 m2 [outer $reset] $first_vss
    metal1 [outer $reset] [strip_end $reset top] $first_tie
    tap_down [lindex [dict get $devices $reset] 0] [gate_contact $reset] $clkb_reset
}
across m2 $first_vss [outer mr2] [outer mr1]
across m2 $clkb_reset $clkb_x [lindex [dict get $devices mr1] 0]
box values -5.2 [expr {$first_tie - 0.08}] 5.2 [expr {$first_tie + 0.08}]
sg13g2::subconn_draw

# integration capacitors
# Each plate sits over the lower row of its own side. The top plate comes out
# on TopMetal1 to an island of Metal5 above the plate, and Via4 and Metal4
# bring it to the Metal3 of dip or din. The TopMetal1 of dip and din stay
# 1.64 um apart.
load integration -silent
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 4 l 4 doports 0}]
load sar_comparator
set cap_x 2.9
set island_x 1.8
set island_y 0.3
set plate_tab 5.0
foreach side {-1 1} net_x [list $din_x $dip_x] {
    box values 0 0 0 0
    getcell integration child 0 0 parent [expr {$side * $cap_x}] $lower_y
    set x [expr {$side * $island_x}]
    rect m6 [expr {$x - 0.9}] [expr {$lower_y + 1.0}] [expr {$x + 0.9}] [expr {$island_y + 1.2}]
    rect m5 [expr {$x - 0.8}] [expr {$island_y - 0.8}] [expr {$x + 0.8}] [expr {$island_y + 0.8}]
    rect via5 [expr {$x - 0.4}] [expr {$island_y - 0.05}] [expr {$x + 0.4}] [expr {$island_y + 0.75}]
    via via4 m4 m5 $x [expr {$island_y - 0.45}]
    via via3 m3 m4 $net_x [expr {$island_y - 0.45}]
    across m4 [expr {$island_y - 0.45}] $net_x $x

    # bottom plate down to the tie of the first nmos row
    set x [expr {$side * $plate_tab}]
    rect m5 [expr {$x - 0.2}] [expr {$well_bottom - 0.25}] [expr {$x + 0.2}] [expr {$lower_y - 2.5}]
    via via4 m4 m5 $x [expr {$well_bottom - 0.1}]
    along m4 $x [expr {$well_bottom - 0.1}] [expr {$well_bottom - 0.6}]
    via via3 m3 m4 $x [expr {$well_bottom - 0.6}]
    along m3 $x [expr {$well_bottom - 0.6}] [expr {$first_tie + 0.5}]
    stack $x $first_tie [expr {$first_tie + 0.5}]
}

# neutralising capacitors
# Right of the well, outside the quad, the capacitors of inp and inn share one
# Metal5 bottom plate on clkb, which reaches it from the clkb line over MT1.
# Each top plate runs right on TopMetal1 to its own island, and Metal3 drops
# from there to the input's track. Their TopMetal1 stay 1.64 um apart.
load neutralising -silent
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 1.7 l 1.7 doports 0}]
load sar_comparator
set neutral_x 5.2
set neutral_island_x 7.9
set neutral_drop [dict create inp 8.6 inn 9.2]
set neutral_y [dict create inp 3.35 inn 6.8]
set neutral_track [dict create inp [dict get $track inp_low] inn [dict get $track inn_high]]
foreach net {inp inn} {
    set y [dict get $neutral_y $net]
    set drop [dict get $neutral_drop $net]
    box values 0 0 0 0
    getcell neutralising child 0 0 parent $neutral_x $y
    rect m6 [expr {$neutral_x - 0.85}] [expr {$y - 0.9}] [expr {$neutral_island_x + 0.9}] [expr {$y + 0.9}]
    rect m5 [expr {$neutral_island_x - 0.8}] [expr {$y - 0.8}] [expr {$neutral_island_x + 0.8}] [expr {$y + 0.8}]
    rect via5 [expr {$neutral_island_x - 0.4}] [expr {$y - 0.4}] [expr {$neutral_island_x + 0.4}] [expr {$y + 0.4}]
    via via4 m4 m5 $neutral_island_x [expr {$y - 0.65}]
    across m4 [expr {$y - 0.65}] $neutral_island_x $drop
    via via3 m3 m4 $drop [expr {$y - 0.65}]
    along m3 $drop [expr {$y - 0.65}] [dict get $neutral_track $net]
    via via2 m2 m3 $drop [dict get $neutral_track $net]
    across m2 [dict get $neutral_track $net] $cell_right $drop
}
set plate_low [expr {[dict get $neutral_y inp] - 1.45}]
set plate_high [expr {[dict get $neutral_y inn] + 1.45}]
rect m5 [expr {$neutral_x - 1.45}] $plate_low [expr {$neutral_x + 1.45}] $plate_high
via via4 m4 m5 $neutral_x [expr {$plate_high - 0.3}]
along m4 $neutral_x [expr {$plate_high - 0.3}] [expr {$clkb_top - 0.6}]
via via3 m3 m4 $neutral_x [expr {$clkb_top - 0.6}]
along m3 $neutral_x [expr {$clkb_top - 0.6}] $clkb_top
via via2 m2 m3 $neutral_x $clkb_top
across m2 $clkb_top 0 $neutral_x

# second nmos row: latch M3 and M4, output inverters, clock inverter
set second_tie [expr {$first_y - 1.75}]
set second_y [expr {$first_y - 4.3}]
device mckn clock_nmos nmos 1.5 0.13 1 -5.4 [expr {$second_y + 0.5}] bottom
device mon1 output_nmos nmos 1 0.13 1 -3.6 [expr {$second_y + 0.5}] bottom
device mon2 output_nmos nmos 1 0.13 1 3.6 [expr {$second_y + 0.5}] bottom
device m3 latch_nmos nmos 2 0.13 1 -1.2 [expr {$second_y + 1.0}] bottom
device m4 latch_nmos nmos 2 0.13 1 1.2 [expr {$second_y + 1.0}] bottom

foreach name {mckn mon1 mon2} {
    set source [expr {$name eq "mckn" ? [inner $name] : [outer $name]}]
    metal1 $source [strip_end $name top] $second_tie
}
foreach name {mon1 mon2} {
    stack [inner $name] [expr {$second_y + 0.65}] [expr {$second_y + 0.2}]
}
foreach name {m3 m4} {
    stack [outer $name] [expr {$second_y + 1.0}] [expr {$second_y + 1.55}]
    along m3 [outer $name] [expr {$second_y + 1.55}] $latch_tail
    via via2 m2 m3 [outer $name] $latch_tail
    stack [inner $name] [expr {$second_y + 1.55}] [expr {$second_y + 1.0}]
}
via via1 m1 m2 [outer mckn] [expr {$second_y + 0.5}]
across m2 [expr {$second_y + 0.5}] $clkb_x [outer mckn]
box values -5.6 [expr {$second_tie - 0.08}] 5.2 [expr {$second_tie + 0.08}]
sg13g2::subconn_draw

# pmos row: latch M5 and M6, precharge, output inverters, clock inverter
set pmos_top [expr {$second_y - 2.54}]
device mckp clock_pmos pmos 2 0.13 1 -5.4 [expr {$pmos_top - 1.0}] top
device mop1 output_pmos pmos 1 0.13 1 -3.6 [expr {$pmos_top - 0.5}] top
device mop2 output_pmos pmos 1 0.13 1 3.6 [expr {$pmos_top - 0.5}] top
device mp1 precharge pmos 1.5 0.13 1 -2.4 [expr {$pmos_top - 0.75}] top
device mp2 precharge pmos 1.5 0.13 1 2.4 [expr {$pmos_top - 0.75}] top
device m5 latch_pmos pmos 1 0.13 1 -1.2 [expr {$pmos_top - 0.5}] top
device m6 latch_pmos pmos 1 0.13 1 1.2 [expr {$pmos_top - 0.5}] top
device meq equalise pmos 0.5 0.13 1 0 [expr {$pmos_top - 0.5}] top
set pmos_tie [expr {$pmos_top - 2.6}]

# The well tie is a ring below the row, so that the channel above it carries
# Metal1 gate lines straight across from the nmos row.
box values -6.2 [expr {$pmos_tie - 0.7}] 6.2 $pmos_tie
sg13g2::nwell_draw
rect nwell -6.59 [expr {$pmos_tie - 1.09}] 6.59 [expr {$pmos_top + 0.45}]

foreach name {mop1 mop2 mp1 mp2 m5 m6} {
    metal1 [outer $name] [strip_end $name bottom] $pmos_tie
}
metal1 [inner mckp] [strip_end mckp bottom] $pmos_tie
via via1 m1 m2 [outer mckp] [expr {$pmos_top - 1.0}]
across m2 [expr {$pmos_top - 1.0}] $clkb_x [outer mckp]
set pmos_drain [expr {$pmos_top - 0.21}]
set precharge_drain [expr {$pmos_top - 0.41}]
foreach name {mop1 mop2 m5 m6} {
    stack [inner $name] [expr {$pmos_top - 0.66}] $pmos_drain
}
foreach name {mp1 mp2} {
    stack [inner $name] [expr {$pmos_top - 0.91}] $precharge_drain
}

# outputs straight up from the pmos to the nmos drains
foreach name {mon1 mon2} {
    along m3 [inner $name] [expr {$second_y + 0.2}] $pmos_drain
}

# channel between the nmos and pmos rows
# Each side's own latch node runs on the upper track and the other side's on
# the lower one, and the two cross at the axis, lp over a Metal3 jumper and ln
# under a Metal1 one, so that the channel is a mirror image and clk below it
# runs beside both lower tracks alike.
set own_y [expr {$second_y - 0.75}]
set cross_y [expr {$second_y - 1.31}]
set clk_y [expr {$second_y - 1.87}]
set turn 0.4
foreach top {mckn mon1 m3 m4 mon2} bottom {mckp mop1 m5 m6 mop2} level {clk own cross cross own} {
    set x [lindex [dict get $devices $top] 0]
    metal1 $x [gate_contact $bottom] [gate_contact $top]
    via via1 m1 m2 $x [set ${level}_y]
}
foreach name {mp1 mp2} {
    tap_down [lindex [dict get $devices $name] 0] [gate_contact $name] $clk_y
}
set output_x [lindex [dict get $devices mon2] 0]
set latch_x [lindex [dict get $devices m4] 0]
across m2 $own_y -$output_x -$turn
across m2 $own_y $turn $output_x
across m2 $cross_y -$latch_x -$turn
across m2 $cross_y $turn $latch_x
via via2 m2 m3 -$turn $own_y
along m3 $turn $own_y $cross_y
rect m3 -$turn [expr {$own_y - 0.15}] $turn [expr {$own_y + 0.15}]
via via2 m2 m3 $turn $cross_y
via via1 m1 m2 -$turn $cross_y
metal1 $turn [expr {$cross_y - 0.15}] $own_y
rect m1 -$turn [expr {$cross_y - 0.15}] $turn [expr {$cross_y + 0.15}]
via via1 m1 m2 $turn $own_y
# clk reaches as far right as lp's upper track reaches left, so it faces both alike
across m2 $clk_y $cell_left $output_x
foreach name {m3 m4} precharge {mp1 mp2} {
    along m3 [inner $name] [expr {$second_y + 1.0}] $pmos_drain
    via via2 m2 m3 [inner $name] $own_y
    along m3 [inner $precharge] $precharge_drain $own_y
    via via2 m2 m3 [inner $precharge] $own_y
}

# MEQ between the latch's sources, which come down on Metal3 beside M3 and M4
# and reach it under the drains of M5 and M6
set equalise_y [expr {$pmos_top - 0.9}]
foreach index {0 1} name {m3 m4} {
    set x [column meq $index]
    via via1 m1 m2 $x [expr {$pmos_top - 0.5}]
    along m2 $x [expr {$pmos_top - 0.5}] $equalise_y
    via via2 m2 m3 $x $equalise_y
    across m3 $equalise_y $x [outer $name]
    along m3 [outer $name] $equalise_y [expr {$second_y + 1.55}]
}
tap_down 0 [gate_contact meq] $clk_y

# clkb on the left edge, away from dip and din
set clkb_nmos [expr {$second_y + 0.5}]
set clkb_pmos [expr {$pmos_top - 1.0}]
along m3 $clkb_x $clkb_pmos $clkb_top
foreach y [list $clkb_pmos $clkb_nmos $clkb_reset $clkb_top] {
    via via2 m2 m3 $clkb_x $y
}
across m2 $clkb_top $clkb_x 0

# supplies joined on the right edge
along m3 $plate_tab [expr {$first_tie + 0.5}] [expr {$second_tie + 0.5}]
stack $plate_tab $second_tie [expr {$second_tie + 0.5}]
set vdd_x 5.6
across m2 $vdd_lower $well_side $vdd_x
via via2 m2 m3 $vdd_x $vdd_lower
along m3 $vdd_x $vdd_lower [expr {$pmos_tie + 0.5}]
stack $vdd_x $pmos_tie [expr {$pmos_tie + 0.5}]

# labels
proc name_net {net layer x y {port 0}} {
    box values [expr {$x - 0.1}] [expr {$y - 0.05}] [expr {$x + 0.1}] [expr {$y + 0.05}]
    label $net c $layer
    if {$port} { port make }
}
name_net inp m2 [expr {$cell_right - 0.2}] [dict get $track inp_low] 1
name_net inn m2 [expr {$cell_right - 0.2}] [dict get $track inn_high] 1
name_net clk m2 [expr {$cell_left + 0.2}] $clk_y 1
name_net outp m3 [inner mon1] [expr {$cross_y - 0.28}] 1
name_net outn m3 [inner mon2] [expr {$cross_y - 0.28}] 1
name_net vdd m1 0 $well_top 1
name_net vss m1 0 $first_tie 1
name_net dip m3 $dip_x [expr {$well_bottom + 1.1}]
name_net din m3 $din_x [expr {$well_bottom + 1.1}]
name_net tail m3 $tail_x 0
name_net clkb m3 $clkb_x 0
name_net sp m3 [outer m3] [expr {$latch_tail - 1.4}]
name_net sn m3 [outer m4] [expr {$latch_tail - 1.4}]
name_net lp m2 -3.0 $own_y
name_net ln m2 3.0 $own_y

select top cell
puts "sar_comparator [box values]"
gds write $output/sar_comparator.gds
quit -noprompt
