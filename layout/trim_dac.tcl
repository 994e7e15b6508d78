# DEVICE SIZES
set unit_w 0.5
set unit_l 8
set unit_nf 1
set switch_w 0.42
set switch_l 0.15
set switch_nf 1
set driver_w 0.42
set driver_l 0.15
set driver_nf 1

# DRAWING RULES USED BY THE WIRES
set gap 0.6                ;# between guard rings of neighbours
set trunk_pitch 1.0        ;# bit trunks over a unit column
set bus_pitch 0.6
set riser_pitch 0.9
set track_pitch 0.5        ;# gate and sink tracks over a driver row

source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout

load trim_dac
set t trim_dac
set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8

# ARRAY MAP
# Bit of each unit, top row first, the centre unit being bit 0. The other units come in pairs
# mirrored through the centre, so every bit's centroid is the centre. The pairs were dealt out
# nearest first in the ruler order 5 4 5 3 5 4 5 2 5 4 5 3 5 4 5 1 ..., which spreads each bit
# from the middle of the array to its rim.
set array_map {
    5455354
    5355453
    5454254
    5145552
    5430345
    2555415
    4524545
    3545535
    4535545
}
set columns [string length [lindex $array_map 0]]
set rows [llength $array_map]
set c0 [expr {$columns / 2}]
set r0 [expr {$rows / 2}]

proc bit_at {c r} {
    global array_map rows
    return [string index [lindex $array_map [expr {$rows - 1 - $r}]] $c]
}

for {set k 0} {$k < 6} {incr k} { set count($k) 0 }
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set k [bit_at $c $r]
        incr count($k)
        if {$k != [bit_at [expr {$columns - 1 - $c}] [expr {$rows - 1 - $r}]] && $k != 0} {
            error "array map: unit $c $r has no mirror partner of bit $k"
        }
    }
}
for {set k 0} {$k < 6} {incr k} {
    if {$count($k) != 1 << $k} { error "array map: bit $k has $count($k) units" }
}
if {[bit_at $c0 $r0] != 0} { error "array map: bit 0 is not at the centre" }

# UNIT ARRAY
# The map's units with a ring of dummies, centred on the origin. Column c and row r count
# from the map's lower left unit, so the dummies sit in columns and rows -1 and beyond the last.
set unit [list w [fingers $unit_w $unit_nf] l $unit_l nf $unit_nf viagb 100]
lassign [size_of $nmos {*}$unit] unit_wide unit_high
set px [expr {$unit_wide + $gap}]
set py [expr {$unit_high + $gap}]

proc unit_x {c} { global px c0; return [expr {($c - $c0) * $px}] }
proc unit_y {r} { global py r0; return [expr {($r - $r0) * $py}] }

for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        if {$c < 0 || $r < 0 || $c == $columns || $r == $rows} {
            set inst dummy_${c}_$r
        } else {
            set inst unit_${c}_$r
        }
        device $inst $nmos [unit_x $c] [unit_y $r] centre {*}$unit
    }
}
set array_bottom [expr {[unit_y -1] - $unit_high / 2.0}]
set array_top [expr {[unit_y $rows] + $unit_high / 2.0}]
set x_spine [expr {[unit_x $columns] + $unit_wide / 2.0 + 0.8}]

# DRIVER COLUMN
# One row a bit, bit 0 at the bottom on the array's lowest rail. Left to right: first inverter
# nMOS and pMOS, second inverter pMOS and nMOS, then the inn and inp switches. Neighbours share
# the net of their facing strips, so each row joins them on metal1 across the gaps. The sink
# risers stand between this column and the array.
set driver_n [list w [fingers $driver_w $driver_nf] l $driver_l nf $driver_nf botc 0 viagb 100]
set driver_p [list w [fingers $driver_w $driver_nf] l $driver_l nf $driver_nf botc 0]
set switch [list w [fingers $switch_w $switch_nf] l $switch_l nf $switch_nf botc 0 viagb 100]
lassign [size_of $pmos {*}$driver_p] small_wide small_high
set small_pitch [expr {$small_wide + $gap}]
set row_pitch [expr {$small_high + 4 * $track_pitch + 0.6}]

for {set j 0} {$j < 6} {incr j} {
    set x_riser([expr {5 - $j}]) [expr {-$x_spine - 1.0 - $j * $riser_pitch}]
}
set x_last [expr {$x_riser(0) - 0.8 - $small_wide / 2.0}]
set slots {n1 p1 p2 n2 swn swp}
foreach slot $slots j {0 1 2 3 4 5} {
    set xd($slot) [expr {$x_last - (5 - $j) * $small_pitch}]
}
for {set k 0} {$k < 6} {incr k} {
    set yb($k) [expr {$array_bottom + $k * $row_pitch}]
    foreach slot $slots {
        switch $slot {
            n1 - n2 { set gen $nmos; set params $driver_n; set inst drv${k}_$slot }
            p1 - p2 { set gen $pmos; set params $driver_p; set inst drv${k}_$slot }
            default { set gen $nmos; set params $switch; set inst sw${k}_[string index $slot 2] }
        }
        device $inst $gen $xd($slot) $yb($k) bottom {*}$params
        set at($k,$slot) $inst
    }
}

# One well over both pMOS columns, since their own wells stand closer than the well spacing.
set well_x1 [expr {$xd(p1) - $small_wide / 2.0 - 0.265}]
set well_x2 [expr {$xd(p2) + $small_wide / 2.0 + 0.265}]
rect nwell $well_x1 [expr {$yb(0) - 0.265}] $well_x2 [expr {$yb(5) + $small_high + 0.265}]

set x_spine_left [expr {$xd(n1) - $small_wide / 2.0 - 0.7}]
set x_left [expr {$x_spine_left - 0.3}]

refresh

# ARRAY WIRING
# Each unit's source meets its ring on local interconnect, its drain goes out on metal2 to the
# trunk of its bit over its own column, and its gate bar takes the row's ndac track.
proc trunk_x {c k} {
    global trunk_pitch
    return [expr {[unit_x $c] + ($k - 2.5) * $trunk_pitch}]
}

for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set inst unit_${c}_$r
        set k [bit_at $c $r]
        lassign [strips $t $inst] source drain
        lassign [ring $inst] rx1
        set y [unit_y $r]
        rect locali $rx1 [expr {$y - 0.085}] [lindex $source 0] [expr {$y + 0.085}]
        via1 [lindex $drain 0] $y
        hwire metal2 $y [lindex $drain 0] [trunk_x $c $k]
        via2 [trunk_x $c $k] $y
        lappend trunk_rows($c,$k) $y
        set y_gate [lindex [centre [lindex [gate_pads $t $inst top] 0]] 1]
        via1 [unit_x $c] $y_gate
        set y_ndac($r) $y_gate
    }
}

for {set r -1} {$r <= $rows} {incr r} {
    foreach c [list -1 $columns] { tie_dummy dummy_${c}_$r }
    if {$r == -1 || $r == $rows} {
        for {set c 0} {$c < $columns} {incr c} { tie_dummy dummy_${c}_$r }
    }
    hwire metal1 [expr {[unit_y $r] - $unit_high / 2.0}] -$x_spine $x_spine 0.23
}

# BIT BUSES
# Above the array, bit 0 lowest. Each column's trunk of a bit rises to that bit's bus.
for {set k 0} {$k < 6} {incr k} {
    set y_bus($k) [expr {$array_top + 0.7 + $k * $bus_pitch}]
    set x_end -1e9
    for {set c 0} {$c < $columns} {incr c} {
        if {![info exists trunk_rows($c,$k)]} { continue }
        set x [trunk_x $c $k]
        vwire metal3 $x [tcl::mathfunc::min {*}$trunk_rows($c,$k)] $y_bus($k)
        via2 $x $y_bus($k)
        set x_end [expr {max($x_end, $x)}]
    }
    hwire metal2 $y_bus($k) $x_riser($k) $x_end
    via2 $x_riser($k) $y_bus($k)
}

# DRIVER ROWS WIRING
# Strips that face each other join on metal1 across the gap; a metal1 jog in the gap rises
# to the net's track. Tracks over each row from the bottom: trim, sel_b, sel, sink.
proc strip_of {inst side} {
    set s [strips $::t $inst]
    if {$side eq "left"} { return [lindex $s 0 0] }
    return [lindex $s end 0]
}

proc joined {left right y} {
    rect metal1 [expr {[strip_of $left right] - 0.115}] [expr {$y - 0.115}] \
            [expr {[strip_of $right left] + 0.115}] [expr {$y + 0.115}]
    return [expr {([lindex [ring $left] 2] + [lindex [ring $right] 0]) / 2.0}]
}

proc body_tie {inst side y} {
    lassign [ring $inst] rx1 ry1 rx2 ry2
    if {$side eq "left"} { set x $rx1 } else { set x $rx2 }
    rect locali $x [expr {$y - 0.085}] [strip_of $inst $side] [expr {$y + 0.085}]
}

proc to_track {x y1 y2} {
    vwire metal1 $x $y1 $y2 0.26
    via1 $x $y2
}

# These devices have one gate contact, on top.
proc gate_to_track {inst y_track} {
    lassign [centre [lindex [inst_rects $::t $inst polycont] 0]] x y
    to_track $x $y $y_track
    return $x
}

set x_vdd [expr {([lindex [ring drv0_p1] 2] + [lindex [ring drv0_p2] 0]) / 2.0}]
set x_inn [strip_of sw0_n left]
set x_inp [strip_of sw0_p right]

for {set k 0} {$k < 6} {incr k} {
    foreach slot $slots { set $slot $at($k,$slot) }
    set y [strip_mid $n1]
    set y_trim [expr {$yb($k) + $small_high + 0.3}]
    set y_selb [expr {$y_trim + $track_pitch}]
    set y_sel [expr {$y_selb + $track_pitch}]
    set y_sink($k) [expr {$y_sel + $track_pitch}]

    body_tie $n1 left $y
    body_tie $p1 right $y
    body_tie $p2 left $y
    body_tie $n2 right $y

    # sel_b
    set x_jog [joined $n1 $p1 $y]
    to_track $x_jog $y $y_selb
    set xs [list $x_jog]
    foreach inst [list $p2 $n2 $swn] { lappend xs [gate_to_track $inst $y_selb] }
    hwire metal2 $y_selb [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]

    # sel
    set x_jog [joined $p2 $n2 $y]
    to_track $x_jog $y $y_sel
    hwire metal2 $y_sel $x_jog [gate_to_track $swp $y_sel]

    # trim
    set xs [list $x_left]
    foreach inst [list $n1 $p1] { lappend xs [gate_to_track $inst $y_trim] }
    hwire metal2 $y_trim $x_left [tcl::mathfunc::max {*}$xs]
    set y_port(trim$k) $y_trim

    # vdd
    joined $p1 $p2 $y
    stack12 $x_vdd $y
    lappend vdd_rows $y

    # sink, inn and inp
    set x_jog [joined $swn $swp $y]
    to_track $x_jog $y $y_sink($k)
    hwire metal2 $y_sink($k) $x_jog $x_riser($k)
    via2 $x_riser($k) $y_sink($k)
    vwire metal3 $x_riser($k) $y_sink($k) $y_bus($k)
    stack12 $x_inn $y
    stack12 $x_inp $y
    lappend input_rows $y

    hwire metal1 $yb($k) $x_spine_left [lindex [ring $swp] 2] 0.23
}

# INPUTS
# inn and inp leave the switch column over the buses and climb to the top edge at 2.29 um
# either side of the axis, under the core's own input pins.
set x_pin 2.29
set y_inn [expr {$y_bus(5) + 0.8}]
set y_inp [expr {$y_inn + 0.6}]
set y_pin [expr {$y_inp + 1.2}]
set y_first [tcl::mathfunc::min {*}$input_rows]
foreach {x_trunk y_run x} [list $x_inn $y_inn -$x_pin $x_inp $y_inp $x_pin] {
    vwire metal3 $x_trunk $y_first $y_run
    via2 $x_trunk $y_run
    hwire metal2 $y_run $x_trunk $x
    via2 $x $y_run
    vwire metal3 $x $y_run $y_pin
    via2 $x $y_pin
}

# NDAC
# From the left edge under the driver column to a trunk over the left dummy column, which
# feeds one track a unit row.
set y_ndac_in [expr {$array_bottom - 0.8}]
set x_ndac [unit_x -1]
hwire metal2 $y_ndac_in $x_left $x_ndac
via2 $x_ndac $y_ndac_in
vwire metal3 $x_ndac $y_ndac_in $y_ndac([expr {$rows - 1}])
for {set r 0} {$r < $rows} {incr r} {
    via2 $x_ndac $y_ndac($r)
    hwire metal2 $y_ndac($r) $x_ndac [unit_x [expr {$columns - 1}]]
}

# SUPPLIES
# vss: a strap along the bottom edge under the three metal1 spines. vdd: the pMOS trunk
# rises to a strap at the top of the left edge.
set y_vss [expr {$y_ndac_in - 1.4}]
set vss_half 0.8
hwire metal2 $y_vss $x_left $x_spine [expr {2 * $vss_half}]
foreach x [list $x_spine_left -$x_spine $x_spine] {
    vwire metal1 $x $y_vss [expr {$x == $x_spine_left ? $yb(5) : $array_top - $unit_high}] 0.6
    foreach dy {-0.45 0 0.45} { via1 $x [expr {$y_vss + $dy}] }
}

set y_vdd [expr {$y_sink(5) + 1.4}]
vwire metal3 $x_vdd [tcl::mathfunc::min {*}$vdd_rows] $y_vdd
hwire metal2 $y_vdd $x_left $x_vdd 1.6
foreach dy {-0.5 0 0.5} { via2 $x_vdd [expr {$y_vdd + $dy}] }

# PORTS
# Labelled in the schematic's port order.
port_label inp $x_pin $y_pin
port_label inn -$x_pin $y_pin
for {set k 5} {$k >= 0} {incr k -1} {
    port_label trim$k [expr {$x_left + 0.2}] $y_port(trim$k)
}
port_label ndac [expr {$x_left + 0.2}] $y_ndac_in
port_label vdd [expr {$x_left + 0.3}] $y_vdd
port_label vss [expr {$x_left + 0.3}] $y_vss

save trim_dac
gds write trim_dac.gds
quit -noprompt
