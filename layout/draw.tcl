# Paint, via, placement and wiring procedures shared by the drawn blocks. Each block script
# sources this file and sets ::t to the name of its top cell before it wires that cell.
# Geometry is read back from the .mag files the kit's generators write, so wires follow any
# change of a device's size.

# PAINT HELPERS
proc on_grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer y x1 x2 {width 0}} {
    if {$width == 0} { set width [default_width $layer] }
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0}} {
    if {$width == 0} { set width [default_width $layer] }
    set h [expr {$width / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

proc default_width {layer} {
    switch $layer {
        metal1 { return 0.32 }
        metal2 { return 0.32 }
        default { return 0.4 }
    }
}

# VIAS
# Pads reach past each cut on every side, enough for the one-direction
# enclosure rules and for the metal3 and metal4 minimum area.
proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

proc stack12 {x y} { via1 $x $y; via2 $x $y }

# GEOMETRY OF PLACED DEVICES
# Contacts are read back from the .mag files that the generators wrote, so the
# wires follow any change of device size.
proc read_mag {cell} {
    set layers [dict create]
    set uses [dict create]
    set layer ""
    set in [open $cell.mag]
    while {[gets $in line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^use (\S+) +(\S+)} $line -> def inst]} {
            set current $inst
            dict set uses $inst def $def
        } elseif {[regexp {^transform (.*)} $line -> t]} {
            dict set uses $current transform $t
        }
    }
    close $in
    return [list $layers $uses]
}

set ::mags [dict create]

proc mag {cell} {
    if {![dict exists $::mags $cell]} { dict set ::mags $cell [read_mag $cell] }
    return [dict get $::mags $cell]
}

# Rectangles of LAYER in instance INST of CELL, in um of CELL.
proc inst_rects {cell inst layer} {
    lassign [mag $cell] layers uses
    set def [dict get $uses $inst def]
    lassign [dict get $uses $inst transform] a b c d e f
    lassign [mag $def] child
    set out {}
    if {![dict exists $child $layer]} { return $out }
    foreach r [dict get $child $layer] {
        lassign $r x1 y1 x2 y2
        set u1 [expr {($a * $x1 + $b * $y1 + $c) / 200.0}]
        set v1 [expr {($d * $x1 + $e * $y1 + $f) / 200.0}]
        set u2 [expr {($a * $x2 + $b * $y2 + $c) / 200.0}]
        set v2 [expr {($d * $x2 + $e * $y2 + $f) / 200.0}]
        lappend out [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
                [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
    }
    return $out
}

proc by_x {a b} { return [expr {[lindex $a 0] < [lindex $b 0] ? -1 : 1}] }
proc by_y {a b} { return [expr {[lindex $a 1] < [lindex $b 1] ? -1 : 1}] }

# Source and drain contact strips, left to right, as {x y1 y2}.
proc strips {cell inst} {
    set out {}
    foreach layer {ndiffc pdiffc} {
        foreach r [inst_rects $cell $inst $layer] {
            lassign $r x1 y1 x2 y2
            lappend out [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
        }
    }
    return [lsort -command by_x $out]
}

# Gate contacts on one side, as the metal1 pads around them.
proc gate_pads {cell inst side} {
    set all [inst_rects $cell $inst polycont]
    set ys {}
    foreach r $all { lappend ys [lindex $r 1] }
    set mid [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    set out {}
    foreach r $all {
        lassign $r x1 y1 x2 y2
        if {($side eq "top") == ($y1 > $mid)} {
            lappend out [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
        }
    }
    return [lsort -command by_x $out]
}

# Joins the gate pads of one side with a metal1 bar, returns the y where a
# via1 sits on it with its pad growing away from the channel.
proc gate_bar {cell inst side {reach {}}} {
    set pads [gate_pads $cell $inst $side]
    set x1 [lindex $pads 0 0]
    set x2 [lindex $pads end 2]
    foreach x $reach {
        set x1 [expr {min($x1, $x - 0.19)}]
        set x2 [expr {max($x2, $x + 0.19)}]
    }
    set y1 [lindex $pads 0 1]
    set y2 [lindex $pads 0 3]
    rect metal1 $x1 $y1 $x2 $y2
    if {$side eq "top"} {
        return [expr {$y1 + 0.16}]
    }
    return [expr {$y2 - 0.16}]
}

# Resistor end contacts, bottom first, as metal1 rectangles.
proc res_ends {cell inst} {
    return [lsort -command by_y [inst_rects $cell $inst xpolycontact]]
}

proc refresh {} {
    writeall force
    set ::mags [dict create]
}

proc centre {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Guard ring extent, from the generator's fixed bounding box.
proc ring {inst} {
    lassign [instance list abutment $inst] x1 y1 x2 y2
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# PLACEMENT
# Places a generator instance with its fixed bounding box centred on x, or with
# its bottom or top edge on y.
proc device {inst gen x y align args} {
    box values 0um 0um 0um 0um
    magic::gencell sky130::$gen $inst {*}$args
    lassign [ring $inst] x1 y1 x2 y2
    set dx [on_grid [expr {$x - ($x1 + $x2) / 2.0}]]
    switch $align {
        bottom { set dy [on_grid [expr {$y - $y1}]] }
        top { set dy [on_grid [expr {$y - $y2}]] }
        default { set dy [on_grid [expr {$y - ($y1 + $y2) / 2.0}]] }
    }
    select cell $inst
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}

proc size {inst} {
    lassign [ring $inst] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc size_of {gen args} {
    box values 0um 0um 0um 0um
    magic::gencell sky130::$gen probe {*}$args
    lassign [size probe] w h
    select cell probe
    delete
    return [list $w $h]
}

proc fingers {w nf} {
    return [expr {$w / double($nf)}]
}

# WIRING HELPERS FOR THE TOP CELL
proc sd_vias {inst parity y} {
    set xs {}
    set k 0
    foreach strip [strips $::t $inst] {
        if {$k % 2 == $parity} {
            via1 [lindex $strip 0] $y
            lappend xs [lindex $strip 0]
        }
        incr k
    }
    return $xs
}

proc strap_to {inst parity y x} {
    # every other strip of inst onto a metal2 strap at y, run out to a via2 at column x
    set xs [sd_vias $inst $parity $y]
    hwire metal2 $y [tcl::mathfunc::min $x {*}$xs] [tcl::mathfunc::max $x {*}$xs]
    via2 $x $y
}

proc strip_mid {inst} {
    set strip [lindex [strips $::t $inst] 0]
    return [expr {([lindex $strip 1] + [lindex $strip 2]) / 2.0}]
}

# Gate bars on both sides joined by a metal3 riser at x, which runs down to y_join.
proc gate_riser {inst x y_join} {
    set y_top [gate_bar $::t $inst top [list $x]]
    set sides [list $y_top]
    if {[llength [gate_pads $::t $inst bottom]] > 0} {
        lappend sides [gate_bar $::t $inst bottom [list $x]]
    }
    foreach y $sides { stack12 $x $y }
    vwire metal3 $x $y_join $y_top
    via2 $x $y_join
}

proc ring_rails {inst x1 x2} {
    lassign [ring $inst] rx1 ry1 rx2 ry2
    hwire metal1 $ry1 $x1 $x2 0.23
    hwire metal1 $ry2 $x1 $x2 0.23
}

# Metal1 over a dummy from ring to ring ties its gate, source and drain to vss.
proc tie_dummy {inst} {
    lassign [ring $inst] rx1 ry1 rx2 ry2
    set xs {}
    foreach strip [strips $::t $inst] { lappend xs [lindex $strip 0] }
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] $ry1 \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] $ry2
}

proc tie_dummy_res {inst} {
    lassign [ring $inst] rx1 ry1 rx2 ry2
    lassign [lindex [res_ends $::t $inst] 1] x1 y1 x2 y2
    rect metal1 [expr {$x1 + 0.1}] [expr {$ry1 - 0.115}] [expr {$x2 - 0.1}] $y2
}

proc end_centre {inst which} {
    set ends [res_ends $::t $inst]
    if {$which eq "bottom"} { return [centre [lindex $ends 0]] }
    return [centre [lindex $ends 1]]
}

proc port_label {name x y} {
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um \
            [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name c metal2
    port make
}
