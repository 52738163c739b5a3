# Run from the project root; make layout writes the isolbox first.
# Coordinates are in microns. Gate stubs rise on Metal2 to Metal3 tracks above
# the row of devices, source and drain stubs fall to tracks below it, and a
# Metal4 join links a net's two tracks.

units microns
drc off
set output build/layout

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stub {x y0 y1} {
    rect m2 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
}

# tracks
set pitch 0.55
set gate_nets {gate control smp hold hold_late delay1 delay2 delay3}
# vin and vout stay apart: every femtofarad between them moves the held plate
# by about 0.4 LSB over the input range.
set diffusion_nets {vout vdd top bottom control middle hold hold_late delay1 delay2 delay3 vin}
# The boosted gate has one track, with a free track beside it, since its
# wiring takes charge from the bootstrap capacitor.
foreach net $gate_nets index [lsearch -all $gate_nets *] {
    dict set track g $net [expr {3.6 + ($index + ($index > 0)) * $pitch}]
}
foreach net $diffusion_nets index [lsearch -all $diffusion_nets *] {
    dict set track s $net [expr {-3.6 - $index * $pitch}]
}

# A terminal is a list of net, side, x and y. Side g ends on a gate track, s on
# a diffusion track or on the tie ring of its own net.
set terminals {}
set rings {}
set spans {}

proc device {name generator w l x diffusions gates {contact ""}} {
    global terminals
    load $name -silent
    # Source and drain get their own vias below the device, since the
    # generator's Metal2 on them sits too close to the gate contact on narrow
    # devices, and the gate contact moves 0.1 um further out for the same reason.
    set parameters [list w $w l $l botc 0 doports 0 viasrc 0 viadrn 0 gate_to_polycont 0.32]
    if {$contact ne ""} {
        lappend parameters gate_to_diffcont $contact
    }
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
    load sar_bootstrap
    box values 0 0 0 0
    getcell $name child 0 0 parent $x 0
    set top [lindex [box values] 3]

    # a narrow device is a dogbone, whose contacts sit further from the gate
    if {$contact eq ""} {
        set contact [expr {$w < 0.3 ? 0.22 : 0.19}]
    }
    set below [expr {-max($w, 0.3) / 2.0 - 0.5}]
    foreach net $diffusions at [list [expr {$x - $l / 2.0 - $contact}] [expr {$x + $l / 2.0 + $contact}]] {
        if {$net eq ""} continue
        if {$net eq "gate"} {
            # up to the gate track, beside the device's own gate stub
            set low [expr {$w / 2.0 - 0.365}]
            via via1 m1 m2 $at $low
            rect m2 [expr {$at - 0.13}] [expr {$low - 0.15}] [expr {$at + 0.48}] [expr {$low + 0.15}]
            lappend terminals [list gate g [expr {$at + 0.35}] $low]
            continue
        }
        rect m1 [expr {$at - 0.13}] $below [expr {$at + 0.13}] -0.1
        via via1 m1 m2 $at $below
        lappend terminals [list $net s $at $below]
    }
    foreach net $gates {
        lappend terminals [list $net g $x [expr {$top - 0.15}]]
    }
}

proc ring {net x0 x1} {
    global rings
    lappend rings [list $net $x0 $x1]
}

load sar_bootstrap
box values 0 0 0 0

# pmos on vdd
set ring_y 2.3
set x 0.4
set pmos_left $x
foreach {name w l diffusions gates} {
    mdelay1p 0.3 0.13 {delay1 vdd} hold
    mdelay2p 0.3 0.25 {delay2 vdd} delay1
    mdelay3p 0.3 0.25 {delay3 vdd} delay2
    mdelay4p 0.8 0.13 {hold_late vdd} delay3
    mholdp 2 0.13 {vdd hold} smp
    mraise 0.5 0.13 {vdd control} smp
} {
    set half [expr {$l / 2.0 + 0.65}]
    set x [expr {$x + $half}]
    device $name sg13_lv_pmos $w $l $x $diffusions $gates
    set x [expr {$x + $half}]
}
set pmos_right [expr {$x + 0.2}]
box values [expr {$pmos_left - 0.2}] -$ring_y $pmos_right $ring_y
sg13g2::nwell_draw
ring vdd [expr {$pmos_left - 0.2}] $pmos_right
lappend terminals [list vdd s [expr {$pmos_left - 0.2}] -$ring_y]
via via1 m1 m2 [expr {$pmos_left - 0.2}] -$ring_y

# nmos on the substrate
set nmos_left [expr {$pmos_right + 1.6}]
set x [expr {$nmos_left + 0.5}]
foreach {name w l diffusions gates} {
    mdelay1n 0.15 0.13 {delay1 vss} hold
    mdelay2n 0.15 0.25 {delay2 vss} delay1
    mdelay3n 0.15 0.25 {delay3 vss} delay2
    mdelay4n 0.4 0.13 {hold_late vss} delay3
    mholdn 1 0.13 {vss hold} smp
    moff 1 0.13 {middle vss} hold
    mreset 1 0.13 {vss bottom} hold
    mkeep 2.5 0.13 {bottom vss} hold_late
    mstart 1 0.13 {bottom control} smp
} {
    set half [expr {$l / 2.0 + ($w < 0.3 ? 0.37 : 0.34)}]
    set x [expr {$x + $half}]
    device $name sg13_lv_nmos $w $l $x $diffusions $gates
    set x [expr {$x + $half + 0.45}]
}
set nmos_right [expr {$x + 0.05}]
box values $nmos_left -$ring_y $nmos_right $ring_y
sg13g2::subconn_guard_draw
ring vss $nmos_left $nmos_right

# isolated p-well, from the kit's isolbox PCell
set well_left [expr {$nmos_right + 2.85}]
set well_bottom -1.95
gds readonly true
gds read $output/isolbox.gds
load sar_bootstrap
box values 0 0 0 0
getcell isolbox child 0 0 parent $well_left $well_bottom
set well_ring_bottom [expr {$well_bottom - 0.54}]
set well_ring_top [expr {-$well_bottom + 0.54}]
set well_right [expr {$well_left + 7.9}]

# well tie of the bottom plate
set tie_x [expr {$well_left + 0.8}]
box values [expr {$tie_x - 0.08}] -1 [expr {$tie_x + 0.08}] 1
sg13g2::subconn_draw
via via1 m1 m2 $tie_x 0
lappend terminals [list bottom s $tie_x 0]

set x [expr {$tie_x + 0.55}]
foreach {name w l diffusions gates} {
    mcascode 2 0.13 {middle gate} vdd
    mfollow 0.42 0.13 {control bottom} gate
    minput 0.15 0.5 {bottom vin} gate
} {
    set half [expr {$l / 2.0 + ($w < 0.3 ? 0.22 : 0.19) + 0.15}]
    set x [expr {$x + $half}]
    device $name sg13_lv_nmos $w $l $x $diffusions $gates
    set x [expr {$x + $half + 0.4}]
}

# The switch ends the row, so that vout has no neighbour but the well's ring.
# Its contacts sit 0.45 um from the gate, and a vdd shield on Metal1 and
# Metal2 runs over the channel between them, down to the well's ring. A shield
# on the gate would screen as well, but the gate falls after the switch opens
# and would add that charge to the held plate.
set contact 0.45
set switch_x [expr {$x + 0.13 / 2.0 + $contact + 0.15}]
device mswitch sg13_lv_nmos 1 0.13 $switch_x {} gate $contact
rect m1 [expr {$switch_x - 0.08}] -0.85 [expr {$switch_x + 0.08}] 0.38
via via1 m1 m2 $switch_x -0.7
rect m2 [expr {$switch_x - 0.1}] $well_ring_bottom [expr {$switch_x + 0.1}] 0.32
via via1 m1 m2 $switch_x $well_ring_bottom

# vin falls from the source on Metal2 to its track
set source_x [expr {$switch_x - 0.13 / 2.0 - $contact}]
via via1 m1 m2 $source_x 0
lappend terminals [list vin s $source_x 0]

# vout leaves the drain on Metal3 to the right, over the well's ring, and
# falls outside the well to its pin, the top track, with vdd below it.
set drain_x [expr {$switch_x + 0.13 / 2.0 + $contact}]
set vout_x [expr {$well_left + 9.5}]
via via1 m1 m2 $drain_x -0.2
via via2 m2 m3 $drain_x 0.25
rect m2 [expr {$drain_x - 0.13}] -0.35 [expr {$drain_x + 0.13}] 0.4
rect m3 [expr {$drain_x - 0.13}] 0.13 [expr {$vout_x + 0.13}] 0.37
rect m3 [expr {$vout_x - 0.13}] [dict get $track s vout] [expr {$vout_x + 0.13}] 0.37
dict lappend spans "s vout" $vout_x

# the well's ring is vdd, reached through the cascode gate and from below
lappend terminals [list vdd s [expr {$well_left - 0.54}] $well_ring_bottom]
via via1 m1 m2 [expr {$well_left - 0.54}] $well_ring_bottom

# pmos on the capacitor's top plate
set top_left [expr {$well_right + 1.05 + 2.6}]
set x [expr {$top_left + 0.2}]
foreach {name w l diffusions gates} {
    mcharge 0.6 0.13 {vdd top} gate
    mconnect 1 0.13 {top gate} control
    mlock 0.3 0.5 {top control} gate
} {
    set half [expr {$l / 2.0 + 0.65}]
    set x [expr {$x + $half}]
    device $name sg13_lv_pmos $w $l $x $diffusions $gates
    set x [expr {$x + $half}]
}
set top_right [expr {$x + 0.2}]
box values [expr {$top_left}] -$ring_y $top_right $ring_y
sg13g2::nwell_draw
ring top $top_left $top_right
lappend terminals [list top s $top_right -$ring_y]
via via1 m1 m2 $top_right -$ring_y

# bootstrap capacitor, 296 fF
set cap_half 7
set island_x [expr {$top_right + 1.6}]
set island_y -4.2
set cap_x [expr {$island_x + 0.8 + 1.2 + $cap_half + 0.6}]
set cap_y -2.2
load cboost -silent
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w [expr {2 * $cap_half}] l [expr {2 * $cap_half}] doports 0]]
load sar_bootstrap
box values 0 0 0 0
getcell cboost child 0 0 parent $cap_x $cap_y

# top plate out on TopMetal1, down through an island of Metal5
# TopVia1 and Via4 stand apart on the island, since Magic replaces a contact
# painted over another one that shares its plane.
rect m6 [expr {$island_x - 0.9}] [expr {$island_y - 0.9}] [expr {$cap_x - $cap_half + 1}] [expr {$island_y + 1.2}]
rect m5 [expr {$island_x - 0.8}] [expr {$island_y - 0.8}] [expr {$island_x + 0.8}] [expr {$island_y + 0.8}]
rect via5 [expr {$island_x - 0.4}] [expr {$island_y - 0.05}] [expr {$island_x + 0.4}] [expr {$island_y + 0.75}]
via via4 m4 m5 $island_x [expr {$island_y - 0.45}]
set plate_x [expr {$cap_x - $cap_half + 0.2}]
set plate_y [dict get $track s bottom]
via via4 m4 m5 $plate_x $plate_y
set straps [list top $island_x [expr {$island_y - 0.45}] bottom $plate_x $plate_y]

# stubs
foreach terminal $terminals {
    lassign $terminal net side x y
    set ring_net ""
    foreach one $rings {
        lassign $one name x0 x1
        if {$x > $x0 && $x < $x1} { set ring_net $name }
    }
    if {$side eq "g" && $net eq "vdd"} {
        stub $x $y $well_ring_top
        via via1 m1 m2 $x $well_ring_top
    } elseif {$side eq "s" && $net eq $ring_net && $y > -$ring_y} {
        stub $x $y -$ring_y
        via via1 m1 m2 $x -$ring_y
    } else {
        set end [dict get $track $side $net]
        stub $x $y $end
        via via2 m2 m3 $x $end
        dict lappend spans "$side $net" $x
    }
}

# Each join sits near the middle of its net's gates, at least 0.9 from the last.
set joins {}
foreach net {hold hold_late delay1 delay2 delay3 control} {
    set xs [dict get $spans "g $net"]
    lappend joins [list $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]]
}
set last -100
foreach join [lsort -real -index 1 $joins] {
    lassign $join net x
    set x [expr {max($x, $last + 0.9)}]
    set last $x

    set low [dict get $track s $net]
    set high [dict get $track g $net]
    rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    via via3 m3 m4 $x $low
    via via3 m3 m4 $x $high
    dict lappend spans "s $net" $x
    dict lappend spans "g $net" $x
}
foreach {net x y} $straps {
    set end [dict get $track s $net]
    rect m4 [expr {$x - 0.15}] [expr {min($y, $end) - 0.3}] [expr {$x + 0.15}] [expr {max($y, $end) + 0.3}]
    via via3 m3 m4 $x $end
    dict lappend spans "s $net" $x
}

foreach key [dict keys $spans] {
    lassign $key side net
    set xs [lsort -real [dict get $spans $key]]
    set y [dict get $track $side $net]
    set right [expr {max([lindex $xs end] + 0.15, [lindex $xs 0] + 0.85)}]
    rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.12}] $right [expr {$y + 0.12}]
}

# labels
foreach {net side} {vin s vout s smp g vdd s} {
    set y [dict get $track $side $net]
    set x [expr {[lindex [lsort -real [dict get $spans "$side $net"]] 0] + 0.2}]
    box values $x [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    label $net c m3
    port make
}
box values [expr {$nmos_left + 0.3}] [expr {-$ring_y - 0.05}] [expr {$nmos_left + 0.5}] [expr {-$ring_y + 0.05}]
label vss c m1
port make
foreach {net side} {gate g top s bottom s control s middle s hold s hold_late s delay1 s delay2 s delay3 s} {
    set y [dict get $track $side $net]
    set x [expr {[lindex [lsort -real [dict get $spans "$side $net"]] 0] + 0.2}]
    box values $x [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    label $net c m3
}

select top cell
puts "sar_bootstrap [box values]"
gds write $output/sar_bootstrap.gds
quit -noprompt
