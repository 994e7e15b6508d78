# DEVICE SIZES
# Widths are totals as in the schematic, the generators get w/nf a finger.
set mirror_w 5             ;# one finger of xp1 to xp6
set mirror_l 1
set pair_w 4               ;# xm1, and one finger of xm2
set pair_l 1
set unit_w 4.8             ;# xmb, xn1, xn2
set unit_l 1
set vgs_w 32               ;# xm5
set vgs_nf 8
set vgs_l 1
set follow_w 20            ;# xm6
set follow_nf 4
set follow_l 0.5
set pullup_w 0.42
set pullup_l 20
set release_w 1
set release_l 1
set kick_w 1
set kick_l 0.5
set dac_w 0.5
set dac_l 8
set dac_units 32
set dac_nf 2               ;# fingers a row of the DAC reference array
set cy_w 20
set cy_l 20
set rl1_l 15.65            ;# the core's stage 1 load unit
set rl2_l 8.44             ;# the core's stage 2 load unit

# DRAWING RULES USED BY THE WIRES
set gap 0.6                ;# between guard rings of neighbours
set pitch 0.8              ;# channel tracks, so that via2 pads of two risers on one line stand apart
set mim_keep 1.5           ;# unrelated metal3 from a MIM

source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout

cellname rename (UNNAMED) beta_bias
set t beta_bias
set nmos sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set res2 sky130_fd_pr__res_high_po_2p85
set mim sky130_fd_pr__cap_mim_m3_1

# RESISTOR ARRAY HELPERS
# Contact pads of an array as "col,row,side", the metal1 that lies 0.02 um inside each
# contact's poly in x and 0.06 um in y.
proc unit_pads {inst} {
    set ends [res_ends $::t $inst]
    set columns [lsort -real -unique [lmap r $ends {lindex $r 0}]]
    set out [dict create]
    foreach x $columns {
        set col [lsearch -real $columns $x]
        set k 0
        foreach r [lsort -command by_y [lsearch -all -inline -index 0 -real $ends $x]] {
            lassign $r x1 y1 x2 y2
            set side [expr {$k % 2 ? "top" : "bottom"}]
            dict set out "$col,[expr {$k / 2}],$side" \
                    [list [expr {$x1 + 0.02}] [expr {$y1 + 0.06}] [expr {$x2 - 0.02}] [expr {$y2 - 0.06}]]
            incr k
        }
    }
    return $out
}

proc bridge {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    rect metal1 [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
            [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]
}

# Joins units in series in the order given, the first entered by its pad on side, and
# returns the free pads at both ends. Neighbours in a row share the side the last one left
# by; a unit in the row above is entered from the top of the one below.
proc chain {inst cells side} {
    set pads [unit_pads $inst]
    set first [dict get $pads "[join [lindex $cells 0] ,],$side"]
    set previous {}
    foreach cell $cells {
        lassign $cell col row
        if {$previous ne {}} {
            lassign $previous pcol prow
            if {$row == $prow && abs($col - $pcol) == 1} {
                set side $out
            } elseif {$col == $pcol && $row == $prow + 1 && $out eq "top"} {
                set side bottom
            } else {
                error "$inst: $previous and $cell are not neighbours in series"
            }
            bridge [dict get $pads "$pcol,$prow,$out"] [dict get $pads "$col,$row,$side"]
        }
        set out [expr {$side eq "top" ? "bottom" : "top"}]
        set previous $cell
    }
    return [list $first [dict get $pads "$col,$row,$out"]]
}

proc span {first last row} {
    set step [expr {$last >= $first ? 1 : -1}]
    set out {}
    for {set col $first} {$col != $last + $step} {incr col $step} { lappend out [list $col $row] }
    return $out
}

# MOS HELPERS
# Places instances left to right from x with their bottom or top edge on y, returns the right end.
proc row {names gen params x y align} {
    foreach name $names {
        lassign [size_of $gen {*}$params] wide
        device $name $gen [expr {$x + $wide / 2.0}] $y $align {*}$params
        set x [expr {$x + $wide + $::gap}]
    }
    return [expr {$x - $::gap}]
}

proc strip {inst k} { return [lindex [strips $::t $inst] $k] }

# Gate pads of devices with their contacts on one side, joined by one metal1 bar that also
# reaches over the outer strips, where a diode's drain may join it. Returns the y where a via1
# sits on the bar with its pad growing away from the channel.
proc gate_line {args} {
    set pads {}
    foreach inst $args { lappend pads {*}[inst_rects $::t $inst polycont] }
    set left [expr {min([tcl::mathfunc::min {*}[lmap r $pads {lindex $r 0}]] - 0.06,
            [lindex [strip [lindex $args 0] 0] 0] - 0.115)}]
    set right [expr {max([tcl::mathfunc::max {*}[lmap r $pads {lindex $r 2}]] + 0.06,
            [lindex [strip [lindex $args end] end] 0] + 0.115)}]
    lassign [lindex $pads 0] px1 y1 px2 y2
    rect metal1 $left [expr {$y1 - 0.03}] $right [expr {$y2 + 0.03}]
    lassign [ring [lindex $args 0]] rx1 ry1 rx2 ry2
    if {$y1 > ($ry1 + $ry2) / 2.0} { return [expr {$y1 - 0.03 + 0.16}] }
    return [expr {$y2 + 0.03 - 0.16}]
}

# Metal1 from the end of strip k straight to y, for diodes and rail ties
proc drop {inst k y} {
    lassign [strip $inst $k] x y1 y2
    if {$y < $y1} {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $y1
    } else {
        rect metal1 [expr {$x - 0.115}] $y2 [expr {$x + 0.115}] $y
    }
}

# CHANNEL HELPERS
proc riser {x y1 y2} {
    vwire metal3 $x $y1 $y2
    via2 $x $y1
    via2 $x $y2
}

proc track {net} { return [dict get $::upper $net] }

proc to_track {net x y} {
    riser $x $y [track $net]
    lappend ::reach($net) $x
}


# FLOORPLAN
# Resistor units fill the lower left, the MIM and the DAC reference stand in a column on the
# right, and the nMOS and pMOS rows run across the top, each with a channel of tracks below.
# The ports leave on the right edge toward the core, vss runs along the bottom, vdd along the top.

# ROWS A AND B: RESISTOR UNITS
# Row A holds 16 by 3 units of the stage 2 load resistor for xrb_3, xr2 and xr2r; row B holds
# 16 units of the stage 1 load resistor for xrb_2, xrb_1, xr1 and a dummy.
set x0 3.1
set y_a 2.2
set res_a [list l $rl2_l nx 16 m 3 viagb 100 viagt 100]
lassign [size_of $res2 {*}$res_a] a_wide a_high
device ra $res2 [expr {$x0 + $a_wide / 2.0}] $y_a bottom {*}$res_a
set y_b [expr {$y_a + $a_high + $gap}]
set res_b [list l $rl1_l nx 16 m 1 viagb 100]
lassign [size_of $res2 {*}$res_b] b_wide b_high
device rb $res2 [expr {$x0 + $b_wide / 2.0}] $y_b bottom {*}$res_b
set b_top [expr {$y_b + $b_high}]

# RIGHT COLUMN: MIM AND DAC REFERENCE
# The DAC reference is one array of 16 rows of two 0.5/8 fingers, 32 units in one ring.
box values 0um 0um 0um 0um
magic::gencell sky130::$mim xcy w $cy_w l $cy_l
lassign [ring xcy] mx1 my1 mx2 my2
select cell xcy
move e [on_grid [expr {$x0 + $a_wide + $gap - $mx1}]]um
move n [on_grid [expr {$y_a - $my1}]]um
select clear
lassign [ring xcy] mx1 my1 mx2 my2
set dac_params [list w $dac_w l $dac_l nf $dac_nf m [expr {$dac_units / $dac_nf}] viagb 100]
device xmd $nmos [expr {($mx1 + $mx2) / 2.0}] [expr {$my2 + $mim_keep + 0.3}] bottom {*}$dac_params

# LOWER CHANNEL
set lower [dict create]
set y $b_top
foreach net {vdd vx vref1 vref2} {
    set y [expr {$y + $pitch}]
    dict set lower $net $y
}

# ROW N: NMOS
# Left to right: the K = 1 : 4 pair as xm2 xm2 xm1 xm2 xm2, the start-up release and kick, xm5,
# xm6, and the unit copies xn1 xmb xn2. Gates contact on top, sources fall to the rail below.
set y_n [expr {$y + 1.0}]
set n_one [list nf 1 topc 1 botc 0 viagb 100]
set x [row {pair_a pair_b pair_c pair_d pair_e} $nmos [list w $pair_w l $pair_l {*}$n_one] $x0 $y_n bottom]
set x [row xms $nmos [list w $release_w l $release_l {*}$n_one] [expr {$x + 1.0}] $y_n bottom]
set x_st [expr {$x + 1.0}]
set x [row xmk $nmos [list w $kick_w l $kick_l {*}$n_one] [expr {$x + 2.0}] $y_n bottom]
set x [row xm5 $nlvt [list w [fingers $vgs_w $vgs_nf] l $vgs_l nf $vgs_nf topc 1 botc 0 viagb 100] \
        [expr {$x + 1.0}] $y_n bottom]
set x [row xm6 $nlvt [list w [fingers $follow_w $follow_nf] l $follow_l nf $follow_nf topc 1 botc 0 viagb 100] \
        [expr {$x + 1.0}] $y_n bottom]
set x_n_end [row {xn1 xmb xn2} $nmos [list w $unit_w l $unit_l {*}$n_one] [expr {$x + 1.0}] $y_n bottom]
set n_top [tcl::mathfunc::max {*}[lmap inst {pair_a xms xmk xm5 xm6 xn1} {lindex [ring $inst] 3}]]

# UPPER CHANNEL
set upper [dict create]
set y $n_top
foreach net {vss vxg st pg ng y pr ndac nbias} {
    set y [expr {$y + $pitch}]
    dict set upper $net $y
}

# ROW P: PMOS
# The pg group xp5 xp1 xp2 xp5 xp5 xp2 xp1 xp5 and the pr group xp6 xp3 xp6 xp3 xp4 xp3 xp6 xp3
# xp6, each a common centroid of one-finger units, then the start-up pull-up. Tops on one
# rail, gates contact below.
set p_unit [list w $mirror_w l $mirror_l nf 1 topc 0 botc 1 viagt 100]
lassign [size_of $plvt {*}$p_unit] p_wide p_high
set p_top [expr {$y + 1.2 + $p_high}]
set pg_group {xp5_1 xp1_1 xp2_1 xp5_2 xp5_3 xp2_2 xp1_2 xp5_4}
set pr_group {xp6_1 xp3_1 xp6_2 xp3_2 xp4 xp3_3 xp6_3 xp3_4 xp6_4}
set x [row $pg_group $plvt $p_unit $x0 $p_top top]
set x [row $pr_group $plvt $p_unit [expr {$x + 1.0}] $p_top top]
set x [row xps $pmos [list w $pullup_w l $pullup_l nf 1 topc 0 botc 1 viagt 100] [expr {$x + 1.0}] $p_top top]
rect nwell [expr {$x0 - 0.3}] [expr {[lindex [ring xp5_1] 1] - 0.3}] [expr {$x + 0.3}] [expr {$p_top + 0.3}]
refresh

# The MIM's bottom plate and its via3 strip stand past its ring on the right.
set x_right [expr {max($x + 0.6, [tcl::mathfunc::max {*}[lmap r [inst_rects $t xcy metal3] {lindex $r 2}]] + 0.3)}]
set x_edge [expr {$x_right - 0.16}]    ;# where a port track's centre line ends, flush with the edge
set y_top [expr {$p_top + 1.4}]


# SUPPLY STRAPS AND RAILS
# Straps on metal2 along the bottom and the top, each to the right edge; spines on metal3 down
# the left edge carry vss up to row N and the pull-up's gate, and vdd down to the resistors.
set x_vss 0.5
set x_vdd 2.0
rect metal2 0 0 $x_right 1.6
rect metal2 0 [expr {$y_top - 0.8}] $x_right [expr {$y_top + 0.8}]
vwire metal3 $x_vss 0.8 [track vss] 1.0
via2 $x_vss 0.8
via2 $x_vss [track vss]
vwire metal3 $x_vdd [dict get $lower vdd] $y_top 1.0
via2 $x_vdd $y_top

lassign [ring ra] ax1 ay1 ax2 ay2
foreach x [list [expr {$ax1 + 1.0}] [expr {($ax1 + $ax2) / 2.0}] [expr {$ax2 - 1.0}]] {
    via1 $x $ay1
    vwire metal2 $x 0.8 $ay1
}
lassign [ring rb] bx1 by1 bx2 by2
rect metal1 $ax1 [expr {$ay2 - 0.115}] $ax2 [expr {$by1 + 0.115}]
hwire metal1 $y_n $x_vss $x_n_end 0.23
via1 $x_vss $y_n
via2 $x_vss $y_n
hwire metal1 $p_top $x0 [lindex [ring xps] 2] 0.23
foreach inst {xp5_1 xp6_1 xp6_4 xps} {
    set x [lindex [centre [ring $inst]] 0]
    via1 $x $p_top
    vwire metal2 $x $p_top $y_top
}


# RESISTOR WIRING
# Row A runs xrb_3 at the lower left, xr2 along the first row and back along the second to
# column 3, then xr2r from column 2 back to the left and along the third row. Row B runs xrb_2
# and xrb_1, then xr1, and ties the dummy on the right to the ring.
lassign [chain ra {{0 0}} bottom] rb3_vss rb3_up
lassign [chain ra [concat [span 1 15 0] [span 15 3 1]] bottom] r2_vss r2_vx
lassign [chain ra [concat [span 2 0 1] [span 0 15 2]] bottom] r2r_vdd r2r_ref
lassign [chain rb {{0 0} {1 0}} bottom] rb2_down rb1_sb
lassign [chain rb [span 2 14 0] bottom] r1_vdd r1_ref
lassign [dict get [unit_pads rb] "15,0,top"] px1 py1 px2 py2
rect metal1 [expr {$px1 + 0.1}] [expr {$by1 - 0.115}] [expr {$px2 - 0.1}] $py2
foreach pad [list $rb3_vss $r2_vss] {
    lassign $pad px1 py1 px2 py2
    rect metal1 [expr {$px1 + 0.1}] [expr {$ay1 - 0.115}] [expr {$px2 - 0.1}] $py1
}

# xrb_3 up to xrb_2
lassign [centre $rb3_up] x y1
lassign [centre $rb2_down] - y2
stack12 $x $y1
stack12 $x $y2
vwire metal3 $x $y1 $y2

# The vdd ends of xr2r and xr1 share a riser in column 2.
lassign [centre $r2r_vdd] x y1
lassign [centre $r1_vdd] - y2
stack12 $x $y1
stack12 $x $y2
riser $x $y1 [dict get $lower vdd]
hwire metal2 [dict get $lower vdd] $x_vdd $x
via2 $x_vdd [dict get $lower vdd]

foreach {net pad} [list vx $r2_vx vref2 $r2r_ref vref1 $r1_ref] {
    lassign [centre $pad] x y
    stack12 $x $y
    riser $x $y [dict get $lower $net]
    set foot($net) $x
}


# ROW N WIRING
# Source and drain tracks across the strips; the left strip of a one-finger device is its source.
set s_low [expr {$y_n + 1.3}]
set s_high [expr {$y_n + 3.0}]

# Pair: xm2's sources on sb and drains on pg, xm1 (pair_c) a diode
set y_pair_gate [gate_line pair_a pair_b pair_c pair_d pair_e]
foreach inst {pair_a pair_b pair_d pair_e} {
    via1 [lindex [strip $inst 0] 0] $s_low
    via1 [lindex [strip $inst 1] 0] $s_high
}
hwire metal2 $s_low [lindex [strip pair_a 0] 0] [lindex [strip pair_e 0] 0]
hwire metal2 $s_high [lindex [strip pair_a 1] 0] [lindex [strip pair_e 1] 0]
drop pair_c 0 $y_n
drop pair_c 1 $y_pair_gate

# sb runs straight up the column of xrb_1 to the sources.
lassign [centre $rb1_sb] x y
stack12 $x $y
vwire metal3 $x $y $s_low
via2 $x $s_low

# Start-up release and kick
set y_release [gate_line xms]
set y_kick [gate_line xmk]
drop xms 0 $y_n
drop xmk 0 $y_n

# xm5: sources to the rail, drains on y
set y_vgs_gate [gate_line xm5]
for {set k 0} {$k <= $vgs_nf} {incr k} {
    if {$k % 2 == 0} { drop xm5 $k $y_n } else { via1 [lindex [strip xm5 $k] 0] $s_high }
}
hwire metal2 $s_high [lindex [strip xm5 1] 0] [lindex [strip xm5 [expr {$vgs_nf - 1}]] 0]

# xm6: sources on vx, drains on pr
set y_follow_gate [gate_line xm6]
for {set k 0} {$k <= $follow_nf} {incr k} {
    via1 [lindex [strip xm6 $k] 0] [expr {$k % 2 == 0 ? $s_low : $s_high}]
}
hwire metal2 $s_low [lindex [strip xm6 0] 0] [lindex [strip xm6 $follow_nf] 0]
hwire metal2 $s_high [lindex [strip xm6 1] 0] [lindex [strip xm6 [expr {$follow_nf - 1}]] 0]

# Unit copies: xmb is the diode
set y_unit_gate [gate_line xn1 xmb xn2]
foreach inst {xn1 xmb xn2} { drop $inst 0 $y_n }
drop xmb 1 $y_unit_gate


# LOWER CHANNEL WIRING
riser [expr {[lindex [strip xm6 0] 0] + 0.4}] [dict get $lower vx] $s_low
hwire metal2 [dict get $lower vx] $foot(vx) $x_edge
foreach {net inst} {vref1 xn1 vref2 xn2} {
    set x [lindex [strip $inst 1] 0]
    stack12 $x $s_low
    riser $x [dict get $lower $net] $s_low
    hwire metal2 [dict get $lower $net] [expr {min($x, $foot($net))}] $x_edge
}


# ROW P WIRING
# Drains of xp2 and xp3 on the low track, of xp5 and xp4 on the high one; xp1 and xp6 are the
# diodes of their groups' gate bars. The left strip of each unit is its source.
set p_bottom [lindex [ring xp5_1] 1]
set d_low [expr {$p_bottom + 2.0}]
set d_high [expr {$p_bottom + 3.6}]
set y_pg [gate_line {*}$pg_group]
set y_pr [gate_line {*}$pr_group]
foreach inst [concat $pg_group $pr_group] {
    drop $inst 0 $p_top
    set x [lindex [strip $inst 1] 0]
    switch -glob $inst {
        xp1_* { drop $inst 1 $y_pg }
        xp6_* { drop $inst 1 $y_pr }
        xp2_* - xp3_* { via1 $x $d_low }
        default { via1 $x $d_high }
    }
}
hwire metal2 $d_low [lindex [strip xp2_1 1] 0] [lindex [strip xp2_2 1] 0]
hwire metal2 $d_high [lindex [strip xp5_1 1] 0] [lindex [strip xp5_4 1] 0]
hwire metal2 $d_low [lindex [strip xp3_1 1] 0] [lindex [strip xp3_4 1] 0]
set y_pullup_gate [gate_line xps]
drop xps 0 $p_top


# UPPER CHANNEL WIRING
# Risers of one net from both rows share a line where a diode drain or a gate bar allows,
# since two lines 0.6 um apart would break the metal3 spacing.

# From row P
set x [lindex [strip xp1_1 1] 0]
stack12 $x $y_pg
to_track pg $x $y_pg
to_track ng [lindex [strip xp2_1 1] 0] $d_low
to_track y [lindex [strip xp5_2 1] 0] $d_high
set x [expr {[lindex [strip xp6_2 1] 0] + 0.6}]
stack12 $x $y_pr
to_track pr $x $y_pr
to_track nbias [lindex [strip xp3_2 1] 0] $d_low
to_track ndac [lindex [strip xp4 1] 0] $d_high
lassign [strip xps 1] x y1 y2
stack12 $x [expr {($y1 + $y2) / 2.0}]
to_track st $x [expr {($y1 + $y2) / 2.0}]
set x [expr {[lindex [ring xps] 0] + 2.0}]
stack12 $x $y_pullup_gate
to_track vss $x $y_pullup_gate
lappend reach(vss) $x_vss

# From row N
to_track pg [lindex [strip pair_b 1] 0] $s_high
set x [lindex [strip pair_c 1] 0]
stack12 $x $y_pair_gate
to_track ng $x $y_pair_gate
lassign [centre [lindex [inst_rects $t xms polycont] 0]] x
stack12 $x $y_release
to_track ng $x $y_release
lassign [strip xmk 1] x y1 y2
stack12 $x [expr {($y1 + $y2) / 2.0}]
to_track pg $x [expr {($y1 + $y2) / 2.0}]
to_track y [lindex [strip xm5 3] 0] $s_high
set x [expr {[lindex [strip xm5 5] 0] + 0.6}]
stack12 $x $y_vgs_gate
to_track vxg $x $y_vgs_gate
to_track pr [lindex [strip xm6 3] 0] $s_high
set x [expr {[lindex [strip xm6 1] 0] + 0.6}]
stack12 $x $y_follow_gate
to_track y $x $y_follow_gate
set x [expr {[lindex [strip xmb 0] 0] + 0.6}]
stack12 $x $y_unit_gate
to_track nbias $x $y_unit_gate

# st joins the release drain and the kick gate on metal2 and rises between them.
lassign [strip xms 1] x y1 y2
set y_st [expr {($y1 + $y2) / 2.0}]
via1 $x $y_st
hwire metal2 $y_st $x $x_st
lassign [centre [lindex [inst_rects $t xmk polycont] 0]] x
via1 $x $y_kick
vwire metal2 $x_st $y_st $y_kick
hwire metal2 $y_kick $x_st $x
via2 $x_st $y_st
to_track st $x_st $y_st


# MIM AND DAC REFERENCE WIRING
# The top plate is y, reached on metal4; the bottom plate joins the vss strap.
set x_plate [expr {($mx1 + $mx2) / 2.0}]
via2 $x_plate [track y]
via3 $x_plate [track y]
vwire metal4 $x_plate [expr {$my2 - 2.0}] [track y] 0.6
lappend reach(y) $x_plate
vwire metal3 [expr {$mx1 + 1.0}] 0.8 [expr {$my1 + 1.0}]
via2 [expr {$mx1 + 1.0}] 0.8

# Drains and gates of the DAC reference lie under one metal1 sheet, which keeps the 0.28 um a
# wide sheet needs from the source strips. Sources go down metal2 lines to the ring rail.
lassign [ring xmd] dx1 dy1 dx2 dy2
set xc [expr {($dx1 + $dx2) / 2.0}]
set x_source [expr {[lindex [strip xmd end] 0] - $xc}]
set half [expr {$x_source - 0.115 - 0.36}]
rect metal1 [expr {$xc - $half}] [expr {$dy1 + 0.42}] [expr {$xc + $half}] [expr {$dy2 - 0.3}]
foreach x [list [expr {$xc - $x_source}] [expr {$xc + $x_source}]] {
    foreach s [strips $t xmd] {
        lassign $s sx y1 y2
        if {abs($sx - $x) < 0.01} { via1 $x [expr {($y1 + $y2) / 2.0}] }
    }
    via1 $x $dy1
    vwire metal2 $x $dy1 [lindex [strip xmd end] 2]
}
vwire metal2 [expr {$xc - $x_source}] 0.8 $dy1

# ndac leaves the sheet on metal3 for the right edge and rises there to its track.
set x_ndac [expr {$x_right - 0.5}]
set y_ndac [expr {($dy1 + $dy2) / 2.0}]
stack12 [expr {$xc + $half - 1.0}] $y_ndac
hwire metal3 $y_ndac [expr {$xc + $half - 1.0}] $x_ndac
riser $x_ndac $y_ndac [track ndac]
lappend reach(ndac) $x_ndac

lappend reach(nbias) $x_edge
lappend reach(vxg) $x_edge
foreach net [dict keys $upper] {
    hwire metal2 [track $net] [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]
}


# PORTS
# Labelled in the schematic's port order, all on the right edge.
set x_port [expr {$x_right - 0.2}]
port_label nbias $x_port [track nbias]
hwire metal2 $y_ndac $x_ndac $x_edge
port_label ndac $x_port $y_ndac
port_label vref1 $x_port [dict get $lower vref1]
port_label vref2 $x_port [dict get $lower vref2]
port_label vdd $x_port $y_top
port_label vss $x_port 0.8
port_label vx $x_port [dict get $lower vx]
port_label vxg $x_port [track vxg]

save beta_bias
gds write beta_bias.gds
quit -noprompt
