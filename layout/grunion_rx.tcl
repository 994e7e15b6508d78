# FLOORPLAN
# Core on the axis x = 0, the trim DAC under it, the comparator over it and the bias on its left.
# The photodiode inputs enter on the bottom edge, the outputs leave on the top edge, and the
# supplies, the code and the comparator's control pins are on the left edge.
set channel 9.0            ;# between the core and the blocks above and below it
set bias_gap 6.0           ;# between the bias and the core
set spine_w 4.0            ;# each supply spine
set spine_gap 2.0
set edge 1.0               ;# boundary margin beyond the outermost metal

source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout

# BLOCK FRAMES AND PINS
# Frames come from Magic, pins from the labels each block script wrote.
proc frame {cell} {
    load $cell
    select top cell
    set out {}
    foreach v [box values] { lappend out [expr {$v / 200.0}] }
    return $out
}

proc read_pins {cell} {
    set pins [dict create]
    set in [open $cell.mag]
    while {[gets $in line] >= 0} {
        if {[regexp {^[rf]label (\S+) (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict set pins $name [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}] $layer]
        }
    }
    close $in
    return $pins
}

foreach cell {tia_core trim_dac strongarm beta_bias} {
    set frames($cell) [frame $cell]
    set pins($cell) [read_pins $cell]
}

file delete grunion_rx.mag
load grunion_rx
set t grunion_rx

# Places a block with its frame's origin at x y, and remembers the offset.
proc place {cell x y} {
    global offset
    getcell $cell child 0 0 parent ${x}um ${y}um
    set offset($cell) [list $x $y]
}

# A block's pin in the macro's frame.
proc pin {cell name} {
    global pins offset
    lassign [dict get $pins($cell) $name] x y
    lassign $offset($cell) dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc edge_of {cell side} {
    global frames offset
    lassign $frames($cell) x1 y1 x2 y2
    lassign $offset($cell) dx dy
    switch $side {
        left { return [expr {$x1 + $dx}] }
        right { return [expr {$x2 + $dx}] }
        bottom { return [expr {$y1 + $dy}] }
        top { return [expr {$y2 + $dy}] }
    }
}

# VIAS ABOVE METAL 3
proc via4 {x y} {
    square metal4 $x $y 1.2
    square metal5 $x $y 1.6
    square via4 $x $y 1.18
}

# Magic keeps a via4 off a via3, so a metal 3 to metal 5 stack steps aside by dy on metal 4.
proc stack23 {x y} { via2 $x $y; via3 $x $y }
proc stack35 {x y dy} {
    via3 $x $y
    vwire metal4 $x $y [expr {$y + $dy}] 0.5
    via4 $x [expr {$y + $dy}]
}

proc pin_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    port make
}

# PLACEMENT
place tia_core 0 0
set core_bottom [edge_of tia_core bottom]
set core_top [edge_of tia_core top]
set dac_y [expr {$core_bottom - $channel - [lindex $frames(trim_dac) 3]}]
place trim_dac 0 $dac_y
set cmp_y [expr {$core_top + $channel - [lindex $frames(strongarm) 1]}]
place strongarm 0 $cmp_y
set bias_x [expr {[edge_of tia_core left] - $bias_gap - [lindex $frames(beta_bias) 2]}]
place beta_bias $bias_x 0

# CHANNEL UNDER THE CORE
# Tracks from the core down: feedback, vdd, vss. The input straps cross them on metal 3.
set y_fb [expr {$core_bottom - 1.6}]
set y_vdd [expr {$core_bottom - 4.0}]
set y_vss [expr {$core_bottom - 6.8}]
set x_left [expr {[edge_of beta_bias left] - 8.0}]
set x_vss $x_left
set x_vdd [expr {$x_left + $spine_w + $spine_gap}]
set x_boundary [expr {$x_vss - $spine_w / 2.0 - $edge}]

# Supply stubs leave the spines on metal 4. The vss spine is metal 4 too, so its stubs join it
# directly, and the vdd spine is metal 5, so that the vss stubs pass under it.
proc spine_tap {net y} {
    if {$net eq "vdd"} { via4 $::x_vdd $y }
}

# A logic net runs on metal 2 from its block's pin to a pin on the left edge.
proc to_left_edge {cell net} {
    global x_boundary pin_at
    lassign [pin $cell $net] x y
    rect metal2 $x_boundary [expr {$y - 0.16}] $x [expr {$y + 0.16}]
    set pin_at($net) [list metal2 $x_boundary [expr {$y - 0.16}] [expr {$x_boundary + 0.8}] [expr {$y + 0.16}]]
}

# INPUTS
# The DAC drains rise to the core's inputs as mirrored straps, and each pin strap drops from
# there over the DAC to the bottom edge on metal 4.
set y_bottom [expr {[edge_of trim_dac bottom] - $edge}]
foreach net {inp inn} {
    lassign [pin tia_core $net] x y_core
    lassign [pin trim_dac $net] x_dac y_dac
    via2 $x_dac $y_dac
    vwire metal3 $x $y_dac $y_core
    via3 $x $y_dac
    rect metal4 [expr {$x - 0.2}] $y_bottom [expr {$x + 0.2}] $y_dac
    set pin_at($net) [list metal4 [expr {$x - 0.2}] $y_bottom [expr {$x + 0.2}] [expr {$y_bottom + 0.8}]]
}

# FEEDBACK
# Each feedback resistor's far end meets its output over the core on metal 5, well clear of
# the metal 4 of the common-mode and bias wires.
foreach {fb out} {fbp outp fbn outn} {
    lassign [pin tia_core $fb] x_fb y_port
    lassign [pin tia_core $out] x_out y_out
    vwire metal3 $x_fb $y_port $y_fb
    via3 $x_fb $y_fb
    hwire metal4 $y_fb $x_fb $x_out
    stack35 $x_out $y_fb 1.2
    vwire metal5 $x_out [expr {$y_fb + 1.2}] [expr {$y_out - 1.2}] 1.6
    via2 $x_out $y_out
    stack35 $x_out $y_out -1.2
    set x_riser($out) $x_out
    set y_riser($out) $y_out
}

# CORE SUPPLY
# vdd rises from its track to a row of vias on the core's metal 2 stub, vss drops from the
# core's port to its track.
lassign [pin tia_core vdd] x y_rail
via3 $x $y_vdd
vwire metal3 $x $y_vdd $y_rail 1.2
foreach dx {-0.6 0 0.6} { via2 [expr {$x + $dx}] $y_rail }
hwire metal4 $y_vdd $x_vdd $x 1.2
spine_tap vdd $y_vdd
lassign [pin tia_core vss] x y_port
via2 $x $y_port
vwire metal3 $x $y_port $y_vss 1.2
foreach dx {-0.3 0.3} { via3 [expr {$x + $dx}] $y_vss }
hwire metal4 $y_vss $x_vss $x 1.2

# DAC SUPPLY AND CODE
foreach {net x_spine} [list vdd $x_vdd vss $x_vss] {
    lassign [pin trim_dac $net] x y
    set x_tap [expr {$x_spine + $spine_w / 2.0 + 1.5}]
    hwire metal2 $y $x_tap $x 1.6
    foreach dy {-0.5 0 0.5} { stack23 $x_tap [expr {$y + $dy}] }
    hwire metal4 $y $x_spine $x_tap 1.2
    spine_tap $net $y
}
foreach net {trim5 trim4 trim3 trim2 trim1 trim0} { to_left_edge trim_dac $net }

# OUTPUTS TO THE COMPARATOR
# Each output rises beside the comparator to the top edge, and a mirrored metal 4 jog in the
# channel over the core takes it to the comparator's input.
set y_top [expr {max([edge_of strongarm top], $core_top) + $edge}]
set y_jog [expr {$core_top + 3.0}]
foreach {net input} {outp inp outn inn} {
    set x $x_riser($net)
    rect metal3 [expr {$x - 0.2}] $y_riser($net) [expr {$x + 0.2}] $y_top
    lassign [pin strongarm $input] x_in y_in
    via3 $x $y_jog
    hwire metal4 $y_jog $x $x_in
    via3 $x_in $y_jog
    vwire metal3 $x_in $y_jog $y_in
    via2 $x_in $y_in
    set pin_at($net) [list metal3 [expr {$x - 0.2}] [expr {$y_top - 0.8}] [expr {$x + 0.2}] $y_top]
}

# COMPARATOR CONTROL AND SUPPLY
foreach net {clk cmp_en swap cmp} { to_left_edge strongarm $net }
# The comparator's vdd strap reaches its left edge on metal 2 under its vss strap, so vdd is
# taken up to metal 4 just outside the block, and vss straight from its metal 3 strap.
lassign [pin strongarm vdd] x y
set x_tap [expr {[edge_of strongarm left] - 1.5}]
hwire metal2 $y $x_tap [expr {$x + 0.2}] 1.6
foreach dy {-0.4 0.4} { stack23 $x_tap [expr {$y + $dy}] }
hwire metal4 $y $x_vdd $x_tap 1.2
spine_tap vdd $y
lassign [pin strongarm vss] x y
hwire metal4 $y $x_vss $x 1.2
foreach dy {-0.4 0.4} { via3 $x [expr {$y + $dy}] }

# BIAS
# Each bias net leaves the bias's right edge on its own metal 3 column in the gap to the core,
# and crosses the core on metal 4 at the height of its core port.
set x_gap [expr {[edge_of beta_bias right] + 0.9}]
proc column {net index} {
    global x_gap
    lassign [pin beta_bias $net] x y
    set x_col [expr {$x_gap + 0.9 * $index}]
    hwire metal2 $y $x $x_col
    via2 $x_col $y
    return [list $x_col $y]
}

lassign [column vx 0] x y1
lassign [column vxg 0] x y2
vwire metal3 $x $y1 $y2

# A bias net crosses on metal 4 at y_track and drops to its core port.
proc to_core {net index y_track} {
    lassign [column $net $index] x y
    lassign [pin tia_core $net] x_core y_core
    vwire metal3 $x $y $y_track
    via3 $x $y_track
    hwire metal4 $y_track $x $x_core
    vwire metal4 $x_core $y_track $y_core
    stack23 $x_core $y_core
}

# vref2 crosses the whole core, so it keeps clear of vref1's track, which ends at vref1's port.
to_core vref1 1 [lindex [pin tia_core vref1] 1]
to_core vref2 2 [expr {[lindex [pin tia_core vref2] 1] + 2.1}]
to_core nbias 3 [lindex [pin tia_core nbias] 1]

lassign [column ndac 4] x y
lassign [pin trim_dac ndac] x_dac y_dac
vwire metal3 $x $y $y_dac
via2 $x $y_dac
hwire metal2 $y_dac $x $x_dac

# Bias supply straps run along its top and bottom edges from the left
foreach {net x_spine} [list vdd $x_vdd vss $x_vss] {
    lassign [pin beta_bias $net] x y
    set x_end [expr {[edge_of beta_bias left] + 5.0}]
    hwire metal4 $y $x_spine $x_end 1.2
    spine_tap $net $y
    foreach dx {-0.4 0.4} { stack23 [expr {$x_end + $dx}] $y; via3 [expr {$x_end + $dx}] $y }
}

# COMMON-MODE LOOPS
# The core's CMFB outputs meet their tail gates on metal 4.
foreach {out gate} {cmc1 cmg1 cmc2 cmg2} {
    lassign [pin tia_core $out] x1 y1
    lassign [pin tia_core $gate] x2 y2
    via3 $x1 $y1
    hwire metal4 $y1 $x1 $x2
    vwire metal4 $x2 $y1 $y2
    stack23 $x2 $y2
}

# SUPPLY SPINES
foreach {x layer} [list $x_vss metal4 $x_vdd metal5] {
    rect $layer [expr {$x - $spine_w / 2.0}] $y_bottom [expr {$x + $spine_w / 2.0}] $y_top
}

set pin_at(vdd) [list metal5 [expr {$x_vdd - $spine_w / 2.0}] $y_bottom [expr {$x_vdd + $spine_w / 2.0}] [expr {$y_bottom + 2.0}]]
set pin_at(vss) [list metal4 [expr {$x_vss - $spine_w / 2.0}] $y_bottom [expr {$x_vss + $spine_w / 2.0}] [expr {$y_bottom + 2.0}]]

# PINS
foreach net {inp inn outp outn clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd vss} {
    pin_label $net {*}$pin_at($net)
}

save grunion_rx
gds write grunion_rx.gds
lef write grunion_rx.lef -pinonly
quit -noprompt
