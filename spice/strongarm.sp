.subckt strongarm inp inn clk cmp_en swap cmp vdd vss

* INPUT CROSSBAR
* swap high hands inp to the minus side of the pair and inn to the plus side, so a second search
* with the decision inverted sees the comparator's own offset with the opposite sign. The input
* common mode is 1.2 to 1.55 V, which an NMOS switch with its gate at vdd cannot pass at 1.62 V.
* When the tail turns on, the pair's gate charge flows in through the two conducting switches, and
* their on-resistance mismatch turns that common-mode current into an offset of their own, which
* the swap does not cancel because the other state uses the other two. That mismatch falls as
* W^-1.5, so the switches are four times the width their settling needs.
xswd_p1 swap_b swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 nf=1 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter, swap is static
xswd_n1 swap_b swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
xswd_p2 swap_d swap_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 nf=1 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches xswd_p1, so both switch phases see one inverter delay apart
xswd_n2 swap_d swap_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xswd_n1
xsw_pp inp swap_d gp vdd sky130_fd_pr__pfet_01v8_lvt w=32 nf=8 l=0.35 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 250 Ohm at ss_cold and 1.2 V, a - b under 0.15 mV where 8 um left 0.97 mV, drains on the TIA side for less load
xsw_nn inn swap_d gn vdd sky130_fd_pr__pfet_01v8_lvt w=32 nf=8 l=0.35 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; matches xsw_pp
xsw_pn inp swap_b gn vdd sky130_fd_pr__pfet_01v8_lvt w=32 nf=8 l=0.35 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; matches xsw_pp
xsw_np inn swap_b gp vdd sky130_fd_pr__pfet_01v8_lvt w=32 nf=8 l=0.35 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; matches xsw_pp

* CLOCK GATE
xgate_pa clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the NAND drives one inverter only
xgate_pb clkb cmp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xgate_pa
xgate_na clkb clk gate_mid vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair, wider than one inverter device
xgate_nb gate_mid cmp_en vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xgate_na
xclk_p clkg clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the tail and four precharge gates in about 100 ps
xclk_n clkg clkb vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the PMOS width for a centred threshold

* TAIL
xtail tail clkg vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, so the pair integrates at low overdrive and high gain

* INPUT PAIR
* Four unit devices a side, each its own instance so that each draws its own mismatch.
xin_p1 dinp gp tail vss sky130_fd_pr__nfet_01v8 w=6 nf=1 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 18 um2 a side for 1.2 mV sigma, wide for gm/Id, idle load under 40 fF
xin_p2 dinp gp tail vss sky130_fd_pr__nfet_01v8 w=6 nf=1 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xin_p1
xin_p3 dinp gp tail vss sky130_fd_pr__nfet_01v8 w=6 nf=1 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xin_p1
xin_p4 dinp gp tail vss sky130_fd_pr__nfet_01v8 w=6 nf=1 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xin_p1
xin_n1 dinn gn tail vss sky130_fd_pr__nfet_01v8 w=6 nf=1 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xin_p1
xin_n2 dinn gn tail vss sky130_fd_pr__nfet_01v8 w=6 nf=1 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xin_p1
xin_n3 dinn gn tail vss sky130_fd_pr__nfet_01v8 w=6 nf=1 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xin_p1
xin_n4 dinn gn tail vss sky130_fd_pr__nfet_01v8 w=6 nf=1 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xin_p1

* REGENERATIVE LATCH
xlat_np outn outp dinp vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; short for regeneration, since l = 1 took the drawn comparator past 5 ns at ss_hot; its threshold mismatch reaches the input at about a sixth, 0.57 mV
xlat_nn outp outn dinn vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xlat_np
xlat_pp outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 nf=1 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; lvt keeps latch gain at ss_cold, where standard Vtn + |Vtp| nears 1.62 V, area for 0.1 mV at the input
xlat_pn outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 nf=1 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; matches xlat_pp

* PRECHARGE
xpre_op outp clkg vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets well within the 10 ns low phase
xpre_on outn clkg vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xpre_op
xpre_dp dinp clkg vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears the pair drains, so no decision leaves charge for the next
xpre_dn dinn clkg vdd vdd sky130_fd_pr__pfet_01v8 w=1 nf=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xpre_dp

* LATCH BUFFERS
* Two inverters a side keep the SR latch off outn and outp. Its input load depends on the stored
* state and would add an offset that follows the previous decision.
xbuf_pn1 setp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak side of a low-threshold inverter, so the losing node's dip does not trip it
xbuf_nn1 setp outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; strong side of the low-threshold inverter
xbuf_pn2 setn setp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 nf=1 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
xbuf_nn2 setn setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
xbuf_pp1 rstp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xbuf_pn1
xbuf_np1 rstp outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches xbuf_nn1
xbuf_pp2 rstn rstp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 nf=1 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches xbuf_pn2
xbuf_np2 rstn rstp vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xbuf_nn2

* SR LATCH
* setn falls when inp wins and sets cmp, rstn clears it, and both high in reset hold the state.
* cmp_en low also clears cmp, so a disabled comparator has a single operating point instead of
* a metastable latch that draws current.
xset_pa cmp setn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 nf=1 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum NAND, drives only the SAR bridge
xset_pb cmp cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 nf=1 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches xset_pa
xset_na set_mid setn vss vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; series pair at twice the minimum width
xset_nb cmp cmpb set_mid vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches xset_na
xrst_pa cmpb rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 nf=1 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches xset_pa
xrst_pb cmpb cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 nf=1 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches xset_pa
xrst_pe cmpb cmp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 nf=1 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches xset_pa
xrst_nb cmpb cmp rst_mid vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches xset_na
xrst_na rst_mid rstn rst_low vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches xset_na
xrst_ne rst_low cmp_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 nf=1 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; third in series, its speed no longer matters after the decision

.ends strongarm
