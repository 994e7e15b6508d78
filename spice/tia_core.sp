.include tia_stage1.sp
.include tia_stage2.sp
.include cmfb_amp.sp

.subckt tia_core inp inn outp outn fbp fbn cmc1 cmg1 cmc2 cmg2 nbias vref1 vref2 vdd vss

* AMPLIFIER
* Tail and internal nodes come out to named nets of the core so that the levels bench reaches them
* by the same names in the schematic and in the extracted netlist.
xs1 inp inn midp midn cmg1 nbias vdd vss s1tail s1sp tia_stage1
xs2 midp midn outp outn cmg2 nbias vdd vss s2tail tia_stage2

* FEEDBACK
* Two series units of the core's 2.85 um resistor a side, interleaved with the load units.
xrfp1 fbp rfp vss sky130_fd_pr__res_high_po_2p85 l=6.4 ; 873 Ohm, two make Rf = 1.75 kOhm, crossed because each stage inverts
xrfp2 rfp inn vss sky130_fd_pr__res_high_po_2p85 l=6.4 ; matches xrfp1
xrfn1 fbn rfn vss sky130_fd_pr__res_high_po_2p85 l=6.4 ; matches xrfp1
xrfn2 rfn inp vss sky130_fd_pr__res_high_po_2p85 l=6.4 ; matches xrfp1

* INPUT CLAMP
* Overload current must return from inp to inn here. Through Rf it would have to leave by the
* outputs, which reverses them once it passes half the stage 2 tail current.
xclp inp inp inn vss sky130_fd_pr__nfet_01v8_lvt w=24 nf=4 l=0.15 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; its 0.84 V at 2 mA keeps inp under 1.98 V at ff_cold and the ss_hot output at 64% of its peak, for 14 MHz of bandwidth there; shortest l for least gate capacitance
xcln inn inn inp vss sky130_fd_pr__nfet_01v8_lvt w=24 nf=4 l=0.15 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; matches xclp

* STAGE 1 LIMIT
* A pin driven past the stage 1 output by an overload turns its device on and holds stage 1 to
* about half its swing. Fully switched, stage 1 cut stage 2 off, and its return after the
* overload drove Cc current into the off side's output above the supply.
xlimp midp inp midn vss sky130_fd_pr__nfet_01v8_lvt w=18 nf=6 l=0.15 ad=2.61 as=3.48 pd=19.74 ps=26.32 ; gate 70 mV over its source in normal operation against a threshold of 0.6 V with body effect; 18 um holds outp near 1.96 V at ff_cold for about 3 MHz at ss_hot; 3 um fingers to sit in the stage 1 pair's rows
xlimn midn inn midp vss sky130_fd_pr__nfet_01v8_lvt w=18 nf=6 l=0.15 ad=2.61 as=3.48 pd=19.74 ps=26.32 ; matches xlimp

* COMMON-MODE SENSE
xrs1p midp cm1 vss sky130_fd_pr__res_high_po_0p69 l=51.9 ; 25 kOhm, 26 RL1, loads stage 1 little
xrs1n midn cm1 vss sky130_fd_pr__res_high_po_0p69 l=51.9 ; matches xrs1p
xrs2p outp cm2 vss sky130_fd_pr__res_high_po_0p69 l=41.3 ; 20 kOhm, 36 RL2, loads stage 2 little
xrs2n outn cm2 vss sky130_fd_pr__res_high_po_0p69 l=41.3 ; matches xrs2p

* CMFB AMPLIFIERS
xcmfb1 cm1 vref1 cmc1 nbias vdd vss c1tail c1da c1db c1dm cmfb_amp
xcmfb2 cm2 vref2 cmc2 nbias vdd vss c2tail c2da c2db c2dm cmfb_amp

.ends tia_core
