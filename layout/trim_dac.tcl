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
set switch_gap 1.0         ;# a source drop beside the next ring's vss side
set track_pitch 0.5        ;# gate tracks over the driver rows and under the switches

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

# LEVELS ABOVE THE ARRAY
# From the array up: the bit buses, the twelve gate tracks of the switches, the switch row with
# the vss rail through it, and the inn and inp straps along the top edge.
for {set k 0} {$k < 6} {incr k} {
    set y_bus($k) [expr {$array_top + 0.7 + $k * $bus_pitch}]
}
for {set i 0} {$i < 12} {incr i} {
    set y_gate($i) [expr {$y_bus(5) + 0.7 + $i * $track_pitch}]
}
for {set k 0} {$k < 6} {incr k} {
    set level(sel_b$k) [expr {2 * (5 - $k)}]
    set level(sel$k) [expr {2 * (5 - $k) + 1}]
}
set switch [list w [fingers $switch_w $switch_nf] l $switch_l nf $switch_nf topc 0 viagl 100]
lassign [size_of $nmos {*}$switch] small_wide small_high
set switch_pitch [expr {$small_wide + $switch_gap}]
set y_switch [expr {$y_gate(11) + 0.5}]
set y_strap [expr {$y_switch + $small_high + 0.5}]

# SWITCH ROW
# inn switches left of the axis, inp switches their mirror image on the right, bit 5 innermost.
# Each drain rises straight to its strap, each source leaves through the gap on the axis side
# and drops to its bus, and the ring side away from the axis carries vss.
set x_pin 2.29
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$x_pin + (5 - $k) * $switch_pitch}]
    device sw${k}_n $nmos -$x $y_switch bottom {*}$switch
    device sw${k}_p $nmos $x $y_switch bottom {*}$switch
    select cell sw${k}_p
    sideways
    select clear
}

# DRIVER COLUMN
# One row a bit, bit 0 at the bottom on the array's lowest rail. Left to right: first inverter
# nMOS and pMOS, second inverter pMOS and nMOS. Neighbours share the net of their facing strips,
# so each row joins them on metal1 across the gaps. The gate risers stand between this column
# and the array.
set driver_n [list w [fingers $driver_w $driver_nf] l $driver_l nf $driver_nf botc 0 viagb 100]
set driver_p [list w [fingers $driver_w $driver_nf] l $driver_l nf $driver_nf botc 0]
lassign [size_of $pmos {*}$driver_p] driver_wide driver_high
set driver_pitch [expr {$driver_wide + $gap}]
set row_pitch [expr {$driver_high + 3 * $track_pitch + 0.6}]

for {set i 0} {$i < 12} {incr i} {
    set x_riser($i) [expr {-$x_spine - 1.0 - $i * $riser_pitch}]
}
set x_last [expr {$x_riser(11) - 0.8 - $driver_wide / 2.0}]
set slots {n1 p1 p2 n2}
foreach slot $slots j {0 1 2 3} {
    set xd($slot) [expr {$x_last - (3 - $j) * $driver_pitch}]
}
for {set k 0} {$k < 6} {incr k} {
    set yb($k) [expr {$array_bottom + $k * $row_pitch}]
    foreach slot $slots {
        if {[string index $slot 0] eq "n"} {
            device drv${k}_$slot $nmos $xd($slot) $yb($k) bottom {*}$driver_n
        } else {
            device drv${k}_$slot $pmos $xd($slot) $yb($k) bottom {*}$driver_p
        }
    }
}

# One well over both pMOS columns, since their own wells stand closer than the well spacing.
set well_x1 [expr {$xd(p1) - $driver_wide / 2.0 - 0.265}]
set well_x2 [expr {$xd(p2) + $driver_wide / 2.0 + 0.265}]
rect nwell $well_x1 [expr {$yb(0) - 0.265}] $well_x2 [expr {$yb(5) + $driver_high + 0.265}]

set x_spine_left [expr {$xd(n1) - $driver_wide / 2.0 - 0.7}]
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
        set y_bar [lindex [centre [lindex [gate_pads $t $inst top] 0]] 1]
        via1 [unit_x $c] $y_bar
        set y_ndac($r) $y_bar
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
# Above the array, bit 0 lowest. Each column's trunk of a bit rises to that bit's bus, and the
# bus reaches the sources of that bit's two switches.
proc drop_x {inst} {
    global switch_gap
    lassign [ring $inst] rx1 ry1 rx2 ry2
    if {$rx1 < 0} { return [expr {$rx2 + $switch_gap / 2.0}] }
    return [expr {$rx1 - $switch_gap / 2.0}]
}

for {set k 0} {$k < 6} {incr k} {
    set xs [list [drop_x sw${k}_n] [drop_x sw${k}_p]]
    for {set c 0} {$c < $columns} {incr c} {
        if {![info exists trunk_rows($c,$k)]} { continue }
        set x [trunk_x $c $k]
        vwire metal3 $x [tcl::mathfunc::min {*}$trunk_rows($c,$k)] $y_bus($k)
        via2 $x $y_bus($k)
        lappend xs $x
    }
    hwire metal2 $y_bus($k) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# SWITCH WIRING
# A source crosses its ring on metal1 into the gap on the axis side and drops there past the
# gate tracks to its bus. The gate contact below takes its track, the drain strip rises to its
# strap, and a via on each ring's metal side meets the vss rail through the row.
set y_row [strip_mid sw0_n]
foreach side {n p} sign {-1 1} {
    set drains {}
    for {set k 0} {$k < 6} {incr k} {
        set inst sw${k}_$side
        lassign [ring $inst] rx1 ry1 rx2 ry2
        lassign [strips $t $inst] left right
        set x_drop [drop_x $inst]
        if {$sign < 0} {
            lassign [list [lindex $right 0] [lindex $left 0] $rx1] x_source x_drain x_vss
        } else {
            lassign [list [lindex $left 0] [lindex $right 0] $rx2] x_source x_drain x_vss
        }
        hwire metal1 $y_row $x_source $x_drop 0.23
        vwire metal1 $x_drop $y_bus($k) $y_row 0.26
        via1 $x_drop $y_bus($k)
        if {$sign < 0} { set net sel_b$k } else { set net sel$k }
        lassign [centre [lindex [inst_rects $t $inst polycont] 0]] x_gate y_pad
        vwire metal1 $x_gate $y_gate($level($net)) $y_pad 0.26
        via1 $x_gate $y_gate($level($net))
        set x_track($net) $x_gate
        vwire metal1 $x_drain $y_row $y_strap 0.23
        via1 $x_drain $y_strap
        lappend drains $x_drain
        via1 $x_vss $y_row
    }
    set ends [concat $drains [expr {$sign * $x_pin}]]
    hwire metal2 $y_strap [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
}
hwire metal2 $y_row -$x_spine $x_spine

# DRIVER ROWS WIRING
# Strips that face each other join on metal1 across the gap; a metal1 jog in the gap rises
# to the net's track. Tracks over each row from the bottom: trim, sel_b, sel. The sel_b and
# sel tracks end on their risers, which climb to the gate tracks of the switches.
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

proc riser {net x_from y_from} {
    global level x_riser y_gate x_track
    set x $x_riser($level($net))
    set y_to $y_gate($level($net))
    hwire metal2 $y_from $x_from $x
    via2 $x $y_from
    vwire metal3 $x $y_from $y_to
    via2 $x $y_to
    hwire metal2 $y_to $x $x_track($net)
}

set x_vdd [expr {([lindex [ring drv0_p1] 2] + [lindex [ring drv0_p2] 0]) / 2.0}]

for {set k 0} {$k < 6} {incr k} {
    foreach slot $slots { set $slot drv${k}_$slot }
    set y [strip_mid $n1]
    set y_trim [expr {$yb($k) + $driver_high + 0.3}]
    set y_selb [expr {$y_trim + $track_pitch}]
    set y_sel [expr {$y_selb + $track_pitch}]

    body_tie $n1 left $y
    body_tie $p1 right $y
    body_tie $p2 left $y
    body_tie $n2 right $y

    # sel_b
    set x_jog [joined $n1 $p1 $y]
    to_track $x_jog $y $y_selb
    foreach inst [list $p2 $n2] { gate_to_track $inst $y_selb }
    riser sel_b$k $x_jog $y_selb

    # sel
    set x_jog [joined $p2 $n2 $y]
    to_track $x_jog $y $y_sel
    riser sel$k $x_jog $y_sel

    # trim
    set xs [list [expr {$x_left + 0.16}]]
    foreach inst [list $n1 $p1] { lappend xs [gate_to_track $inst $y_trim] }
    hwire metal2 $y_trim [lindex $xs 0] [tcl::mathfunc::max {*}$xs]
    set y_port(trim$k) $y_trim

    # vdd
    joined $p1 $p2 $y
    stack12 $x_vdd $y
    lappend vdd_rows $y

    # vss rail
    hwire metal1 $yb($k) $x_spine_left [lindex [ring $n2] 2] 0.23
}

# NDAC
# From the left edge under the driver column to a trunk over the left dummy column, which
# feeds one track a unit row.
set y_ndac_in [expr {$array_bottom - 0.8}]
set x_ndac [unit_x -1]
hwire metal2 $y_ndac_in [expr {$x_left + 0.16}] $x_ndac
via2 $x_ndac $y_ndac_in
vwire metal3 $x_ndac $y_ndac_in $y_ndac([expr {$rows - 1}])
for {set r 0} {$r < $rows} {incr r} {
    via2 $x_ndac $y_ndac($r)
    hwire metal2 $y_ndac($r) $x_ndac [unit_x [expr {$columns - 1}]]
}

# SUPPLIES
# vss: a strap along the bottom edge under three metal1 spines, the two beside the array
# rising to the rail through the switch row. vdd: the pMOS trunk rises to a strap at the top
# of the left edge.
set y_vss [expr {$y_ndac_in - 1.4}]
hwire metal2 $y_vss [expr {$x_left + 0.8}] $x_spine 1.6
vwire metal1 $x_spine_left $y_vss $yb(5) 0.6
foreach x [list -$x_spine $x_spine] {
    vwire metal1 $x $y_vss $y_row 0.6
    via1 $x $y_row
}
foreach x [list $x_spine_left -$x_spine $x_spine] {
    foreach dy {-0.45 0 0.45} { via1 $x [expr {$y_vss + $dy}] }
}

set y_vdd [expr {$yb(5) + $row_pitch + 0.6}]
vwire metal3 $x_vdd [tcl::mathfunc::min {*}$vdd_rows] $y_vdd
hwire metal2 $y_vdd [expr {$x_left + 0.8}] $x_vdd 1.6
foreach dy {-0.5 0 0.5} { via2 $x_vdd [expr {$y_vdd + $dy}] }

# PORTS
# Labelled in the schematic's port order.
port_label inp $x_pin $y_strap
port_label inn -$x_pin $y_strap
for {set k 5} {$k >= 0} {incr k -1} {
    port_label trim$k [expr {$x_left + 0.2}] $y_port(trim$k)
}
port_label ndac [expr {$x_left + 0.2}] $y_ndac_in
port_label vdd [expr {$x_left + 0.3}] $y_vdd
port_label vss [expr {$x_left + 0.3}] $y_vss

save trim_dac
gds write trim_dac.gds
quit -noprompt
