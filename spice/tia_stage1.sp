.subckt tia_stage1 inp inn outp outn cmg nbias vdd vss

* LOADS
xrlp vdd outp vss sky130_fd_pr__res_high_po w=2 l=5.47 ; 1.09 kOhm, 0.5 V at 0.46 mA
xrln vdd outn vss sky130_fd_pr__res_high_po w=2 l=5.47 ; matches xrlp

* INPUT PAIR
xm1p outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; gm/Id near 12 at 0.46 mA, kept small for input capacitance, lvt for tail headroom
xm1n outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; matches xm1p

* SOURCE DEGENERATION
xrsp sp tail vss sky130_fd_pr__res_high_po w=10 l=0.55 ; 60 Ohm, raises the effective overdrive for HD3
xrsn sn tail vss sky130_fd_pr__res_high_po w=10 l=0.55 ; matches xrsp

* TAIL
xtb tail nbias vss vss sky130_fd_pr__nfet_01v8 w=136 l=1 ad=39.44 as=39.44 pd=272.58 ps=272.58 ; 34 bias units, 3/4 of the tail
xtc tail cmg vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; 12 units steered by CMFB1

.ends tia_stage1
