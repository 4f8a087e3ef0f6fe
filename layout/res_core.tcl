source [file join [file dirname [info script]] place.tcl]

cellname create res_core
load res_core

# device records and finger geometry

proc snap {value} {
    return [expr {round($value * 100) / 100.0}]
}

# the generator's own M2 gate bar sits 0.1 to 0.15 um from the drain strips of narrow or long
# fingers (M2.b), so the gate is taken up on M1 and given its own M2 bar 0.4 um higher
proc mos {name generator x y w l nf {bare 0} {flip 0}} {
    set strips [expr {$bare ? {viasrc 0 viadrn 0} : {}}]
    # bare fingers may take contacts over the middle part only, which cuts the strip coupling again
    set short [expr {$bare && ($w >= 5.0 || $flip) ? 0.5 : 0}]
    if {$short} { lappend strips diffcov [expr {round($short * 100)}] }
    set orient [expr {$flip ? {-orient v} : {}}]
    device $name $generator $x $y {*}$orient w $w l $l nf $nf botc 0 conn_gates 1 viagate 0 {*}$strips
    set ::devices($name) [list $x $y $w $l $nf]
    set ::bare($name) $bare
    set ::short($name) $short
    set ::flipped($name) $flip
    set x1 [strip_x $name 0]
    set x2 [strip_x $name $nf]
    set bar [gate_y $name]
    set reach [expr {$flip ? -0.5 : 0.5}]
    rect m1 $x1 [expr {min($bar - $reach, $bar + 0.15 * $reach / 0.5)}] $x2 [expr {max($bar - $reach, $bar + 0.15 * $reach / 0.5)}]
    rect via1 [expr {$x1 + 0.06}] [expr {$bar - 0.1}] [expr {$x2 - 0.06}] [expr {$bar + 0.1}]
    rect m2 $x1 [expr {$bar - 0.15}] $x2 [expr {$bar + 0.15}]
}

proc strip_x {name k} {
    lassign $::devices($name) x y w l nf
    return [snap [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]]
}

# drains sit on the even strips, sources on the odd ones
proc strips {name kind} {
    lassign $::devices($name) x y w l nf
    set result {}
    for {set k [expr {$kind eq "d" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
        lappend result [strip_x $name $k]
    }
    return $result
}

# a flipped device has its gate below
proc side {name} {
    return [expr {$::flipped($name) ? -1 : 1}]
}

proc gate_y {name} {
    lassign $::devices($name) x y w
    return [snap [expr {$y + [side $name] * ($w / 2.0 + 0.525)}]]
}

proc mid_y {name} {
    lassign $::devices($name) x y
    return [expr {$y - [side $name] * 0.095}]
}

proc gate_contacts {name} {
    lassign $::devices($name) x y w l nf
    set result {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend result [snap [expr {([strip_x $name $k] + [strip_x $name [expr {$k + 1}]]) / 2.0}]]
    }
    return $result
}

# narrow M3 bus slots spread over the strips of a row, bottom first; the gaps keep the
# coupling between the two sides' nodes down
proc slots {name count} {
    lassign $::devices($name) x y w
    if {$::short($name)} {
        set reach [expr {$w * $::short($name) / 2.0 - 0.085}]
        set low [expr {[mid_y $name] - $reach}]
        set high [expr {[mid_y $name] + $reach}]
    } else {
        set low [expr {$y - $w / 2.0 + ([side $name] > 0 ? 0.35 : 0.5)}]
        set high [expr {$y + $w / 2.0 - ([side $name] > 0 ? 0.5 : 0.35)}]
    }
    set height [expr {$w < 3.0 ? 0.3 : 0.38}]
    set step [expr {$count > 1 ? ($high - $low - $height) / ($count - 1) : 0}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set y1 [expr {$count > 1 ? $low + $i * $step : ($low + $high - $height) / 2.0}]
        lappend result [list [snap $y1] [snap [expr {$y1 + $height}]]]
    }
    return $result
}

# cells of one row side by side, centred on the axis
# a row of bare cells keeps its source and drain strips on M1 alone, because full M1 and M2
# strips side by side couple the drain to the source by about 1 fF a finger
proc row {generator y w l cells gaps {bare 0}} {
    set pitch [expr {$l + 0.38}]
    set total [expr [join $gaps +]]
    foreach cell $cells {
        set total [expr {$total + [lindex $cell 1] * $pitch + 0.3}]
    }
    set x [expr {-$total / 2.0}]
    foreach cell $cells gap [concat $gaps 0] {
        lassign $cell name nf
        set width [expr {$nf * $pitch + 0.3}]
        set plain [string match d* $name]
        mos $name $generator [snap [expr {$x + $width / 2.0}]] $y $w $l $nf [expr {$bare && !$plain}]
        set x [expr {$x + $width + $gap}]
    }
    return [snap [expr {$total / 2.0}]]
}

# wiring

proc via2_on {name kind slot} {
    lassign $slot y1 y2
    foreach x [strips $name $kind] {
        if {$::bare($name)} {
            rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
            rect m2 [expr {$x - 0.15}] [expr {$y1 - 0.1}] [expr {$x + 0.15}] [expr {$y2 + 0.1}]
        }
        rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }
}

proc gate_via {name} {
    set y [gate_y $name]
    foreach x [gate_contacts $name] {
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# gate bar lifted on M2 to a second bus above the first
proc gate_lift {name {rise 0.6}} {
    set y [gate_y $name]
    set rise [expr {[side $name] * $rise}]
    set reach [expr {$rise + [side $name] * 0.2}]
    foreach x [gate_contacts $name] {
        rect m2 [expr {$x - 0.1}] [expr {min($y, $y + $reach)}] [expr {$x + 0.1}] [expr {max($y, $y + $reach)}]
        rect via2 [expr {$x - 0.1}] [expr {$y + $rise - 0.1}] [expr {$x + 0.1}] [expr {$y + $rise + 0.1}]
    }
}

proc bus {x1 x2 slot} {
    lassign $slot y1 y2
    rect m3 $x1 $y1 $x2 $y2
}

proc gate_bus {x1 x2 y} {
    rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc to_rail {name kind yrail} {
    lassign $::devices($name) x0 y0 w
    set layer [expr {$::bare($name) ? "m1" : "m2"}]
    set half [expr {$::bare($name) ? 0.13 : 0.1}]
    set top [expr {$::short($name) ? [mid_y $name] - $w * $::short($name) / 2.0 + 0.2 : [mid_y $name]}]
    foreach x [strips $name $kind] {
        rect $layer [expr {$x - $half}] $yrail [expr {$x + $half}] $top
    }
}

# drains tied to the gate bar on M2
proc diode {name} {
    lassign $::devices($name) x0 y0 w l nf
    set top [gate_y $name]
    foreach x [strips $name d] {
        rect m2 [expr {$x - 0.1}] [mid_y $name] [expr {$x + 0.1}] $top
    }
    rect m2 [expr {[strip_x $name 0] - 0.1}] [expr {$top - 0.15}] [expr {[strip_x $name $nf] + 0.1}] [expr {$top + 0.15}]
}

# dummy with drain, gate and source on one M2 plate down to the rail
proc tie_off {name yrail} {
    lassign $::devices($name) x y w l nf
    rect m2 [expr {[strip_x $name 0] - 0.1}] $yrail [expr {[strip_x $name $nf] + 0.1}] [expr {[gate_y $name] + 0.15}]
}

# rail metal; its tie strip is listed with the others further down
proc source_row {base half rail} {
    set slot [slots x${base}p_0 2]
    bus -$half $half [lindex $slot 0]
    bus -$half $half [lindex $slot 1]
    gate_bus -$half $half [gate_y x${base}p_0]
    foreach side {p n} column {0 1} {
        foreach k {0 1} {
            set name x${base}${side}_$k
            via2_on $name d [lindex $slot $column]
            to_rail $name s $rail
            gate_via $name
        }
    }
    foreach k {0 1} { tie_off d${base}_$k $rail }
    return $slot
}

proc rail {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect via1 [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    rect m2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

proc track {x y1 y2} {
    rect m4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

proc via3_at {x slot} {
    lassign $slot y1 y2
    rect via3 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
}

# M2 point up to an M4 track at xt on one M3 strap
proc hop {x y xt} {
    set y1 [expr {$y - 0.15}]
    set y2 [expr {$y + 0.15}]
    set reach [expr {$x == $xt ? 0.25 : 0.15}]
    rect m3 [expr {min($x, $xt) - $reach}] $y1 [expr {max($x, $xt) + $reach}] $y2
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via3 [expr {$xt - 0.1}] [expr {$y - 0.1}] [expr {$xt + 0.1}] [expr {$y + 0.1}]
}

# M4 track end up to a TopMetal1 strap through an M5 pad
proc top_pad {x y} {
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# the generator stops at 30 um unless its limits are raised, and the kit's rules set none
proc cap {name x y size} {
    device $name cap_cmim $x $y w $size l $size wmax $size lmax $size
}

# vias with their landing pads from metal level `from` up to `to`
proc riser {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect m$level [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

proc strap3 {x1 x2 y} {
    rect m3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.15}]
}

# M2 landing for a via on a short strip or gate bar (M2.d)
proc pad2 {x y1 y2} {
    rect m2 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
}

# the y tracks run on M5, well clear of the rails and buses they cross, because every fF from y
# to a quiet net costs Q trim range at the slow corners
set upper {y}

proc up5 {x slot} {
    lassign $slot y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    via3_at $x $slot
    rect m4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# tracks, P side at -x and N side mirrored; ymid and w, y and z share a column at different heights
set tracks {g1 1.5 tank 3.0 ymid 4.5 w 4.5 y 6.0 z 6.0}
foreach {net offset} $tracks {
    set xp($net) -$offset
    set xn($net) $offset
}

# pmos rows in the vdd well
set y_mx 0.0
set y_my1 -6.5
set y_my2 -13.5
set half_mx [row sg13_lv_pmos $y_mx 4.0 0.5 \
    {{dmx_0 2} {xmxp_0 25} {xmxn_0 25} {xmxn_1 25} {xmxp_1 25} {dmx_1 2}} {1 1 1 1 1}]
set half_my1 [row sg13_lv_pmos $y_my1 4.0 0.5 \
    {{dmy1_0 2} {xmy1p_0 23} {xmy1n_0 22} {xmy1n_1 23} {xmy1p_1 22} {dmy1_1 2}} {1 1 1 1 1}]
set half_my2 [row sg13_lv_pmos $y_my2 5.0 0.3 \
    {{dmy2_0 2} {xmy2p_0 10} {xmy2n_0 10} {xmy2n_1 10} {xmy2p_1 10} {dmy2_1 2}} {1 1 1 1 1} 1]

mos xmpd sg13_lv_pmos -31.0 $y_my2 3.4 0.5 10
mos xmpc sg13_lv_pmos -23.56 $y_my2 4.0 0.5 1
mos xmpb sg13_lv_pmos -20.5 $y_my2 1.0 1.0 1
set inverters {0 21.0 1 24.0 2 27.0}
foreach {bit x} $inverters {
    mos xip$bit sg13_lv_pmos $x $y_my2 1.0 0.13 1
}

set rail_mx [expr {$y_mx - 3.0}]
set rail_my1 [expr {$y_my1 - 3.0}]
set rail_my2 [expr {$y_my2 - 3.5}]
rect nwell -51.6 [expr {$rail_my2 - 0.7}] 51.6 [expr {$y_mx + 2.8}]
rail -50.8 50.8 $rail_mx
rail -50.8 50.8 $rail_my1
rail -50.8 50.8 $rail_my2
rect m2 -50.8 [expr {$rail_my2 - 0.4}] -50.0 [expr {$rail_mx + 0.4}]
rect m2 50.0 [expr {$rail_my2 - 0.4}] 50.8 [expr {$rail_mx + 0.4}]
pin vdd m2 -50.8 [expr {$rail_mx - 0.4}] -49.0 [expr {$rail_mx + 0.4}]

# X sources (drains to the tank) and Y1 sources (drains to ymid): sources to vdd, gates on icore
set slot_mx [source_row mx $half_mx $rail_mx]
set slot_my1 [source_row my1 $half_my1 $rail_my1]

# Y2 cascodes: sources on ymid, drains on y, gates on vbpc
set slot_my2 [slots xmy2p_0 4]
foreach slot $slot_my2 { bus -$half_my2 $half_my2 $slot }
gate_bus -21.7 $half_my2 [gate_y xmy2p_0]
foreach name {xmy2p_0 xmy2p_1} {
    via2_on $name d [lindex $slot_my2 0]
    via2_on $name s [lindex $slot_my2 1]
    gate_via $name
}
foreach name {xmy2n_0 xmy2n_1} {
    via2_on $name s [lindex $slot_my2 2]
    via2_on $name d [lindex $slot_my2 3]
    gate_via $name
}
foreach name {dmy2_0 dmy2_1} { tie_off $name $rail_my2 }

# bias pmos: icore diode, vcas source, vbpc diode
set x_icore -38.0
set x_vcas [strip_x xmpc 0]
set x_vbpc -21.5
diode xmpd
to_rail xmpd s $rail_my2
gate_bus [expr {$x_icore - 0.3}] [strip_x xmpd 10] [gate_y xmpd]
gate_via xmpd
to_rail xmpc s $rail_my2
set x_gate_mpc [lindex [gate_contacts xmpc] 0]
rect m3 [strip_x xmpd 10] [expr {[gate_y xmpd] - 0.15}] [expr {$x_gate_mpc + 0.15}] [expr {[gate_y xmpd] + 0.15}]
rect m3 [expr {$x_gate_mpc - 0.15}] [expr {[gate_y xmpd] - 0.15}] [expr {$x_gate_mpc + 0.15}] [expr {[gate_y xmpc] + 0.15}]
gate_via xmpc
hop $x_vcas [mid_y xmpc] $x_vcas
to_rail xmpb s $rail_my2
diode xmpb
hop [lindex [gate_contacts xmpb] 0] [gate_y xmpb] $x_vbpc
rect via3 [expr {$x_vbpc - 0.1}] [expr {[gate_y xmy2p_0] - 0.1}] [expr {$x_vbpc + 0.1}] [expr {[gate_y xmy2p_0] + 0.1}]
track $x_icore [expr {[gate_y xmpd] - 0.3}] [expr {[gate_y xmxp_0] + 0.3}]
foreach name {xmxp_0 xmy1p_0 xmpd} {
    via3_at $x_icore [list [expr {[gate_y $name] - 0.15}] [expr {[gate_y $name] + 0.15}]]
}
pin icore m4 [expr {$x_icore - 0.2}] [expr {[gate_y xmpd] - 0.3}] [expr {$x_icore + 0.2}] [expr {[gate_y xmpd] + 0.6}]

# inverter pmos, drains on s tracks and gates on q tracks
foreach {bit x} $inverters {
    set xs($bit) [strip_x xip$bit 0]
    set xq($bit) [expr {$x + 0.8}]
    to_rail xip$bit s $rail_my2
    hop $xs($bit) [mid_y xip$bit] $xs($bit)
    hop $x [gate_y xip$bit] $xq($bit)
}

# M2 row, each side in its own tank well, dummies in wells of their own on vss
set y_m2 -70.6
set half_m2 [row sg13_lv_pmos $y_m2 10.0 0.13 \
    {{dm2_0 2} {xm2p_0 10} {xm2n_0 10} {xm2n_1 10} {xm2p_1 10} {dm2_1 2}} {2.7 2.7 1 2.7 2.7}]
set slot_m2 [slots xm2p_0 2]
set bus_m2 [expr {$y_m2 - 6.0}]
set tap_m2 [expr {$y_m2 - 7.3}]
bus -$half_m2 $half_m2 [lindex $slot_m2 0]
bus -$half_m2 $half_m2 [lindex $slot_m2 1]
gate_bus -$half_m2 $half_m2 [gate_y xm2p_0]
gate_bus -$half_m2 $half_m2 [expr {[gate_y xm2p_0] + 1.2}]
rect m2 -19.9 [expr {$bus_m2 - 0.4}] 19.9 [expr {$bus_m2 + 0.4}]
foreach name {xm2p_0 xm2p_1} {
    via2_on $name s [lindex $slot_m2 0]
    gate_via $name
}
foreach name {xm2n_0 xm2n_1} {
    via2_on $name s [lindex $slot_m2 1]
    gate_lift $name 1.2
}
foreach name {xm2p_0 xm2n_0 xm2n_1 xm2p_1} { to_rail $name d $bus_m2 }
foreach name {dm2_0 dm2_1} { tie_off $name $bus_m2 }
foreach group {dm2_0 xm2p_0 {xm2n_0 xm2n_1} xm2p_1 dm2_1} {
    set first [lindex $group 0]
    set last [lindex $group end]
    set x1 [strip_x $first 0]
    set x2 [strip_x $last [lindex $::devices($last) 4]]
    rect nwell [expr {$x1 - 0.5}] [expr {$tap_m2 - 0.5}] [expr {$x2 + 0.5}] [expr {$y_m2 + 5.4}]
    tie n $x1 [expr {$tap_m2 - 0.08}] $x2 [expr {$tap_m2 + 0.08}]
    foreach name $group {
        foreach x [strips $name s] {
            rect m1 [expr {$x - 0.13}] $tap_m2 [expr {$x + 0.13}] [expr {$y_m2 - 4.9}]
        }
    }
}

# nmos rows
set y_m1c -21.0
set y_m1 -29.1
set y_mls -35.0
set y_bias -39.4
set rail_m1c [expr {$y_m1c - 3.5}]
set rail_m1 [expr {$y_m1 - 3.5}]
set rail_mls [expr {$y_mls - 2.0}]
set rail_bias [expr {$y_bias - 2.0}]
set half_m1c [row sg13_lv_nmos $y_m1c 5.0 0.3 \
    {{dm1c_0 2} {xm1cp_0 10} {xm1cn_0 10} {xm1cn_1 10} {xm1cp_1 10} {dm1c_1 2}} {1 1 1 1 1} 1]
set half_m1 [row sg13_lv_nmos $y_m1 5.0 0.13 \
    {{dm1_0 2} {xm1p_0 10} {xm1n_0 10} {xm1n_1 10} {xm1p_1 10} {dm1_1 2}} {1 1 1 1 1} 1]
set half_mls [row sg13_lv_nmos $y_mls 2.0 1.0 \
    {{dmls_0 2} {xmlsp_0 2} {xmlsn_0 2} {xmlsn_1 2} {xmlsp_1 2} {dmls_1 2}} {1 1 1 1 1}]
rail -19.9 19.9 $rail_m1c
rail -19.9 19.9 $rail_m1
rail -19.9 19.9 $rail_mls
rail -26.0 29.5 $rail_bias

# well ties along the pmos rails, substrate ties along the nmos ones; the bias row's strip is also
# the nearest tie of the Q switches
set ties [list \
    n -50.8 50.8 $rail_mx \
    n -50.8 50.8 $rail_my1 \
    n -50.8 50.8 $rail_my2 \
    p -19.9 19.9 $rail_m1c \
    p -19.9 19.9 $rail_m1 \
    p -19.9 19.9 $rail_mls \
    p -26.0 29.5 $rail_bias \
]
foreach {kind x1 x2 y} $ties {
    tie $kind $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

# M1 cascodes: sources on w, drains on y, gates on vcas
set slot_m1c [slots xm1cp_0 4]
foreach slot $slot_m1c { bus -$half_m1c $half_m1c $slot }
gate_bus [expr {$x_vcas - 0.3}] $half_m1c [gate_y xm1cp_0]
rect via3 [expr {$x_vcas - 0.1}] [expr {[gate_y xm1cp_0] - 0.1}] [expr {$x_vcas + 0.1}] [expr {[gate_y xm1cp_0] + 0.1}]
foreach name {xm1cp_0 xm1cp_1} {
    via2_on $name d [lindex $slot_m1c 0]
    via2_on $name s [lindex $slot_m1c 1]
    gate_via $name
}
foreach name {xm1cn_0 xm1cn_1} {
    via2_on $name s [lindex $slot_m1c 2]
    via2_on $name d [lindex $slot_m1c 3]
    gate_via $name
}
foreach name {dm1c_0 dm1c_1} { tie_off $name $rail_m1c }

# M1: drains on w, sources to vss, gates on g1
set slot_m1 [slots xm1p_0 2]
bus -$half_m1 $half_m1 [lindex $slot_m1 0]
bus -$half_m1 $half_m1 [lindex $slot_m1 1]
gate_bus -$half_m1 $half_m1 [gate_y xm1p_0]
gate_bus -$half_m1 $half_m1 [expr {[gate_y xm1p_0] + 0.6}]
foreach name {xm1p_0 xm1p_1} {
    via2_on $name d [lindex $slot_m1 0]
    gate_via $name
}
foreach name {xm1n_0 xm1n_1} {
    via2_on $name d [lindex $slot_m1 1]
    gate_lift $name
}
foreach name {xm1p_0 xm1n_0 xm1n_1 xm1p_1} { to_rail $name s $rail_m1 }
foreach name {dm1_0 dm1_1} { tie_off $name $rail_m1 }

# level shift sinks: drains on g1, gates on ils
set x_ils -17.0
set slot_mls [slots xmlsp_0 2]
bus -$half_mls $half_mls [lindex $slot_mls 0]
bus -$half_mls $half_mls [lindex $slot_mls 1]
gate_bus [expr {$x_ils - 0.3}] $half_mls [gate_y xmlsp_0]
foreach name {xmlsp_0 xmlsp_1} { via2_on $name d [lindex $slot_mls 0] }
foreach name {xmlsn_0 xmlsn_1} { via2_on $name d [lindex $slot_mls 1] }
foreach name {xmlsp_0 xmlsn_0 xmlsn_1 xmlsp_1} {
    gate_via $name
    to_rail $name s $rail_mls
}
foreach name {dmls_0 dmls_1} { tie_off $name $rail_mls }

# bias nmos: ils diode and vbpc sink, vcas diode
mos xmnd sg13_lv_nmos -9.5 $y_bias 2.0 1.0 2
mos xmnb sg13_lv_nmos -14.0 $y_bias 2.0 1.0 2
mos xmnc sg13_lv_nmos [expr {$x_vcas + 1.19}] $y_bias 0.5 2.0 1
diode xmnd
diode xmnc
foreach name {xmnd xmnb xmnc} { to_rail $name s $rail_bias }
gate_bus [expr {$x_ils - 0.3}] [strip_x xmnd 2] [gate_y xmnd]
gate_via xmnd
gate_via xmnb
set slot_mnb [lindex [slots xmnb 1] 0]
bus [expr {$x_vbpc - 0.3}] [expr {[strip_x xmnb 2] + 0.3}] $slot_mnb
via2_on xmnb d $slot_mnb
via3_at $x_vbpc $slot_mnb
hop [lindex [gate_contacts xmnc] 0] [gate_y xmnc] $x_vcas
track $x_ils [expr {[gate_y xmnd] - 0.3}] [expr {[gate_y xmlsp_0] + 0.3}]
rect via3 [expr {$x_ils - 0.1}] [expr {[gate_y xmnd] - 0.1}] [expr {$x_ils + 0.1}] [expr {[gate_y xmnd] + 0.1}]
rect via3 [expr {$x_ils - 0.1}] [expr {[gate_y xmlsp_0] - 0.1}] [expr {$x_ils + 0.1}] [expr {[gate_y xmlsp_0] + 0.1}]
pin ils m4 [expr {$x_ils - 0.2}] [expr {[gate_y xmnd] - 0.3}] [expr {$x_ils + 0.2}] [expr {[gate_y xmnd] + 0.6}]
track $x_vcas [expr {[gate_y xmnc] - 0.3}] [expr {[mid_y xmpc] + 0.3}]
track $x_vbpc [lindex $slot_mnb 0] [expr {[gate_y xmy2p_0] + 0.3}]

# inverter nmos
foreach {bit x} $inverters {
    mos xin$bit sg13_lv_nmos $x $y_bias 0.5 0.13 1
    to_rail xin$bit s $rail_bias
    set y_drain [expr {$y_bias - 0.5}]
    pad2 $xs($bit) [expr {$y_drain - 0.25}] [mid_y xin$bit]
    hop $xs($bit) $y_drain $xs($bit)
    hop $x [gate_y xin$bit] $xq($bit)
    track $xq($bit) [expr {[gate_y xin$bit] - 0.3}] [expr {[gate_y xip$bit] + 0.3}]
    pin q_$bit m4 [expr {$xq($bit) - 0.2}] -30.0 [expr {$xq($bit) + 0.2}] -29.0
}

# resistor bank: the two sides interleaved and mirrored, Rf bases hung from the top line and branch
# feet aligned over their switches
set head_top -44.5
set foot -54.84
set bank {
    xr4p rhigh 0.5 2.11 -12.25
    xr2n rhigh 0.5 4.31 -8.75
    xr1p rhigh 0.5 8.72 -5.25
    xrbn rppd 2.0 12.92 -1.75
    xrbp rppd 2.0 12.92 1.75
    xr1n rhigh 0.5 8.72 5.25
    xr2p rhigh 0.5 4.31 8.75
    xr4n rhigh 0.5 2.11 12.25
}
set y_line(p) -44.0
set y_line(n) -46.6
foreach side {p n} { set span($side) {} }
foreach {name generator w l x} $bank {
    if {$generator eq "rhigh"} {
        set yc [expr {$foot + $l / 2.0 + 0.24}]
    } else {
        set yc [expr {$head_top - $l / 2.0 - 0.24}]
    }
    set head [expr {$yc + $l / 2.0 + 0.24}]
    device $name $generator $x $yc w $w l $l bar 0 guard 0
    set side [string index $name end]
    set half [expr {$w < 1 ? 0.18 : 0.93}]
    rect m2 [expr {$x - $half}] [expr {min($head, $y_line($side) - 0.2)}] [expr {$x + $half}] [expr {max($head, $y_line($side) + 0.2)}]
    rect via2 [expr {$x - 0.1}] [expr {$y_line($side) - 0.1}] [expr {$x + 0.1}] [expr {$y_line($side) + 0.1}]
    lappend span($side) $x
    set bottom_of($name) [list $x [expr {$yc - $l / 2.0 - 0.24}] $half]
}

# one y line for each side over the heads
foreach side {p n} {
    set xt [expr {$side eq "p" ? $xp(y) : $xn(y)}]
    set ends [concat $span($side) $xt]
    strap3 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $y_line($side)
    up5 $xt [list [expr {$y_line($side) - 0.15}] [expr {$y_line($side) + 0.15}]]
}

# Rf base feet to the z tracks, one level for each side
foreach {name level} {xrbp -62.2 xrbn -63.1} {
    lassign $bottom_of($name) x ybottom half
    set xt [expr {$name eq "xrbp" ? $xp(z) : $xn(z)}]
    rect m2 [expr {$x - $half}] [expr {$level - 0.2}] [expr {$x + $half}] $ybottom
    strap3 $x $xt $level
    rect via2 [expr {$x - 0.1}] [expr {$level - 0.1}] [expr {$x + 0.1}] [expr {$level + 0.1}]
    rect via3 [expr {$xt - 0.1}] [expr {$level - 0.1}] [expr {$xt + 0.1}] [expr {$level + 0.1}]
}

# Q switches upside down right under the feet of their branch resistors, drains strapped on M1
# straight into the foot, so that each a node is little more than the resistor head
set y_sw -57.0
set strap_sw [expr {$y_sw + 1.45}]
set switches {
    xw4p 4 xr4p 1 2 p
    xw2n 2 xr2n 1 1 n
    xw1p 1 xr1p 1 0 p
    xw1n 1 xr1n -1 0 n
    xw2p 2 xr2p -1 1 p
    xw4n 4 xr4n -1 2 n
}
foreach {name nf resistor direction bit side} $switches {
    lassign $bottom_of($resistor) x ybottom half
    set xc [snap [expr {$x + $direction * $nf * 0.51 / 2.0}]]
    mos $name sg13_lv_nmos $xc $y_sw 2.0 0.13 $nf 1 1
    foreach xd [strips $name d] {
        rect m1 [expr {$xd - 0.13}] [mid_y $name] [expr {$xd + 0.13}] [expr {$strap_sw + 0.15}]
    }
    rect m1 [expr {[strip_x $name 0] - 0.13}] [expr {$strap_sw - 0.15}] [expr {[strip_x $name $nf] + 0.13}] [expr {$strap_sw + 0.15}]
    rect m1 [expr {$x - 0.13}] $strap_sw [expr {$x + 0.13}] $ybottom
    rect m2 [expr {$x - $half}] [expr {$ybottom - 0.25}] [expr {$x + $half}] $ybottom
    if {$bit == 0} { gate_via $name } else { gate_lift $name [expr {0.6 * $bit}] }
    lappend reach($side) [strip_x $name 0] [strip_x $name $nf]
}
set slot_sw [slots xw1p 2]
foreach side {p n} {
    set slot [lindex $slot_sw [expr {$side eq "p" ? 0 : 1}]]
    set xt [expr {$side eq "p" ? $xp(z) : $xn(z)}]
    set ends [concat $reach($side) $xt]
    bus [expr {[tcl::mathfunc::min {*}$ends] - 0.3}] [expr {[tcl::mathfunc::max {*}$ends] + 0.3}] $slot
}
foreach {name nf resistor direction bit side} $switches {
    via2_on $name s [lindex $slot_sw [expr {$side eq "p" ? 0 : 1}]]
}
set gate_sw [gate_y xw1p]
foreach {bit x} $inverters {
    set y [expr {$gate_sw - 0.6 * $bit}]
    gate_bus -13.0 [expr {$xs($bit) + 0.3}] $y
    rect via3 [expr {$xs($bit) - 0.1}] [expr {$y - 0.1}] [expr {$xs($bit) + 0.1}] [expr {$y + 0.1}]
    track $xs($bit) [expr {$y - 0.3}] [expr {[mid_y xip$bit] + 0.3}]
}

# capacitors: CLS and CT across the bottom with the level-shift pair between the CLS plates,
# C1 at the sides, the switch decoupling beside the rows
cap xclsp -29.0 -103.0 44
cap xclsn 29.0 -103.0 44
cap xctp -69.5 -96.5 31
cap xctn 69.5 -96.5 31
cap xc1p -69.5 -61.4 15
cap xc1n 69.5 -61.4 15
cap xcs0 43.0 -33.0 26
cap xcs1 43.0 -62.0 26
cap xcs2 -43.0 -33.0 26

# level-shift resistors: tank at the top head, g1 at the foot
set ra_top -83.0
foreach {name sign} {xrap -1 xran 1} {
    set x [expr {1.75 * $sign}]
    device $name rppd $x [expr {$ra_top - 15.92 - 0.24}] w 0.5 l 31.84 bar 0 guard 0
    set foot [expr {$ra_top - 32.32}]
    rect m2 [expr {$x - 0.18}] [expr {$ra_top - 0.2}] [expr {$x + 0.18}] [expr {$ra_top + 0.3}]
    rect m2 [expr {$x - 0.18}] [expr {$foot - 0.3}] [expr {$x + 0.18}] [expr {$foot + 0.2}]
    hop $x $ra_top [expr {3.0 * $sign}]
    hop $x $foot [expr {1.5 * $sign}]
}

# vss trunks on M2, from the top nmos rail down to the bottom band
foreach sign {-1 1} {
    set x [expr {19.5 * $sign}]
    rect m2 [expr {$x - 0.4}] -108.4 [expr {$x + 0.4}] -23.5
    rect m2 [expr {min($x, 70.0 * $sign)}] -108.4 [expr {max($x, 70.0 * $sign)}] -107.6
    riser 2 5 [expr {70.0 * $sign}] -108.0
    # C1 bottom plates
    rect m2 [expr {min($x, 69.5 * $sign)}] -68.4 [expr {max($x, 69.5 * $sign)}] -67.6
    riser 2 5 [expr {69.5 * $sign}] -68.0
    # C1 top plates to the z tracks on M3
    set xi [expr {59.5 * $sign}]
    top_pad $xi -61.4
    rect m6 [expr {min($xi, 63.0 * $sign) - 0.82}] -62.22 [expr {max($xi, 63.0 * $sign) + 0.82}] -60.58
    rect m4 [expr {$xi - 0.3}] -61.7 [expr {$xi + 0.3}] -61.1
    rect via3 [expr {$xi - 0.1}] -61.5 [expr {$xi + 0.1}] -61.3
    set xz [expr {6.0 * $sign}]
    strap3 $xi $xz -61.4
    rect via3 [expr {$xz - 0.1}] -61.5 [expr {$xz + 0.1}] -61.3
}
pin vss m2 19.1 -50.0 19.9 -49.0

# switch decoupling: tops to the s tracks, bottoms to the trunks
foreach {bit xc y yb} {0 43.0 -33.0 -24.0 1 43.0 -52.0 -59.0 2 -43.0 -40.0 -24.0} {
    top_pad $xs($bit) $y
    set edge [expr {$xc > 0 ? 31.0 : -31.0}]
    rect m6 [expr {min($xs($bit), $edge) - 0.82}] [expr {$y - 0.82}] [expr {max($xs($bit), $edge) + 0.82}] [expr {$y + 0.82}]
    set xr [expr {$xc > 0 ? 30.0 : -30.0}]
    set xt [expr {$xc > 0 ? 19.1 : -19.1}]
    rect m2 [expr {min($xt, $xr)}] [expr {$yb - 0.4}] [expr {max($xt, $xr)}] [expr {$yb + 0.4}]
    riser 2 5 $xr $yb
}

# tank onto CLS and CT, g1 onto the CLS bottom plate
foreach sign {-1 1} {
    set xi [expr {4.7 * $sign}]
    top_pad $xi $ra_top
    if {$sign < 0} {
        rect m6 -8.0 [expr {$ra_top - 0.82}] [expr {$xi + 0.82}] [expr {$ra_top + 0.82}]
    } else {
        rect m6 [expr {$xi - 0.82}] [expr {$ra_top - 0.82}] 8.0 [expr {$ra_top + 0.82}]
    }
    rect m4 [expr {min($xi, 3.0 * $sign) - 0.2}] [expr {$ra_top - 0.2}] [expr {max($xi, 3.0 * $sign) + 0.2}] [expr {$ra_top + 0.2}]
    rect m6 [expr {min(55.0 * $sign, 50.0 * $sign)}] -98.5 [expr {max(55.0 * $sign, 50.0 * $sign)}] -94.5
    set xg [expr {1.5 * $sign}]
    rect m4 [expr {min($xg, 8.0 * $sign) - 0.2}] -120.2 [expr {max($xg, 8.0 * $sign) + 0.2}] -119.8
    rect via4 [expr {8.0 * $sign - 0.1}] -120.1 [expr {8.0 * $sign + 0.1}] -119.9
}

# side tracks: each net with the bus or gate level it lands on in every row
proc gate_level {name {rise 0}} {
    set y [expr {[gate_y $name] + $rise}]
    return [list [expr {$y - 0.15}] [expr {$y + 0.15}]]
}
set landings(p,tank) [list [lindex $slot_mx 0] [lindex $slot_m2 0]]
set landings(n,tank) [list [lindex $slot_mx 1] [lindex $slot_m2 1]]
set landings(p,ymid) [list [lindex $slot_my1 0] [lindex $slot_my2 1]]
set landings(n,ymid) [list [lindex $slot_my1 1] [lindex $slot_my2 2]]
set landings(p,y) [list [lindex $slot_my2 0] [lindex $slot_m1c 0]]
set landings(n,y) [list [lindex $slot_my2 3] [lindex $slot_m1c 3]]
set landings(p,w) [list [lindex $slot_m1c 1] [lindex $slot_m1 0]]
set landings(n,w) [list [lindex $slot_m1c 2] [lindex $slot_m1 1]]
set landings(p,g1) [list [gate_level xm1p_0] [lindex $slot_mls 0]]
set landings(n,g1) [list [gate_level xm1p_0 0.6] [lindex $slot_mls 1]]
set landings(p,z) [list [gate_level xm2p_0] [lindex $slot_sw 0]]
set landings(n,z) [list [gate_level xm2p_0 1.2] [lindex $slot_sw 1]]
set track_low {tank -83.2 y -46.8 g1 -120.2}
set track_high {}
foreach side {p n} {
    foreach {net offset} $tracks {
        set x [expr {$side eq "p" ? -$offset : $offset}]
        set top -1000
        set bottom 1000
        foreach slot $landings($side,$net) {
            if {$net in $upper} { up5 $x $slot } else { via3_at $x $slot }
            set top [expr {max($top, [lindex $slot 1])}]
            set bottom [expr {min($bottom, [lindex $slot 0])}]
        }
        if {[dict exists $track_low $net]} { set bottom [dict get $track_low $net] }
        if {[dict exists $track_high $net]} { set top [dict get $track_high $net] }
        if {$net in $upper} {
            rect m5 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
        } else {
            track $x $bottom $top
        }
    }
}
pin tankp m4 [expr {$xp(tank) - 0.2}] -40.0 [expr {$xp(tank) + 0.2}] -39.0
pin tankn m4 [expr {$xn(tank) - 0.2}] -40.0 [expr {$xn(tank) + 0.2}] -39.0

write_gds build/layout/res_core.gds
quit -noprompt
