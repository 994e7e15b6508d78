.include tia_stage1.sp
.include tia_stage2.sp
.include cmfb_amp.sp

.subckt tia_core inp inn outp outn fbp fbn cmc1 cmg1 cmc2 cmg2 nbias vref1 vref2 vdd vss

* AMPLIFIER
xs1 inp inn midp midn cmg1 nbias vdd vss tia_stage1
xs2 midp midn outp outn cmg2 nbias vdd vss tia_stage2

* FEEDBACK
xrfp fbp inn vss sky130_fd_pr__res_high_po w=2 l=9.35 ; Rf 1.72 kOhm, crossed because each stage inverts
xrfn fbn inp vss sky130_fd_pr__res_high_po w=2 l=9.35 ; matches xrfp

* COMMON-MODE SENSE
xrs1p midp cm1 vss sky130_fd_pr__res_high_po w=0.69 l=51.9 ; 25 kOhm, 23 RL1
xrs1n midn cm1 vss sky130_fd_pr__res_high_po w=0.69 l=51.9 ; matches xrs1p
xrs2p outp cm2 vss sky130_fd_pr__res_high_po w=0.69 l=41.3 ; 20 kOhm, 33 RL2
xrs2n outn cm2 vss sky130_fd_pr__res_high_po w=0.69 l=41.3 ; matches xrs2p

* CMFB AMPLIFIERS
xcmfb1 cm1 vref1 cmc1 nbias vdd vss cmfb_amp
xcmfb2 cm2 vref2 cmc2 nbias vdd vss cmfb_amp

* ESTIMATED WIRE LOAD
* The mid nets also carry the Cc bottom plates.
cwip inp vss 5f ; estimated wire load
cwin inn vss 5f ; estimated wire load
cwmp midp vss 20f ; estimated wire load
cwmn midn vss 20f ; estimated wire load
cwop outp vss 10f ; estimated wire load
cwon outn vss 10f ; estimated wire load

.ends tia_core
