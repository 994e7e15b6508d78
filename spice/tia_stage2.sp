.subckt tia_stage2 inp inn outp outn cmg nbias vdd vss tail

* LOADS
xrlp1 vdd outp vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; 1.1 kOhm, two make RL2 = 553 Ohm, 0.42 V at 0.76 mA leaves stage 1 tail headroom
xrlp2 vdd outp vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xrlp1
xrln1 vdd outn vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xrlp1
xrln2 vdd outn vss sky130_fd_pr__res_high_po_2p85 l=8.44 ; matches xrlp1

* PAIR
xm2p outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 nf=12 l=0.25 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; gm/Id near 12, l=0.25 for output resistance, 5 um fingers
xm2n outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 nf=12 l=0.25 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; matches xm2p

* MILLER COMPENSATION
xccp ccp inp sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; Cc 1.5 pF, bottom plate on the stage 1 output
xccn ccn inn sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; matches xccp
xrzp ccp outn vss sky130_fd_pr__res_high_po_5p73 l=1.37 ; Rz 150 Ohm, moves the zero into the left half-plane
xrzn ccn outp vss sky130_fd_pr__res_high_po_5p73 l=1.37 ; matches xrzp

* TAIL
xtb tail nbias vss vss sky130_fd_pr__nfet_01v8 w=273.6 nf=57 l=1 ad=40.37 as=40.37 pd=295.2 ps=295.2 ; 57 bias units of 4.8/1, 3/4 of the tail
xtc tail cmg vss vss sky130_fd_pr__nfet_01v8 w=91.2 nf=19 l=1 ad=13.92 as=13.92 pd=101.8 ps=101.8 ; 19 units steered by CMFB2

.ends tia_stage2
