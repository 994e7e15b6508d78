.subckt beta_bias nbias ndac vref1 vref2 vdd vss vx vxg

* BETA MULTIPLIER
xp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 nf=2 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 20 uA at 0.25 V overdrive, long for supply rejection
xp2 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 nf=2 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; matches xp1
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K = 1 side
xm2 pg ng sb vss sky130_fd_pr__nfet_01v8 w=16 nf=4 l=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; K = 4
xrb sb vss vss sky130_fd_pr__res_high_po_2p85 l=42 ; 4.93 kOhm sets 20 uA with K = 4, same unit width as Rf and the loads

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
xp5 y pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 nf=4 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; twice the beta multiplier current, wide for a low saturation voltage under y
xm5 y vxg vss vss sky130_fd_pr__nfet_01v8_lvt w=32 nf=8 l=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; wide for a Vgs near threshold, lvt to leave room for xm6 and xp6 at 1.62 V
xm6 pr y vx vss sky130_fd_pr__nfet_01v8_lvt w=20 nf=4 l=0.5 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; wide lvt follower, keeps y below the xp5 saturation limit at 1.62 V
xr2 vx vss vss sky130_fd_pr__res_high_po_2p85 l=272.6 ; 31 kOhm, 20 uA at tt in the copies
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF dominant pole of the Vgs loop, over 70 degrees against the pole of 1/gm6 on the xm5 gate
xp6 pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 nf=4 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; diode of the core's current, wide so that pr stays above xm6's saturation limit

* TAIL BIAS
xp3 nbias pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 nf=4 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; copies 20 uA
xmb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; the bias unit the core tails mirror

* DAC UNIT BIAS
* The 63 sink gates hold about 2 pF, which a lone reference unit took over 4 us to charge after
* power-up, so the reference runs 32 units in parallel.
xp4 ndac pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 nf=1 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger of xp6, 5 uA, so the DAC LSB is about 0.45 mV at the output
xmd ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 32 DAC units at Iu each, stiff enough to charge the sink gates within the settling wait

* COMMON-MODE REFERENCES
xr1 vdd vref1 vss sky130_fd_pr__res_high_po_2p85 l=218.5 ; replica of 26 stage 1 loads in parallel
xn1 vref1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; one bias unit
xr2r vdd vref2 vss sky130_fd_pr__res_high_po_2p85 l=182.8 ; replica of 38 stage 2 loads in parallel
xn2 vref2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; one bias unit

.ends beta_bias
