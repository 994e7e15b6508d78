# DEVICE SIZES
# Widths are totals as in the schematic, the generators get w/nf a finger.
set switch_w 32
set switch_l 0.35
set switch_nf 8
set pair_w 6
set pair_l 0.75
set tail_w 1
set tail_l 0.5
set latch_n_w 4
set latch_n_l 0.5
set latch_p_w 3
set latch_p_l 0.75
set precharge_w 1
set short_l 0.15

# DRAWING RULES USED BY THE WIRES
set gap 0.6                ;# between guard rings of neighbours
set pitch 0.7              ;# between metal2 tracks
set twist_x 0.55           ;# half width of a twist across the axis
set strap_w 1.6            ;# supply straps on the left edge

source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout

cellname rename (UNNAMED) strongarm
set t strongarm
set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

# PLACEMENT HELPERS
# The right-hand device is flipped so that the two are exact mirror images.
proc mirrored {left right gen x y align args} {
    device $left $gen -$x $y $align {*}$args
    device $right $gen $x $y $align {*}$args
    select cell $right
    sideways
    select clear
}

# Quarter turn, centred on x, ring top on y_top
proc turned {inst gen x y_top args} {
    box values 0um 0um 0um 0um
    magic::gencell sky130::$gen $inst {*}$args
    select cell $inst
    clockwise 90
    lassign [ring $inst] x1 y1 x2 y2
    set dx [on_grid [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [on_grid [expr {$y_top - $y2}]]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}

proc centre_x {inst} {
    lassign [ring $inst] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# WIRING HELPERS
proc strip_mid_y {inst k} {
    lassign [lindex [strips $::t $inst] $k] x y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Outer (k = 0) or inner (k = 1) strip on side s of the axis
proc side_strip {inst s k} {
    set all [strips $::t $inst]
    if {$s > 0} { set all [lreverse $all] }
    return [lindex $all [expr {$k == 0 ? 0 : [llength $all] - 1}]]
}

# Gate bar out to the columns in reach, returning the via height. gate_pads
# lists a lone gate contact as bottom, whichever end it is drawn at.
proc gate_via {inst side {reach {}}} {
    set pads [gate_pads $::t $inst $side]
    if {[llength $pads] == 0} { set pads [gate_pads $::t $inst bottom] }
    set x1 [lindex $pads 0 0]
    set x2 [lindex $pads end 2]
    set y1 [lindex $pads 0 1]
    set y2 [lindex $pads 0 3]
    foreach x $reach {
        set x1 [expr {min($x1, $x - 0.19)}]
        set x2 [expr {max($x2, $x + 0.19)}]
    }
    rect metal1 $x1 $y1 $x2 $y2
    if {$side eq "top"} { return [expr {$y1 + 0.16}] }
    return [expr {$y2 - 0.16}]
}

# Strip to its ring on metal1
proc strip_to_ring {inst strip end} {
    lassign $strip x y1 y2
    lassign [ring $inst] rx1 ry1 rx2 ry2
    if {$end eq "top"} {
        rect metal1 [expr {$x - 0.115}] $y2 [expr {$x + 0.115}] $ry2
    } else {
        rect metal1 [expr {$x - 0.115}] $ry1 [expr {$x + 0.115}] $y1
    }
}

# Strip out on metal2 to a metal3 column
proc strip_out {strip x y} {
    set xs [lindex $strip 0]
    via1 $xs $y
    hwire metal2 $y $xs $x
    via2 $x $y
}

# Gate via down or up to a track
proc gate_drop {x y track} {
    stack12 $x $y
    vwire metal3 $x $y $track
    via2 $x $track
}

proc span {xs} {
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Two nets swap tracks across the axis. The one on y_lo at the left climbs on
# metal2 to a metal3 bridge and leaves on y_hi at the right. The other runs on
# to the axis, passes under the bridge and leaves on y_lo, all on metal2, with
# dummy via pads at its corners so that both nets carry the same via metal.
# In a test cell Magic's extraction put their ground capacitances 0.01 fF
# apart, where a crossing drawn wholly on metal3 for one net gave 0.09 fF.
proc twist {y_lo y_hi} {
    set j $::twist_x
    set y_c [expr {($y_lo + $y_hi) / 2.0}]
    vwire metal2 -$j $y_lo $y_c
    via2 -$j $y_c
    hwire metal3 $y_c -$j $j 0.3
    via2 $j $y_c
    vwire metal2 $j $y_c $y_hi
    hwire metal2 $y_hi -$j 0
    vwire metal2 0 $y_hi $y_lo
    hwire metal2 $y_lo 0 $j
    via2 -$j $y_hi
    via2 $j $y_lo
}

# CROSSBAR ROW
# pp pn | np nn: the switches of one state sit outermost, those of the other
# innermost, so each conducting pair is a mirror image. Gates on top.
set switch_params [list w [fingers $switch_w $switch_nf] l $switch_l nf $switch_nf \
        topc 1 botc 0 viagb 100 viagt 100]
lassign [size_of $plvt {*}$switch_params] switch_wide
set switch_inner [expr {($switch_wide + $gap) / 2.0}]
set switch_outer [expr {3 * $switch_inner}]
mirrored xsw_pp xsw_nn $plvt $switch_outer 0 bottom {*}$switch_params
mirrored xsw_pn xsw_np $plvt $switch_inner 0 bottom {*}$switch_params
set switch_top [lindex [ring xsw_pp] 3]

# GATE CHANNEL
set y_swap_b [expr {$switch_top + 0.85}]
set y_swap_d [expr {$y_swap_b + $pitch}]
set y_g_lo [expr {$y_swap_d + 0.9}]
set y_g_hi [expr {$y_g_lo + 1.6}]

# PAIR ROW
# D A B B A | B A A B D with A = xin_p and B = xin_n: common centroid on the
# axis, and each half the mirror image of the other with A and B exchanged.
# Slots listed from the axis outwards.
set pair_params [list w [fingers $pair_w 1] l $pair_l nf 1 viagb 100 viagt 100]
lassign [size_of $nmos {*}$pair_params] pair_wide
set pair_pitch [expr {$pair_wide + $gap}]
set pair_y0 [expr {$y_g_hi + 0.95}]
set pair_slots {
    xin_p2 xin_n3 own
    xin_n2 xin_p3 other
    xin_n1 xin_p4 other
    xin_p1 xin_n4 own
    dummy_p dummy_n dummy
}
set k 0
foreach {left right role} $pair_slots {
    mirrored $left $right $nmos [expr {($k + 0.5) * $pair_pitch}] $pair_y0 bottom {*}$pair_params
    incr k
}
set pair_top [lindex [ring xin_p2] 3]

# LATCH ROWS
# The nMOS row hangs from y_n_top, the pMOS row stands on y_p0, and the
# channel between them carries the cross-coupled outputs. From the axis
# outwards: tail (nMOS row only), latch, precharge of the drain node,
# precharge of the output, first and second buffer.
set latch_x 4.0
set n_params [list w $latch_n_w l $latch_n_l nf 1 topc 1 botc 0 viagt 100]
set latch_n_high [lindex [size_of $nmos {*}$n_params] 1]
set y_n_top [expr {$pair_top + 1.0 + $latch_n_high}]
set y_x_lo [expr {$y_n_top + 0.8}]
set y_x_hi [expr {$y_x_lo + 1.6}]
set y_p0 [expr {$y_x_hi + 0.8}]

mirrored xlat_np xlat_nn $nmos $latch_x $y_n_top top {*}$n_params
mirrored xlat_pp xlat_pn $plvt $latch_x $y_p0 bottom \
        w $latch_p_w l $latch_p_l nf 1 topc 0 botc 1 viagb 100 viagt 100
set y_p_top [lindex [ring xlat_pp] 3]
turned xtail $nmos 0 $y_n_top w $tail_w l $tail_l nf 1 viagl 100

set gate_top [list l $short_l nf 1 topc 1 botc 0 viagb 100 viagt 100]
set gate_bottom [list l $short_l nf 1 topc 0 botc 1 viagb 100 viagt 100]
lassign [size_of $pmos w $precharge_w {*}$gate_top] small_wide
set small_pitch [expr {$small_wide + $gap}]
set pre_d_x [expr {$latch_x + [lindex [size xlat_pp] 0] / 2.0 + $gap + $small_wide / 2.0}]
set pre_o_x [expr {$pre_d_x + $small_pitch}]
set buf1_x [expr {$pre_o_x + $small_pitch}]
set buf2_x [expr {$buf1_x + $small_pitch}]
mirrored xpre_dp xpre_dn $pmos $pre_d_x $y_p_top top w $precharge_w {*}$gate_top
mirrored xpre_on xpre_op $pmos $pre_o_x $y_p_top top w $precharge_w {*}$gate_top
mirrored xbuf_nn1 xbuf_np1 $nmos $buf1_x $y_n_top top w 0.84 {*}$gate_top
mirrored xbuf_pn1 xbuf_pp1 $pmos $buf1_x $y_p0 bottom w 0.42 {*}$gate_bottom
mirrored xbuf_nn2 xbuf_np2 $nmos $buf2_x $y_n_top top w 0.42 {*}$gate_top
mirrored xbuf_pn2 xbuf_pp2 $pmos $buf2_x $y_p0 bottom w 0.84 {*}$gate_bottom

# LOGIC ROWS
# Columns of a pMOS over an nMOS sharing a gate: swap inverters, set NAND,
# clock NAND, its inverter on the axis, reset NAND.
set y_clock [expr {$y_p_top + 0.8}]
set columns {
    swd1 xswd_p1 0.84 xswd_n1 0.42
    swd2 xswd_p2 0.84 xswd_n2 0.42
    set_a xset_pa 0.84 xset_na 0.84
    set_b xset_pb 0.84 xset_nb 0.84
    gate_b xgate_pb 1 xgate_nb 1
    gate_a xgate_pa 1 xgate_na 1
    clock xclk_p 4 xclk_n 2
    rst_e xrst_pe 0.84 xrst_ne 0.84
    rst_a xrst_pa 0.84 xrst_na 0.84
    rst_b xrst_pb 0.84 xrst_nb 0.84
}
set logic_n_high 0
foreach {col p wp n wn} $columns {
    set logic_n_high [expr {max($logic_n_high, [lindex [size_of $nmos w $wn {*}$gate_top] 1])}]
}
set y_ln_top [expr {$y_clock + 1.6 + $logic_n_high}]
set logic_tracks 7
set y_lp0 [expr {$y_ln_top + 1.6 + ($logic_tracks - 1) * $pitch}]
set k -6
foreach {col p wp n wn} $columns {
    set column_x($col) [expr {$k * $small_pitch}]
    device $n $nmos $column_x($col) $y_ln_top top w $wn {*}$gate_top
    device $p $pmos $column_x($col) $y_lp0 bottom w $wp {*}$gate_bottom
    incr k
}

# EDGE COLUMNS
set core_x [expr {[lindex [ring xbuf_pp2] 2] + 0.6}]
set x_setn [expr {-$core_x}]
set x_rstn $core_x
set x_swap_b [expr {-$core_x - 0.8}]
set x_swap_d [expr {-$core_x - 1.6}]
set x_vdd [expr {$x_swap_d - 1.0 - $strap_w / 2.0}]
set x_vss [expr {$x_vdd - 0.4 - $strap_w}]
set x_edge [expr {$x_vss - $strap_w / 2.0}]

refresh

# CROSSBAR WIRING
# Side, input, outer and inner switch
set sides {
    -1 inp xsw_pp xsw_pn
     1 inn xsw_nn xsw_np
}
lassign [lindex [strips $t xsw_pp] 0] sx sy1 sy2
set y_sw_drain [expr {$sy1 + 0.5}]
set y_sw_source [expr {$sy2 - 0.5}]
set y_port -0.8
foreach {s in outer inner} $sides {
    set xs [concat [sd_vias $outer 1 $y_sw_drain] [sd_vias $inner 1 $y_sw_drain]]
    hwire metal2 $y_sw_drain {*}[span $xs]
    set x [expr {$s * 2 * $switch_inner}]
    vwire metal2 $x $y_sw_drain $y_port
    set port($in) [list $x $y_port]

    # sources up, own gate net low
    foreach {inst track x_riser} [list $outer $y_g_lo [expr {$switch_outer + 1.28}] \
            $inner $y_g_hi [expr {$switch_inner - 1.28}]] {
        hwire metal2 $y_sw_source {*}[span [sd_vias $inst 0 $y_sw_source]]
        set x [expr {$s * $x_riser}]
        via2 $x $y_sw_source
        vwire metal3 $x $y_sw_source $track
        via2 $x $track
        lappend reach($s,$track) $x
    }

    foreach {inst track} [list $outer $y_swap_d $inner $y_swap_b] {
        set x [centre_x $inst]
        gate_drop $x [gate_via $inst top] $track
    }
}
hwire metal2 $y_swap_d $x_swap_d $switch_outer
hwire metal2 $y_swap_b $x_swap_b $switch_inner
ring_rails xsw_pp $x_vdd [lindex [ring xsw_nn] 2]

# PAIR WIRING
# Inner strips are drains, on two tracks low in the row, own net lowest.
lassign [lindex [strips $t xin_p1] 0] px py1 py2
set y_d_lo [expr {$py1 + 1.0}]
set y_d_hi [expr {$y_d_lo + 1.6}]
set y_tail [expr {$py2 - 0.7}]
foreach s {-1 1} {
    foreach {left right role} $pair_slots {
        set inst [expr {$s < 0 ? $left : $right}]
        if {$role eq "dummy"} {
            tie_dummy $inst
            continue
        }
        if {$role eq "own"} {
            set y_gate $y_g_lo
            set y_drain $y_d_lo
        } else {
            set y_gate $y_g_hi
            set y_drain $y_d_hi
        }
        set x_drain [lindex [side_strip $inst $s 1] 0]
        via1 $x_drain $y_drain
        lappend reach($s,$y_drain) $x_drain
        set x_source [lindex [side_strip $inst $s 0] 0]
        via1 $x_source $y_tail
        lappend reach(tail) $x_source
        set x [centre_x $inst]
        gate_drop $x [gate_via $inst bottom] $y_gate
        lappend reach($s,$y_gate) $x
    }
}
hwire metal2 $y_tail {*}[span $reach(tail)]
ring_rails dummy_p $x_vss [lindex [ring dummy_n] 2]

# Tracks end at the twists
foreach track [list $y_g_lo $y_g_hi $y_d_lo $y_d_hi] {
    foreach s {-1 1} {
        hwire metal2 $track {*}[span [concat [expr {$s * $twist_x}] $reach($s,$track)]]
    }
}
twist $y_g_lo $y_g_hi
twist $y_d_lo $y_d_hi

# TAIL
# Turned, so that its two gate contacts face the clock branches alike and its
# drain faces the pair.
set x_branch 2.1
set cuts [lsort -command by_y [inst_rects $t xtail ndiffc]]
lassign [centre [lindex $cuts 0]] xc y_cut
via1 0 $y_cut
vwire metal2 0 $y_cut $y_tail
lassign [centre [lindex $cuts 1]] xc y_cut
rect metal1 -0.2 $y_cut 0.2 $y_n_top
foreach cut [inst_rects $t xtail polycont] {
    lassign [centre $cut] xg y_gate
    set x [expr {$xg < 0 ? -$x_branch : $x_branch}]
    hwire metal1 $y_gate $xg $x 0.26
    stack12 $x $y_gate
}
set y_tail_gate $y_gate

# LATCH WIRING
# Side, latch nMOS and pMOS, precharges, first and second buffer
set latch_sides {
    -1 xlat_np xlat_pp xpre_dp xpre_on xbuf_nn1 xbuf_pn1 xbuf_nn2 xbuf_pn2
     1 xlat_nn xlat_pn xpre_dn xpre_op xbuf_np1 xbuf_pp1 xbuf_np2 xbuf_pp2
}
foreach {s n_latch p_latch pre_d pre_o n_buf1 p_buf1 n_buf2 p_buf2} $latch_sides {
    # drain node riser
    lassign [side_strip $pre_d $s 1] x_riser
    set y_pre [strip_mid_y $pre_d [expr {$s < 0 ? 1 : 0}]]
    via2 $x_riser $y_d_lo
    vwire metal3 $x_riser $y_d_lo $y_pre
    stack12 $x_riser $y_pre
    set strip [side_strip $n_latch $s 0]
    strip_out $strip $x_riser [expr {([lindex $strip 1] + [lindex $strip 2]) / 2.0}]

    # latch drains low, gates high
    lassign [side_strip $n_latch $s 1] xn yn1 yn2
    lassign [side_strip $p_latch $s 1] xp yp1 yp2
    set x_out [expr {($xn + $xp) / 2.0}]
    stack12 $xn [expr {$yn2 - 0.3}]
    stack12 $xp [expr {$yp1 + 0.3}]
    vwire metal3 $x_out [expr {$yn2 - 0.3}] [expr {$yp1 + 0.3}] 0.4
    via2 $x_out $y_x_lo
    set x_gate [expr {$s * ($latch_x + 0.5)}]
    set y_n [gate_via $n_latch top [list $x_gate]]
    set y_p [gate_via $p_latch bottom [list $x_gate]]
    stack12 $x_gate $y_n
    stack12 $x_gate $y_p
    vwire metal3 $x_gate $y_n $y_p
    via2 $x_gate $y_x_hi
    strip_to_ring $p_latch [side_strip $p_latch $s 0] top

    # precharges
    foreach inst [list $pre_d $pre_o] {
        strip_to_ring $inst [side_strip $inst $s 0] bottom
        set x [centre_x $inst]
        set y [gate_via $inst top]
        stack12 $x $y
        vwire metal3 $x $y $y_clock
        via2 $x $y_clock
    }
    lassign [side_strip $pre_o $s 1] x y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    stack12 $x $y
    vwire metal3 $x $y $y_x_lo
    via2 $x $y_x_lo

    # buffers, drains on the outer strips
    set x_setp [expr {$s * ($buf1_x + $small_pitch / 2.0)}]
    set x_set [expr {$s * $core_x}]
    foreach {n p track x_drain} [list $n_buf1 $p_buf1 $y_x_lo $x_setp $n_buf2 $p_buf2 $y_x_hi $x_set] {
        set x [centre_x $n]
        set y_n [gate_via $n top]
        set y_p [gate_via $p bottom]
        stack12 $x $y_n
        stack12 $x $y_p
        vwire metal3 $x $y_n $y_p
        via2 $x $track
        set n_strip [side_strip $n $s 0]
        set p_strip [side_strip $p $s 0]
        set y_n [expr {([lindex $n_strip 1] + [lindex $n_strip 2]) / 2.0}]
        set y_p [expr {([lindex $p_strip 1] + [lindex $p_strip 2]) / 2.0}]
        strip_out $n_strip $x_drain $y_n
        strip_out $p_strip $x_drain $y_p
        vwire metal3 $x_drain $y_n $y_p
        strip_to_ring $n [side_strip $n $s 1] bottom
        strip_to_ring $p [side_strip $p $s 1] top
    }
    via2 $x_setp $y_x_hi
    hwire metal2 $y_x_hi $x_setp [centre_x $n_buf2]
    hwire metal2 $y_x_lo [expr {$s * $twist_x}] [centre_x $n_buf1]
    hwire metal2 $y_x_hi [expr {$s * $twist_x}] $x_gate

    # clock branch
    set x [expr {$s * $x_branch}]
    vwire metal3 $x $y_tail_gate $y_clock
    via2 $x $y_clock
}
twist $y_x_lo $y_x_hi

# Grounded metal3 either side of the output twist keeps the clock branches
# from coupling to its metal3 bridge, which only one output net has.
foreach x {-1.3 1.3} {
    stack12 $x $y_n_top
    vwire metal3 $x $y_n_top [expr {$y_x_hi + 0.6}] 0.3
}
hwire metal2 $y_clock -$pre_o_x $pre_o_x

# LOGIC WIRING
# Channel tracks from the bottom
set y_track [expr {$y_ln_top + 0.8}]
foreach nets {cmp {cmp_en rstn} clk {swap cmpb} {clkb swap_b} swap_d setn} {
    foreach net $nets { set logic_track($net) $y_track }
    set y_track [expr {$y_track + $pitch}]
}
set gate_net {swd1 swap swd2 swap_b set_a setn set_b cmpb gate_b cmp_en gate_a clk
    clock clkb rst_e cmp_en rst_a rstn rst_b cmp}
# Output net, and whether the nMOS drain is on it
set output_net {swd1 {swap_b 1} swd2 {swap_d 1} set_a {cmp 0} set_b {cmp 1}
    gate_b {clkb 0} gate_a {clkb 1} clock {clkg 1} rst_e {cmpb 0} rst_a {cmpb 0} rst_b {cmpb 1}}
set vss_source {swd1 swd2 set_a gate_b clock rst_e}
set previous ""
foreach {col p wp n wn} $columns {
    set xc $column_x($col)
    set y_n [gate_via $n top]
    set y_p [gate_via $p bottom]
    stack12 $xc $y_n
    stack12 $xc $y_p
    vwire metal3 $xc $y_n $y_p
    via2 $xc $logic_track([dict get $gate_net $col])
    lappend reach([dict get $gate_net $col]) $xc

    lassign [dict get $output_net $col] net with_n
    set x_gap [expr {$xc + $small_pitch / 2.0}]
    set p_strip [lindex [strips $t $p] 1]
    set y_top [expr {([lindex $p_strip 1] + [lindex $p_strip 2]) / 2.0}]
    strip_out $p_strip $x_gap $y_top
    if {$with_n} {
        set n_strip [lindex [strips $t $n] 1]
        set y_bottom [expr {([lindex $n_strip 1] + [lindex $n_strip 2]) / 2.0}]
        strip_out $n_strip $x_gap $y_bottom
    } else {
        set y_bottom $logic_track($net)
    }
    if {$net eq "clkg"} {
        set x_root $x_gap
        set y_root_top $y_bottom
    } else {
        via2 $x_gap $logic_track($net)
        lappend reach($net) $x_gap
    }
    vwire metal3 $x_gap $y_bottom $y_top

    strip_to_ring $p [lindex [strips $t $p] 0] top
    if {$col in $vss_source} {
        strip_to_ring $n [lindex [strips $t $n] 0] bottom
    } else {
        # Series nMOS: metal1 crosses the two rings' sides, which carry no metal1.
        lassign [lindex [strips $t $previous] 1] x1 y11 y12
        lassign [lindex [strips $t $n] 0] x2 y21 y22
        hwire metal1 [expr {(max($y11, $y21) + min($y12, $y22)) / 2.0}] $x1 $x2 0.23
    }
    set previous $n
}

# Clock root on the axis
set y_root [expr {$y_clock + 0.8}]
vwire metal3 $x_root $y_root $y_root_top
via2 $x_root $y_root
hwire metal2 $y_root 0 $x_root
vwire metal2 0 $y_root $y_clock

# Edge columns
foreach {net x y_from} [list setn $x_setn [strip_mid_y xbuf_nn2 0] rstn $x_rstn [strip_mid_y xbuf_np2 1] \
        swap_b $x_swap_b $y_swap_b swap_d $x_swap_d $y_swap_d] {
    vwire metal3 $x $y_from $logic_track($net)
    via2 $x $logic_track($net)
    lappend reach($net) $x
}
via2 $x_swap_b $y_swap_b
via2 $x_swap_d $y_swap_d
foreach net {cmp cmp_en clk swap} { lappend reach($net) $x_edge }
foreach net {cmp cmp_en clk swap cmpb clkb swap_b swap_d setn rstn} {
    hwire metal2 $logic_track($net) {*}[span $reach($net)]
}

# SUPPLIES
set x_right [lindex [ring xbuf_pp2] 2]
set y_logic_top 0
foreach {col p wp n wn} $columns {
    set y_logic_top [expr {max($y_logic_top, [lindex [ring $p] 3])}]
}
set vss_rails [list $pair_y0 $pair_top $y_n_top $y_ln_top]
set vdd_rails [list 0 $switch_top $y_p0 $y_p_top $y_lp0]
foreach y [list $y_n_top $y_ln_top] { hwire metal1 $y $x_vss $x_right 0.23 }
foreach y [list $y_p0 $y_p_top $y_lp0] { hwire metal1 $y $x_vdd $x_right 0.23 }
foreach y $vss_rails { stack12 $x_vss $y }
foreach y $vdd_rails { stack12 $x_vdd $y }
foreach x [list $x_vss $x_vdd] {
    rect metal3 [expr {$x - $strap_w / 2.0}] [expr {$y_port - 0.16}] \
            [expr {$x + $strap_w / 2.0}] [expr {$y_logic_top + 0.3}]
}

# vdd out to the left edge under the vss strap, beside the crossbar and above the logic channel
set vdd_out [list [expr {$switch_top / 2.0}] [expr {$y_lp0 + 1.3}]]
foreach y $vdd_out {
    rect metal2 $x_edge [expr {$y - $strap_w / 2.0}] [expr {$x_vdd + $strap_w / 2.0}] [expr {$y + $strap_w / 2.0}]
    foreach dx {-0.5 0 0.5} { via2 [expr {$x_vdd + $dx}] $y }
}

# Wells
foreach {left right y1 y2} [list xsw_pp xsw_nn 0 $switch_top xbuf_pn2 xbuf_pp2 $y_p0 $y_p_top \
        xswd_p1 xrst_pb $y_lp0 $y_logic_top] {
    rect nwell [expr {[lindex [ring $left] 0] - 0.3}] [expr {$y1 - 0.3}] \
            [expr {[lindex [ring $right] 2] + 0.3}] [expr {$y2 + 0.3}]
}

# PORTS
# Labelled in the schematic's port order.
port_label inp {*}$port(inp)
port_label inn {*}$port(inn)
foreach net {clk cmp_en swap cmp} { port_label $net $x_edge $logic_track($net) }
port_label vdd [expr {$x_edge + 0.2}] [lindex $vdd_out 0]
hwire metal2 $pair_y0 [expr {$x_vss - 0.6}] [expr {$x_vss + 0.6}]
port_label vss [expr {$x_vss + 0.4}] $pair_y0

save strongarm
gds write strongarm.gds
quit -noprompt
