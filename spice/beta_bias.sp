.subckt beta_bias nbias ndac vref1 vref2 vdd vss

* BETA MULTIPLIER
xp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 20 uA at 0.25 V overdrive, long for supply rejection
xp2 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches xp1
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the bias unit
xm2 pg ng sb vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; four units, K = 4
xrb sb vss vss sky130_fd_pr__res_high_po w=1 l=14 ; sets 20 uA with K = 4, same material as Rf and the loads

* START-UP
xps st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up, under 1 uA
xms st ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; releases the kick once ng is up
xmk pg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the PMOS gates down while the core is off

* TAIL BIAS
xp3 nbias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; copies 20 uA
xmb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the bias unit the core tails mirror

* DAC UNIT BIAS
* The 63 sink gates hold about 2 pF. A lone unit at 0.32 uA took over 4 us to charge them
* after power-up, so the reference runs 32 units in parallel.
xp4 ndac pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; half of xp1, 10 uA
xmd ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=32 ad=0.15 as=0.15 pd=2 ps=2 ; 32 DAC units at Iu each, stiff enough to charge the sink gates in about 0.3 us

* COMMON-MODE REFERENCES
xr1 vdd vref1 vss sky130_fd_pr__res_high_po w=1 l=75.68 ; replica of 23 stage 1 loads in parallel
xn1 vref1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one bias unit
xr2 vdd vref2 vss sky130_fd_pr__res_high_po w=1 l=69.53 ; replica of 38 stage 2 loads in parallel
xn2 vref2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one bias unit

.ends beta_bias
