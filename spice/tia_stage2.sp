.subckt tia_stage2 inp inn outp outn cmg nbias vdd vss

* LOADS
xrlp vdd outp vss sky130_fd_pr__res_high_po w=3 l=4.32 ; 605 Ohm, 0.46 V at 0.76 mA leaves stage 1 tail headroom at ss_hot
xrln vdd outn vss sky130_fd_pr__res_high_po w=3 l=4.32 ; matches xrlp

* PAIR
xm2p outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; gm/Id near 12, l=0.25 for output resistance
xm2n outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; matches xm2p

* MILLER COMPENSATION
xccp ccp inp sky130_fd_pr__cap_mim_m3_1 w=28 l=28 ; Cc 1.6 pF, bottom plate on the stage 1 output
xccn ccn inn sky130_fd_pr__cap_mim_m3_1 w=28 l=28 ; matches xccp
xrzp ccp outn vss sky130_fd_pr__res_high_po w=4 l=0.58 ; Rz 150 Ohm, moves the zero into the left half-plane
xrzn ccn outp vss sky130_fd_pr__res_high_po w=4 l=0.58 ; matches xrzp

* TAIL
xtb tail nbias vss vss sky130_fd_pr__nfet_01v8 w=228 l=1 ad=66.12 as=66.12 pd=456.58 ps=456.58 ; 57 bias units, 3/4 of the tail
xtc tail cmg vss vss sky130_fd_pr__nfet_01v8 w=76 l=1 ad=22.04 as=22.04 pd=152.58 ps=152.58 ; 19 units steered by CMFB2

.ends tia_stage2
