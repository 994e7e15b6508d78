# DEVICE SIZES
# Widths are totals as in the schematic, the generators get w/nf a finger.
set pair1_w 24
set pair1_l 0.18
set pair1_nf 8
set rs1_l 0.83
set rl1_l 15.65
set tail1_bias_w 187.2
set tail1_bias_nf 39
set tail1_cm_w 62.4
set tail1_cm_nf 13
set tail_l 1

set pair2_w 60
set pair2_l 0.25
set pair2_nf 12
set rl2p1_l 8.44
set rl2_l 9.34
set rz_l 1.37
set cc_w 27
set cc_l 27
set tail2_bias_w 273.6
set tail2_bias_nf 57
set tail2_cm_w 91.2
set tail2_cm_nf 19

set rf_l 6.4
set sense1_l 51.9
set sense2_l 41.3

set cmfb_tail_w 4.8
set cmfb_tail_l 1
set cmfb_pair_w 4
set cmfb_pair_l 0.5
set cmfb_load_w 4
set cmfb_load_l 0.5
set cmfb_mirror_w 2
set cmfb_mirror_l 1
set cmfb_cap_w 27
set cmfb_cap_l 27

# DRAWING RULES USED BY THE WIRES
set gap 0.6                ;# between guard rings of neighbours
set m2_w 0.32
set m3_w 0.4
set track 0.7              ;# m2 track pitch inside a device

file delete -force build/layout
file mkdir build/layout
cd build/layout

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

# Metal pads are painted before the cut, since a cut painted first would be
# cut back by the metal painted over it.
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

proc forget {cell} {
    dict unset ::mags $cell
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
proc gate_bar {cell inst side} {
    set pads [gate_pads $cell $inst $side]
    set x1 [lindex $pads 0 0]
    set x2 [lindex $pads end 2]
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

proc fingers {w nf} {
    return [expr {$w / double($nf)}]
}

# CMFB AMPLIFIER
# Columns, left to right: tail, cm side, vref side, mirror, output.
cellname rename (UNNAMED) cmfb_amp
set nmos sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set pitch 3.2
set ntail [list w $cmfb_tail_w l $cmfb_tail_l nf 1 viagb 100]
set npair [list w $cmfb_pair_w l $cmfb_pair_l nf 1 viagb 100]
set nmirror [list w $cmfb_mirror_w l $cmfb_mirror_l nf 1 viagb 100]
set pload [list w $cmfb_load_w l $cmfb_load_l nf 1 viagt 100]

# Bottoms of the nMOS rings on y = 0, so that one rail joins them.
foreach {inst gen params column} [list \
        xmt $nmos $ntail 0 xma $nlvt $npair 1 xmb $nlvt $npair 2 \
        xnm $nmos $nmirror 3 xno $nmos $nmirror 4] {
    device $inst $gen [expr {$column * $pitch}] 0 bottom {*}$params
}

set channel [expr {[lindex [ring xmt] 3] + 0.75}]
set t_dm $channel
set t_db [expr {$channel + 0.8}]
set t_da [expr {$channel + 1.6}]
set p_bottom [expr {$t_da + 0.75}]
foreach {inst column} {xpa 1 xpb 2 xpm 3 xpo 4} {
    device $inst $plvt [expr {$column * $pitch}] $p_bottom bottom {*}$pload
}
set x_left [expr {[lindex [ring xmt] 0] - 0.8}]
set y_mim [expr {[lindex [ring xpa] 3] + 2.0}]
box values 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcm w $cmfb_cap_w l $cmfb_cap_l
lassign [ring xcm] x1 y1
select cell xcm
move e [on_grid [expr {$x_left - 0.5 - $x1}]]um
move n [on_grid [expr {$y_mim - $y1}]]um
select clear
writeall force

# nMOS row
set c cmfb_amp
foreach inst {xmt xma xmb xnm xno xpa xpb xpm xpo} {
    lassign [strips $c $inst] s($inst) d($inst)
}
set y_vss [expr {[lindex $s(xnm) 1] + 0.35}]
set y_tail [expr {[lindex $s(xnm) 1] + 1.05}]
set y_dn [expr {[lindex $s(xnm) 2] - 0.3}]
set y_pin -1.2

foreach inst {xmt xnm xno} { via1 [lindex $s($inst) 0] $y_vss }
hwire metal2 $y_vss $x_left [lindex $s(xno) 0]
vwire metal2 $x_left 0 $y_vss
hwire metal1 0 $x_left [lindex [ring xno] 2] 0.23
via1 $x_left 0
via2 $x_left 0

via1 [lindex $d(xmt) 0] $y_tail
via1 [lindex $s(xma) 0] $y_tail
via1 [lindex $s(xmb) 0] $y_tail
hwire metal2 $y_tail [lindex $d(xmt) 0] [lindex $s(xmb) 0]

foreach {inst pin} {xmt nbias xma cm xmb vref} {
    set y [gate_bar $c $inst bottom]
    set x [lindex [centre [lindex [gate_pads $c $inst bottom] 0]] 0]
    via1 $x $y
    vwire metal2 $x $y $y_pin
    set pins($pin) [list $x $y_pin]
}

# pMOS row
set y_sp [expr {[lindex $s(xpa) 2] - 0.3}]
set y_dp [expr {[lindex $s(xpa) 1] + 0.3}]
foreach inst {xpa xpb xpm xpo} { via1 [lindex $s($inst) 0] $y_sp }
hwire metal2 $y_sp $x_left [lindex $s(xpo) 0]
set y_nring [lindex [ring xpa] 3]
hwire metal1 $y_nring $x_left [lindex [ring xpo] 2] 0.23
via1 $x_left $y_nring
vwire metal2 $x_left $y_sp $y_nring
rect nwell [expr {[lindex [ring xpa] 0] - 0.3}] [expr {[lindex [ring xpa] 1] - 0.3}] \
        [expr {[lindex [ring xpo] 2] + 0.3}] [expr {$y_nring + 0.3}]

# Drains and gates to the channel
foreach {n p track} {xma xpa t_da xmb xpb t_db} {
    set x [lindex $d($n) 0]
    via1 $x $y_dn
    via1 $x $y_dp
    vwire metal2 $x $y_dn $y_dp
    via2 $x [set $track]
}
foreach {inst track} {xnm t_dm xpm t_dm} {
    set x [lindex $d($inst) 0]
    if {$inst eq "xnm"} { set y $y_dn } else { set y $y_dp }
    via1 $x $y
    vwire metal2 $x $y $t_dm
    via2 $x $t_dm
}
foreach {inst track} {xnm t_dm xno t_dm} {
    set y [gate_bar $c $inst top]
    set x [lindex [centre [lindex [gate_pads $c $inst top] 0]] 0]
    via1 $x $y
    vwire metal2 $x $y [set $track]
    via2 $x [set $track]
    lappend span($track) $x
}
foreach {inst track} {xpa t_da xpb t_db xpm t_db xpo t_da} {
    set y [gate_bar $c $inst bottom]
    set x [expr {[lindex [centre [lindex [gate_pads $c $inst bottom] 0]] 0] - 0.1}]
    via1 $x $y
    vwire metal2 $x $y [set $track]
    via2 $x [set $track]
    lappend span($track) $x
}
foreach {inst track} {xma t_da xmb t_db xnm t_dm} {
    lappend span($track) [lindex $d($inst) 0]
}
foreach track {t_da t_db t_dm} {
    hwire metal3 [set $track] [tcl::mathfunc::min {*}$span($track)] [tcl::mathfunc::max {*}$span($track)]
}

# Via2 pads of one net in one column are too close to stand apart, so join them.
foreach {gate drain track} {xpa xma t_da xpb xmb t_db xnm xnm t_dm} {
    set xg [expr {[lindex [centre [lindex [gate_pads $c $gate bottom] 0]] 0] - 0.1}]
    hwire metal2 [set $track] $xg [lindex $d($drain) 0] 0.38
}

# Output to the MIM top plate
set y_j $t_db
set x_out [expr {[lindex [ring xpo] 2] + 0.9}]
via1 [lindex $d(xno) 0] $y_dn
vwire metal2 [lindex $d(xno) 0] $y_dn $y_j
via1 [lindex $d(xpo) 0] $y_dp
vwire metal2 [lindex $d(xpo) 0] $y_dp $y_j
hwire metal2 $y_j [lindex $d(xpo) 0] [lindex $d(xno) 0]
via2 [lindex $d(xno) 0] $y_j
hwire metal3 $y_j [lindex $d(xno) 0] $x_out
# Unrelated metal3 keeps 1.34 um from the MIM.
set y_via3 [expr {$y_mim - 1.8}]
vwire metal3 $x_out $y_j $y_via3
via3 $x_out $y_via3
vwire metal4 $x_out $y_via3 [expr {$y_mim + 1.2}]
set pins(out) [list $x_out $y_j]

# Bottom plate to the nMOS rail
vwire metal3 $x_left 0 [expr {$y_mim + 0.5}]
set pins(vdd) [list $x_left $y_sp]
set pins(vss) [list $x_left 0]
foreach pin [array names pins] { set cmfb_pins($pin) $pins($pin) }
save cmfb_amp

# TOP CELL
load tia_core
box values 0um 0um 0um 0um
getcell cmfb_amp
identify xcmfb1
save tia_core
gds write tia_core.gds
quit -noprompt
