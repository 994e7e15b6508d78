.subckt beta_bias nbias ndac vref1 vref2 vdd vss vx vxg

* BETA MULTIPLIER
* Every mirror finger is drawn as a one-finger unit of its own, interdigitated with the other
* devices of its mirror, so each finger has a drain and a source to itself.
xp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 nf=2 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; 20 uA at 0.25 V overdrive, long for supply rejection
xp2 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 nf=2 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; matches xp1
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K = 1 side
xm2 pg ng sb vss sky130_fd_pr__nfet_01v8 w=16 nf=4 l=1 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; K = 4
xrb_1 sb rb_1 vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; two stage 1 load units and a stage 2 one, 4.96 kOhm for 20 uA with K = 4
xrb_2 rb_1 rb_2 vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; matches xrb_1
xrb_3 rb_2 vss vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; stage 2 load unit, brings xrb nearest to 4.93 kOhm

* START-UP
xps st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, under 1 uA
xms st ng vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; releases the kick once ng is up
xmk pg st vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the PMOS gates down while the core is off

* GATE-SOURCE VOLTAGE OVER R
* The core runs on a Vgs/R current, not on the beta multiplier's 1/(mu R^2), because under the
* latter each load drop grows as 1/(mu R) and starves the tails at hot, low-resistance crossings.
* xm5 carries twice the beta multiplier current at low overdrive, so its Vgs sits near threshold
* and moves little with mu and R, and the follower xm6 holds it across xr2. The loop closes from
* vx to xm5's gate vxg, which grunion_rx joins, so that the loop bench can break it.
xp5 y pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 nf=4 l=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 ; twice the beta multiplier current, wide for a low saturation voltage under y
xm5 y vxg vss vss sky130_fd_pr__nfet_01v8_lvt w=32 nf=8 l=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; wide for a Vgs near threshold, lvt to leave room for xm6 and xp6 at 1.62 V
xm6 pr y vx vss sky130_fd_pr__nfet_01v8_lvt w=20 nf=4 l=0.5 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; wide lvt follower, keeps y below the xp5 saturation limit at 1.62 V
* xr2 is 28 units of the stage 2 load resistor in series, whose ends track the loads' ends.
xr2_1 vx r2_1 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; 28 units make 30.9 kOhm, 20 uA at tt in the copies
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_4 r2_3 r2_4 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_5 r2_4 r2_5 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_6 r2_5 r2_6 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_7 r2_6 r2_7 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_8 r2_7 r2_8 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_9 r2_8 r2_9 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_12 r2_11 r2_12 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_13 r2_12 r2_13 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_14 r2_13 r2_14 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_15 r2_14 r2_15 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_16 r2_15 r2_16 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_17 r2_16 r2_17 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_18 r2_17 r2_18 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_19 r2_18 r2_19 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_20 r2_19 r2_20 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_21 r2_20 r2_21 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_22 r2_21 r2_22 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_23 r2_22 r2_23 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_24 r2_23 r2_24 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_25 r2_24 r2_25 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_26 r2_25 r2_26 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_27 r2_26 r2_27 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xr2_28 r2_27 vss vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2_1
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF dominant pole of the Vgs loop, over 70 degrees against the pole of 1/gm6 on the xm5 gate
xp6 pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 nf=4 l=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 ; diode of the core's current, wide so that pr stays above xm6's saturation limit

* TAIL BIAS
xp3 nbias pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 nf=4 l=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 ; copies 20 uA
xmb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; the bias unit the core tails mirror

* DAC UNIT BIAS
* The 63 sink gates hold about 2 pF, which a lone reference unit took over 4 us to charge after
* power-up, so the reference runs 32 units in parallel. Each unit is an instance of its own, as
* the sinks are, so that each draws its own mismatch.
xp4 ndac pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 nf=1 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger of xp6, 5 uA, so the DAC LSB is about 0.45 mV at the output
xmd_1 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one of 32 DAC units at Iu each, stiff enough to charge the sink gates within the settling wait
xmd_2 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_3 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_4 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_5 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_6 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_7 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_8 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_9 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_10 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_11 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_12 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_13 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_14 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_15 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_16 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_17 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_18 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_19 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_20 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_21 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_22 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_23 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_24 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_25 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_26 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_27 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_28 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_29 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_30 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_31 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1
xmd_32 ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xmd_1

* COMMON-MODE REFERENCES
* Each replica is a series string of the unit that its load is made of, so that it keeps the
* load's share of end resistance at every corner.
xr1_1 vdd r1_1 vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; 26 stage 1 loads in parallel are 13 of their units in series
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; matches xr1_1
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; matches xr1_1
xr1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; matches xr1_1
xr1_5 r1_4 r1_5 vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; matches xr1_1
xr1_6 r1_5 r1_6 vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; matches xr1_1
xr1_7 r1_6 r1_7 vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; matches xr1_1
xr1_8 r1_7 r1_8 vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; matches xr1_1
xr1_9 r1_8 r1_9 vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; matches xr1_1
xr1_10 r1_9 r1_10 vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; matches xr1_1
xr1_11 r1_10 r1_11 vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; matches xr1_1
xr1_12 r1_11 r1_12 vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; matches xr1_1
xr1_13 r1_12 vref1 vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; matches xr1_1
xn1 vref1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; one bias unit
xr2r_1 vdd r2r_1 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; 38 stage 2 loads in parallel are 19 of their units in series
xr2r_2 r2r_1 r2r_2 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_3 r2r_2 r2r_3 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_4 r2r_3 r2r_4 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_5 r2r_4 r2r_5 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_6 r2r_5 r2r_6 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_7 r2r_6 r2r_7 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_8 r2r_7 r2r_8 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_9 r2r_8 r2r_9 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_10 r2r_9 r2r_10 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_11 r2r_10 r2r_11 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_12 r2r_11 r2r_12 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_13 r2r_12 r2r_13 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_14 r2r_13 r2r_14 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_15 r2r_14 r2r_15 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_16 r2r_15 r2r_16 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_17 r2r_16 r2r_17 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_18 r2r_17 r2r_18 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xr2r_19 r2r_18 vref2 vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xr2r_1
xn2 vref2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; one bias unit
xrd vss vss vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; dummy at the end of the stage 1 unit row, shorted

.ends beta_bias
