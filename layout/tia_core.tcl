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
set rl2_l 8.44
set rz_l 1.37
set cc_w 27
set cc_l 27
set tail2_bias_w 273.6
set tail2_bias_nf 57
set tail2_cm_w 91.2
set tail2_cm_nf 19

set rf_l 6.4
set clamp_w 24
set clamp_l 0.15
set clamp_nf 4
set limit_w 18
set limit_l 0.15
set limit_nf 6
set sense1_l 51.9
set sense2_l 41.3

set cmfb_tail_w 4.8
set cmfb_tail_l 1
set cmfb_tail_nf 1
set cmfb_pair_w 4
set cmfb_pair_l 0.5
set cmfb_pair_nf 1
set cmfb_load_w 4
set cmfb_load_l 0.5
set cmfb_load_nf 1
set cmfb_mirror_w 2
set cmfb_mirror_l 1
set cmfb_mirror_nf 1
set cmfb_cap_w 27
set cmfb_cap_l 27

# DRAWING RULES USED BY THE WIRES
set gap 0.6                ;# between guard rings of neighbours

source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout

# CMFB AMPLIFIER
# Columns, left to right: tail, cm side, vref side, mirror, output.
cellname rename (UNNAMED) cmfb_amp
set nmos sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set pitch 3.2
foreach nf [list $cmfb_tail_nf $cmfb_pair_nf $cmfb_load_nf $cmfb_mirror_nf] {
    if {$nf != 1} { error "the CMFB wiring draws one finger a device" }
}
set ntail [list w $cmfb_tail_w l $cmfb_tail_l nf $cmfb_tail_nf viagb 100]
set npair [list w $cmfb_pair_w l $cmfb_pair_l nf $cmfb_pair_nf viagb 100]
set nmirror [list w $cmfb_mirror_w l $cmfb_mirror_l nf $cmfb_mirror_nf viagb 100]
set pload [list w $cmfb_load_w l $cmfb_load_l nf $cmfb_load_nf viagt 100]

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
foreach {inst track} {xma t_da xmb t_db} {
    set x [lindex $d($inst) 0]
    via1 $x $y_dn
    via1 $x $y_dp
    vwire metal2 $x $y_dn $y_dp
    via2 $x [set $track]
}
foreach inst {xnm xpm} {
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
set cmfb_right [expr {[lindex [ring xcm] 2] + 1.5}]
set cmfb_top [lindex [ring xcm] 3]
save cmfb_amp


# TOP CELL
# Axis of symmetry on x = 0, inputs and feedback ports on the bottom edge,
# outputs at the top. Rows from the bottom: stage 1 loads with Rf, stage 1
# pair, source resistors, stage 1 tail, stage 2 tail, stage 2 pair, stage 2
# loads with Rz. CMFB amplifiers and all MIMs in the side columns.
load tia_core
set t tia_core
set res2 sky130_fd_pr__res_high_po_2p85
set res5 sky130_fd_pr__res_high_po_5p73
set res0 sky130_fd_pr__res_high_po_0p69
set mim sky130_fd_pr__cap_mim_m3_1

# ROW L1: STAGE 1 LOADS AND RF
# From the axis outwards: Rf unit, load unit, Rf unit, load unit, dummy.
set r2_pitch 4.58
set order1 {rf2 rl2 rf1 rl1 dummy}
foreach {side sign} {p -1 n 1} {
    foreach unit $order1 k {0 1 2 3 4} {
        set x [expr {$sign * ($k + 0.5) * $r2_pitch}]
        switch $unit {
            rf1 - rf2 { set l $rf_l }
            default { set l $rl1_l }
        }
        device l1_${unit}_$side $res2 $x 0 bottom l $l viagb 100
    }
}
set l1_top [lindex [ring l1_rl1_p] 3]

# INPUT CLAMP
# Above the inner Rf units, between the inner load units. clamp_p has its gate and drain on inp
# and sits over the inp riser on the right; clamp_n is its mirror image over the inn riser.
set clamp_params [list w [fingers $clamp_w $clamp_nf] l $clamp_l nf $clamp_nf viagb 100 viagt 100]
lassign [size_of $nlvt {*}$clamp_params] clamp_wide
set clamp_x [expr {($clamp_wide + $gap) / 2.0}]
set clamp_y0 [expr {[lindex [ring l1_rf2_p] 3] + $gap}]
device clamp_p $nlvt $clamp_x $clamp_y0 bottom {*}$clamp_params
device clamp_n $nlvt -$clamp_x $clamp_y0 bottom {*}$clamp_params
select cell clamp_n
sideways
select clear
if {[lindex [ring clamp_p] 3] > $l1_top || [lindex [ring clamp_p] 2] + $gap > [lindex [ring l1_rl2_n] 0]} {
    error "the input clamp does not fit between the stage 1 loads"
}

# ROW P1: STAGE 1 PAIR
# Two rows, dummy A B dummy over dummy B A dummy, A = xm1p, B = xm1n.
proc pair_rows {name w nf l y0} {
    global nlvt gap
    set finger [fingers $w $nf]
    set params [list w $finger l $l nf [expr {$nf / 2}] viagb 100 viagt 100]
    set dummy [list w $finger l $l nf 1 viagb 100 viagt 100]
    lassign [size_of $nlvt {*}$params] wide high
    lassign [size_of $nlvt {*}$dummy] dummy_wide
    set centre [expr {($wide + $gap) / 2.0}]
    set dummy_x [expr {$wide + $gap / 2.0 + $gap + $dummy_wide / 2.0}]
    foreach row {1 2} {
        set y [expr {$y0 + ($row - 1) * ($high + $gap)}]
        if {$row == 1} { set left a; set right b } else { set left b; set right a }
        device ${name}_${left}$row $nlvt -$centre $y bottom {*}$params
        device ${name}_${right}$row $nlvt $centre $y bottom {*}$params
        device ${name}_dl$row $nlvt -$dummy_x $y bottom {*}$dummy
        device ${name}_dr$row $nlvt $dummy_x $y bottom {*}$dummy
    }
    return [list $centre $dummy_x $dummy_wide $wide [lindex [ring ${name}_a2] 3]]
}
set p1_y0 [expr {$l1_top + 3.0}]
lassign [pair_rows p1 $pair1_w $pair1_nf $pair1_l $p1_y0] p1_c p1_dx p1_dwide p1_wide p1_top

# STAGE 1 LIMIT
# In the first pair row beyond the mid and source columns of the pair: limit_p on the right,
# limit_n its mirror image on the left. Their rings sit on the row's vss rails.
set limit_params [list w [fingers $limit_w $limit_nf] l $limit_l nf $limit_nf viagb 100 viagt 100]
lassign [size_of $nlvt {*}$limit_params] limit_wide
set limit_x [expr {$p1_dx + $p1_dwide / 2.0 + 2.4 + $limit_wide / 2.0}]
device limit_p $nlvt $limit_x $p1_y0 bottom {*}$limit_params
device limit_n $nlvt -$limit_x $p1_y0 bottom {*}$limit_params
select cell limit_n
sideways
select clear

# ROW RS: SOURCE RESISTORS
# xrsp units outside, xrsn units inside.
set r5_pitch [expr {[lindex [size_of $res5 l $rs1_l] 0] + $gap}]
set rs_y0 [expr {$p1_top + 2.0}]
foreach {inst x} [list rs_p1 [expr {-1.5 * $r5_pitch}] rs_n1 [expr {-0.5 * $r5_pitch}] \
        rs_n2 [expr {0.5 * $r5_pitch}] rs_p2 [expr {1.5 * $r5_pitch}]] {
    device $inst $res5 $x $rs_y0 bottom l $rs1_l viagb 100
}
set rs_top [lindex [ring rs_p1] 3]

# ROWS T1 AND T2: TAILS
# Each tail device is drawn as equal instances, three for the bias part and
# one for the CMFB part: bias bias over bias cm.
proc tail_rows {name w_bias nf_bias w_cm nf_cm l y0} {
    global nmos gap
    set nf [expr {$nf_bias / 3}]
    if {$nf * 3 != $nf_bias || $nf != $nf_cm} {
        error "$name: the bias part must be three times the CMFB part"
    }
    set params [list w [fingers $w_bias $nf_bias] l $l nf $nf viagb 100 viagt 100]
    set cm_params [list w [fingers $w_cm $nf_cm] l $l nf $nf_cm viagb 100 viagt 100]
    lassign [size_of $nmos {*}$params] wide high
    set x [expr {($wide + $gap) / 2.0}]
    device ${name}_b1 $nmos -$x $y0 bottom {*}$params
    device ${name}_b2 $nmos $x $y0 bottom {*}$params
    set y1 [expr {$y0 + $high + $gap}]
    device ${name}_b3 $nmos -$x $y1 bottom {*}$params
    device ${name}_c $nmos $x $y1 bottom {*}$cm_params
    return [expr {$y1 + $high}]
}
set t1_y0 [expr {$rs_top + 2.0}]
set t1_top [tail_rows t1 $tail1_bias_w $tail1_bias_nf $tail1_cm_w $tail1_cm_nf $tail_l $t1_y0]
set t2_y0 [expr {$t1_top + 2.0}]
set t2_top [tail_rows t2 $tail2_bias_w $tail2_bias_nf $tail2_cm_w $tail2_cm_nf $tail_l $t2_y0]

# ROW P2: STAGE 2 PAIR
set p2_y0 [expr {$t2_top + 3.0}]
lassign [pair_rows p2 $pair2_w $pair2_nf $pair2_l $p2_y0] p2_c p2_dx p2_dwide p2_wide p2_top

# ROW L2: STAGE 2 LOADS AND RZ
set l2_y0 [expr {$p2_top + 2.0}]
foreach {side sign} {p -1 n 1} {
    device l2_rl2_$side $res2 [expr {$sign * 0.5 * $r2_pitch}] $l2_y0 bottom l $rl2_l viagb 100
    device l2_dummy_$side $res2 [expr {$sign * 2.5 * $r2_pitch}] $l2_y0 bottom l $rl2_l viagb 100
}
device l2_rl1_p $res2 [expr {-1.5 * $r2_pitch}] $l2_y0 bottom l $rl2_l viagb 100
device l2_rl1_n $res2 [expr {1.5 * $r2_pitch}] $l2_y0 bottom l $rl2_l viagb 100
set rz_x [expr {3.0 * $r2_pitch + [lindex [size_of $res5 l $rz_l] 0] / 2.0 + $gap}]
device l2_rz_p $res5 -$rz_x $l2_y0 bottom l $rz_l viagb 100
device l2_rz_n $res5 $rz_x $l2_y0 bottom l $rz_l viagb 100
set l2_top [lindex [ring l2_rl2_p] 3]

# SIDE COLUMNS
# Outwards from the widest row: vss spine, nbias trunk, sense resistors for
# stage 1 and stage 2, the cm route, then the CMFB cell below its Cc MIM.
set x_edge [lindex [ring t2_b2] 2]
set x_vss [expr {$x_edge + 0.8}]
set x_nb [expr {$x_edge + 1.8}]
set x_s1 [expr {$x_edge + 3.5}]
set x_s2 [expr {$x_edge + 6.0}]
set x_cmv [expr {$x_edge + 7.8}]
set x_side [expr {$x_edge + 9.4}]

refresh
set y_mid1 [lindex [centre [lindex [res_ends $t l1_rl1_p] 1]] 1]
set y_gate_ch [expr {$t2_top + 0.7}]
set y_midp_g $y_gate_ch
set y_midn_g [expr {$y_gate_ch + 0.8}]
set y_cm1 [expr {$y_gate_ch + 1.6}]
set y_cm2 [expr {($t1_top + $t2_y0) / 2.0}]
set l2_pad_low [expr {$l2_y0 + 1.2}]
set l2_pad_high [expr {$l2_y0 + 2.1}]

# Stage 1 sense resistors reach from the mid track up to the cm1 track.
lassign [size_of $res0 l $sense1_l] w0 h1
lassign [size_of $res0 l $sense2_l] w0 h2
set y_s1 [expr {$y_cm1 + 1.7 - $h1}]
set y_s2 [expr {$l2_pad_low + 1.7 - $h2}]
foreach {side sign} {p -1 n 1} {
    device sense1_$side $res0 [expr {$sign * $x_s1}] $y_s1 bottom l $sense1_l viagb 100
    device sense2_$side $res0 [expr {$sign * $x_s2}] $y_s2 bottom l $sense2_l viagb 100
}

# Rz top pads, which the Cc top plates reach on metal4
set y_rz [lindex [centre [lindex [res_ends $t l2_rz_p] 1]] 1]
set y_cc_bottom [expr {$y_rz - 2.5}]

proc place_mim {inst w l x_inner y_bottom side} {
    global mim
    box values 0um 0um 0um 0um
    magic::gencell sky130::$mim $inst w $w l $l
    select cell $inst
    if {$side eq "left"} { sideways }
    lassign [ring $inst] x1 y1 x2 y2
    if {$side eq "left"} { set dx [expr {-$x_inner - $x2}] } else { set dx [expr {$x_inner - $x1}] }
    set dx [on_grid $dx]
    set dy [on_grid [expr {$y_bottom - $y1}]]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}
place_mim cc_p $cc_w $cc_l $x_side $y_cc_bottom left
place_mim cc_n $cc_w $cc_l $x_side $y_cc_bottom right

# CMFB cells: the local origin is the nMOS rail, left end x_left - 0.5.
set y_cmfb [on_grid [expr {min($t1_y0, $y_cc_bottom - 1.5 - $cmfb_top)}]]
set x_cmfb [on_grid [expr {$x_side + $cmfb_right}]]
box values 0um 0um 0um 0um
getcell cmfb_amp child 0 0 parent -${x_cmfb}um ${y_cmfb}um
identify xcmfb1
getcell cmfb_amp h child 0 0 parent ${x_cmfb}um ${y_cmfb}um
identify xcmfb2
set x_vdd [expr {$x_cmfb - $x_left + 2.5}]

proc cmfb_point {which pin} {
    global cmfb_pins x_cmfb y_cmfb
    lassign $cmfb_pins($pin) x y
    if {$which == 1} {
        return [list [expr {$x - $x_cmfb}] [expr {$y + $y_cmfb}]]
    }
    return [list [expr {$x_cmfb - $x}] [expr {$y + $y_cmfb}]]
}

refresh

# ROW L1 WIRING
set y_port [expr {-2.0}]
set y_vdd1 [expr {[lindex [end_centre l1_rl1_p bottom] 1] - 0.45}]
set y_rfb [expr {[lindex [end_centre l1_rl1_p bottom] 1] + 0.45}]
set y_inn_ch [expr {$l1_top + 0.9}]
set y_inp_ch [expr {$l1_top + 1.8}]
set gate_d 0.6

foreach side {p n} {
    foreach unit {rl1 rl2} {
        set x [lindex [end_centre l1_${unit}_$side bottom] 0]
        via1 $x $y_vdd1
        via1 $x $y_mid1
    }
    tie_dummy_res l1_dummy_$side
    set x1 [lindex [end_centre l1_rf1_$side top] 0]
    set x2 [lindex [end_centre l1_rf2_$side top] 0]
    set y [lindex [end_centre l1_rf1_$side top] 1]
    via1 $x1 $y
    via1 $x2 $y
    hwire metal2 $y $x1 $x2
    foreach unit {rf1 rf2} {
        set x [lindex [end_centre l1_${unit}_$side bottom] 0]
        stack12 $x $y_rfb
        vwire metal3 $x $y_rfb $y_port
        via2 $x $y_port
        set foot(${unit}_$side) $x
    }
}
hwire metal2 $y_vdd1 -$x_vdd $x_vdd
hwire metal1 0 -$x_vss $x_vss 0.23

# Rf inner units land on the input nets, which rise to the stage 1 gates.
vwire metal3 $foot(rf2_p) $y_rfb $y_inn_ch
via2 $foot(rf2_p) $y_inn_ch
vwire metal3 $foot(rf2_n) $y_rfb $y_inp_ch
via2 $foot(rf2_n) $y_inp_ch

# INPUT CLAMP WIRING
# Drains and both gate bars go to the riser of their own net on their side, and each source strap
# crosses to the riser on the other side. The two rings reach the vss rail at y = 0 down the axis.
set yc [strip_mid clamp_p]
set y_clamp_drain [expr {$yc + 1.5}]
set y_clamp_inp $yc
set y_clamp_inn [expr {$yc - 1.5}]
foreach {inst riser} [list clamp_p $foot(rf2_n) clamp_n $foot(rf2_p)] {
    strap_to $inst 1 $y_clamp_drain $riser
    foreach side {top bottom} { stack12 $riser [gate_bar $t $inst $side [list $riser]] }
}
strap_to clamp_n 0 $y_clamp_inp $foot(rf2_n)
strap_to clamp_p 0 $y_clamp_inn $foot(rf2_p)
set y_clamp_ring [lindex [ring clamp_p] 1]
hwire metal1 $y_clamp_ring [lindex [ring clamp_n] 0] [lindex [ring clamp_p] 2] 0.23
vwire metal1 0 0 $y_clamp_ring 0.23

# ROW P1 WIRING
set x_mid [expr {$p1_dx + $p1_dwide / 2.0 + 0.8}]
set x_src [expr {$x_mid + 1.0}]
foreach {row a b} {1 p1_a1 p1_b1 2 p1_a2 p1_b2} {
    set yc [strip_mid $a]
    set ty(sp) [expr {$yc - 1.05}]
    set ty(sn) [expr {$yc - 0.35}]
    set ty(midn) [expr {$yc + 0.35}]
    set ty(midp) [expr {$yc + 1.05}]
    strap_to $a 0 $ty(sp) -$x_src
    strap_to $a 1 $ty(midn) $x_mid
    strap_to $b 0 $ty(sn) $x_src
    strap_to $b 1 $ty(midp) -$x_mid
    tie_dummy p1_dl$row
    tie_dummy p1_dr$row
    ring_rails p1_dl$row -$x_vss $x_vss
}
gate_riser p1_a1 [expr {-$p1_c - $gate_d}] $y_inp_ch
gate_riser p1_a2 [expr {$p1_c + $gate_d}] $y_inp_ch
gate_riser p1_b1 [expr {$p1_c - $gate_d}] $y_inn_ch
gate_riser p1_b2 [expr {-$p1_c + $gate_d}] $y_inn_ch
hwire metal2 $y_inp_ch [expr {-$p1_c - $gate_d}] $limit_x
hwire metal2 $y_inn_ch -$limit_x [expr {$p1_c - $gate_d}]

# Stage 1 limit: mid strips onto the first row's mid straps, gates down to the input tracks
set yc [strip_mid p1_a1]
set y_midn [expr {$yc + 0.35}]
set y_midp [expr {$yc + 1.05}]
set xs [sd_vias limit_p 0 $y_midn]
hwire metal2 $y_midn $x_mid [tcl::mathfunc::max {*}$xs]
set xs [sd_vias limit_p 1 $y_midp]
hwire metal2 $y_midp 0 [tcl::mathfunc::max {*}$xs]
set xs [sd_vias limit_n 0 $y_midp]
hwire metal2 $y_midp [tcl::mathfunc::min {*}$xs] -$x_mid
set xs [sd_vias limit_n 1 $y_midn]
hwire metal2 $y_midn [tcl::mathfunc::min {*}$xs] 0
gate_riser limit_p $limit_x $y_inp_ch
gate_riser limit_n -$limit_x $y_inn_ch

# ROW RS WIRING
set y_rs_sp [expr {[lindex [end_centre rs_p1 bottom] 1] - 0.45}]
set y_rs_sn [expr {[lindex [end_centre rs_p1 bottom] 1] + 0.45}]
set y_rs_tail [lindex [end_centre rs_p1 top] 1]
foreach inst {rs_p1 rs_p2} { via1 [lindex [end_centre $inst bottom] 0] $y_rs_sp }
foreach inst {rs_n1 rs_n2} { via1 [lindex [end_centre $inst bottom] 0] $y_rs_sn }
foreach inst {rs_p1 rs_p2 rs_n1 rs_n2} { via1 [lindex [end_centre $inst top] 0] $y_rs_tail }
hwire metal2 $y_rs_sp [lindex [end_centre rs_p1 bottom] 0] [lindex [end_centre rs_p2 bottom] 0]
hwire metal2 $y_rs_sn [lindex [end_centre rs_n1 bottom] 0] $x_src
hwire metal2 $y_rs_tail [lindex [end_centre rs_p1 top] 0] [lindex [end_centre rs_p2 top] 0]
set yc1 [strip_mid p1_a1]
set yc2 [strip_mid p1_a2]
vwire metal3 -$x_src [expr {$yc1 - 1.05}] $y_rs_sp
via2 -$x_src $y_rs_sp
vwire metal3 $x_src [expr {$yc1 - 0.35}] $y_rs_sn
via2 $x_src $y_rs_sn
hwire metal1 [lindex [ring rs_p1] 1] -$x_vss $x_vss 0.23

# ROWS T1 AND T2 WIRING
# Sources to vss tracks that end on the spines, drains to the tail tracks,
# gates through their top bars to gate tracks.
proc tail_wire {name cm_port} {
    global x_vss x_nb t
    set rows [list [list ${name}_b1 ${name}_b2] [list ${name}_b3 ${name}_c]]
    set out {}
    foreach pair $rows {
        lassign $pair left right
        set yc [strip_mid $left]
        set y_vss [expr {$yc - 1.0}]
        set y_tail [expr {$yc + 1.0}]
        set xs {}
        foreach inst $pair {
            sd_vias $inst 0 $y_vss
            lappend xs {*}[sd_vias $inst 1 $y_tail]
        }
        hwire metal2 $y_vss -$x_vss $x_vss
        via1 -$x_vss $y_vss
        via1 $x_vss $y_vss
        hwire metal2 $y_tail [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        lappend out $y_tail
        set y_gate 0
        foreach inst $pair {
            set xc [expr {([lindex [ring $inst] 0] + [lindex [ring $inst] 2]) / 2.0}]
            set y_gate [gate_bar $t $inst top]
            via1 $xc $y_gate
        }
        lassign [ring $right] rx1 ry1 rx2 ry2
        if {[string match *_c $right]} {
            set xl [expr {([lindex [ring $left] 0] + [lindex [ring $left] 2]) / 2.0}]
            set xr [expr {($rx1 + $rx2) / 2.0}]
            hwire metal2 $y_gate -$x_nb $xl
            via2 -$x_nb $y_gate
            hwire metal2 $y_gate $xr $rx2
            lappend out [list $rx2 $y_gate]
        } else {
            hwire metal2 $y_gate -$x_nb $x_nb
            via2 -$x_nb $y_gate
            via2 $x_nb $y_gate
            lappend out [list 0 $y_gate]
        }
        ring_rails $left -$x_vss $x_vss
    }
    return $out
}
lassign [tail_wire t1 cmg1] t1_tail1 t1_nbias t1_tail2 t1_cm
lassign [tail_wire t2 cmg2] t2_tail1 t2_nbias t2_tail2 t2_cm

# Stage 1 tail node from the source resistors, stage 2 tail node up to its pair
set x_t1 2.5
foreach x [list -$x_t1 $x_t1] {
    vwire metal3 $x $y_rs_tail $t1_tail2
    foreach y [list $y_rs_tail $t1_tail1 $t1_tail2] { via2 $x $y }
}

# ROW P2 WIRING
set x_out2 [expr {$p2_dx + $p2_dwide / 2.0 + 0.9}]
set x_t2 [expr {$p2_c + $p2_wide / 2.0 - 0.5}]
foreach {row a b} {1 p2_a1 p2_b1 2 p2_a2 p2_b2} {
    set yc [strip_mid $a]
    set ty(tail) [expr {$yc - 1.2}]
    set ty(outn) $yc
    set ty(outp) [expr {$yc + 1.2}]
    set xs [concat [sd_vias $a 0 $ty(tail)] [sd_vias $b 0 $ty(tail)]]
    hwire metal2 $ty(tail) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    set p2_tail($row) $ty(tail)
    strap_to $a 1 $ty(outn) $x_out2
    strap_to $b 1 $ty(outp) -$x_out2
    tie_dummy p2_dl$row
    tie_dummy p2_dr$row
    ring_rails p2_dl$row -$x_vss $x_vss
}
foreach x [list -$x_t2 $x_t2] {
    vwire metal3 $x $t2_tail1 $p2_tail(2)
    foreach y [list $t2_tail1 $t2_tail2 $p2_tail(1) $p2_tail(2)] { via2 $x $y }
}
gate_riser p2_a1 [expr {-$p2_c - $gate_d}] $y_midp_g
gate_riser p2_a2 [expr {$p2_c + $gate_d}] $y_midp_g
gate_riser p2_b1 [expr {$p2_c - $gate_d}] $y_midn_g
gate_riser p2_b2 [expr {-$p2_c + $gate_d}] $y_midn_g
hwire metal2 $y_midp_g -$x_mid [expr {$p2_c + $gate_d}]
hwire metal2 $y_midn_g [expr {-$p2_c + $gate_d}] $x_mid
via2 -$x_mid $y_midp_g
via2 $x_mid $y_midn_g

# ROW L2 WIRING
set top_ends {}
foreach inst {l2_rl1_p l2_rl2_p l2_rl2_n l2_rl1_n} {
    lappend top_ends [lindex [res_ends $t $inst] 1]
}
set y_lo -1e9
set y_hi 1e9
foreach r $top_ends {
    set y_lo [expr {max($y_lo, [lindex $r 1])}]
    set y_hi [expr {min($y_hi, [lindex $r 3])}]
}
set y_vdd2 [expr {($y_lo + $y_hi) / 2.0}]
foreach inst {l2_rl1_p l2_rl2_p} {
    set x [lindex [end_centre $inst bottom] 0]
    via1 $x $l2_pad_low
    via1 $x $y_vdd2
}
foreach inst {l2_rl1_n l2_rl2_n} {
    set x [lindex [end_centre $inst bottom] 0]
    via1 $x $l2_pad_high
    via1 $x $y_vdd2
}
via1 [lindex [end_centre l2_rz_n bottom] 0] $l2_pad_low
via1 [lindex [end_centre l2_rz_p bottom] 0] $l2_pad_high
tie_dummy_res l2_dummy_p
tie_dummy_res l2_dummy_n
hwire metal2 $y_vdd2 -$x_vdd $x_vdd
hwire metal2 $l2_pad_low -$x_s2 [lindex [end_centre l2_rz_n bottom] 0]
hwire metal2 $l2_pad_high [lindex [end_centre l2_rz_p bottom] 0] $x_s2
vwire metal3 -$x_out2 [expr {[strip_mid p2_a1] + 1.2}] $l2_pad_low
via2 -$x_out2 $l2_pad_low
vwire metal3 $x_out2 [strip_mid p2_a1] $l2_pad_high
via2 $x_out2 $l2_pad_high
hwire metal1 $l2_y0 -$x_vss $x_vss 0.23

# MID TRUNKS AND CC
# Each mid net rises from the stage 1 loads past the stage 2 gates to its Cc
# bottom plate, reached on metal2 above the stage 2 loads.
set y_cc [expr {$l2_top + 1.0}]
foreach {sign plate} {-1 cc_p 1 cc_n} {
    set x [expr {$sign * $x_mid}]
    via2 $x $y_mid1
    vwire metal3 $x $y_mid1 $y_cc
    via2 $x $y_cc
    lassign [ring $plate] px1 py1 px2 py2
    if {$sign < 0} { set x_plate [expr {$px2 + 0.2}] } else { set x_plate [expr {$px1 - 0.2}] }
    hwire metal2 $y_cc $x $x_plate
    via2 $x_plate $y_cc
}
hwire metal2 $y_mid1 -$x_s1 -$x_mid
hwire metal2 $y_mid1 $x_mid $x_s1

# Cc top plates to Rz on metal4
foreach {sign plate rz} {-1 cc_p l2_rz_p 1 cc_n l2_rz_n} {
    lassign [end_centre $rz top] x y
    stack12 $x $y
    via3 $x $y
    lassign [ring $plate] px1 py1 px2 py2
    if {$sign < 0} { set x_plate [expr {$px2 - 1.5}] } else { set x_plate [expr {$px1 + 1.5}] }
    hwire metal4 $y $x $x_plate 0.6
}

# SENSE RESISTORS
foreach {sign side} {-1 p 1 n} {
    set x1 [expr {$sign * $x_s1}]
    set x2 [expr {$sign * $x_s2}]
    lassign [end_centre sense1_$side bottom] x y
    via1 $x $y
    vwire metal2 $x $y $y_mid1
    lassign [end_centre sense1_$side top] x y
    via1 $x $y
    vwire metal2 $x $y $y_cm1
    lassign [end_centre sense2_$side top] x y
    via1 $x $y
    if {$sign < 0} { vwire metal2 $x $y $l2_pad_low } else { vwire metal2 $x $y $l2_pad_high }
    lassign [end_centre sense2_$side bottom] x y
    via1 $x $y
    vwire metal2 $x $y $y_cm2
    foreach inst [list sense1_$side sense2_$side] {
        set ry [lindex [ring $inst] 1]
        hwire metal1 $ry [expr {$sign * $x_vss}] [lindex [centre [ring $inst]] 0] 0.23
    }
}
hwire metal2 $y_cm1 -$x_s1 $x_s1
hwire metal2 $y_cm2 -$x_s2 $x_s2

# SPINES
vwire metal1 -$x_vss 0 $l2_y0 0.6
vwire metal1 $x_vss 0 $l2_y0 0.6
foreach x [list -$x_vdd $x_vdd] {
    vwire metal3 $x $y_vdd1 $y_vdd2
    via2 $x $y_vdd1
    via2 $x $y_vdd2
}

# CMFB CONNECTIONS
# Pins leave the bottom of each cell: nbias lowest to its trunk, cm above it to
# the cm route, vref labelled on its own pin.
set y_nb [expr {$y_cmfb - 1.2 - 2.1}]
set y_cmh [expr {$y_cmfb - 1.2 - 1.4}]
foreach {which sign cm_y x_sense} [list 1 -1 $y_cm1 $x_s1 2 1 $y_cm2 $x_s2] {
    lassign [cmfb_point $which nbias] x y
    via2 $x $y
    vwire metal3 $x $y $y_nb
    hwire metal3 $y_nb $x [expr {$sign * $x_nb}]
    lassign [cmfb_point $which cm] x y
    via2 $x $y
    vwire metal3 $x $y $y_cmh
    hwire metal3 $y_cmh $x [expr {$sign * $x_cmv}]
    vwire metal3 [expr {$sign * $x_cmv}] $y_cmh $cm_y
    via2 [expr {$sign * $x_cmv}] $cm_y
    hwire metal2 $cm_y [expr {$sign * $x_cmv}] [expr {$sign * $x_sense}]
    lassign [cmfb_point $which vdd] x y
    hwire metal2 $y $x [expr {$sign * $x_vdd}]
    via2 [expr {$sign * $x_vdd}] $y
    lassign [cmfb_point $which vss] x y
    hwire metal1 $y $x [expr {$sign * $x_vss}] 0.23
    lassign [cmfb_point $which out] x y
    via2 $x $y
    set cmc($which) [list $x $y]
    set vref($which) [cmfb_point $which vref]
}
foreach x [list -$x_nb $x_nb] {
    vwire metal3 $x $y_nb [lindex $t2_cm 1]
    via2 $x $y_nb
}

# PORTS
# Labelled in the schematic's port order.
via2 $foot(rf2_n) $y_port
port_label inp $foot(rf2_n) $y_port
port_label inn $foot(rf2_p) $y_port
port_label outp -$x_s2 $l2_pad_low
port_label outn $x_s2 $l2_pad_high
port_label fbp $foot(rf1_p) $y_port
port_label fbn $foot(rf1_n) $y_port
port_label cmc1 {*}$cmc(1)
port_label cmg1 {*}$t1_cm
port_label cmc2 {*}$cmc(2)
port_label cmg2 {*}$t2_cm
port_label nbias {*}$t1_nbias
port_label vref1 {*}$vref(1)
port_label vref2 {*}$vref(2)
port_label vdd 0 $y_vdd1
via1 -$x_vss $y_port
hwire metal1 $y_port -$x_vss -$x_vss
vwire metal1 -$x_vss $y_port 0 0.6
port_label vss -$x_vss $y_port

save tia_core
gds write tia_core.gds
quit -noprompt
