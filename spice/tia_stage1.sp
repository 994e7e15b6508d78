.subckt tia_stage1 inp inn outp outn cmg nbias vdd vss tail sp

* LOADS
* Two units of the core's 2.85 um resistor in parallel a side, interleaved with the Rf units.
xrlp1 vdd outp vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; 1.93 kOhm, two make RL1 = 964 Ohm, 0.5 V at 0.52 mA
xrlp2 vdd outp vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; matches xrlp1
xrln1 vdd outn vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; matches xrlp1
xrln2 vdd outn vss sky130_fd_pr__res_high_po_2p85 l=15.65 ; matches xrlp1

* INPUT PAIR
xm1p outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=24 nf=8 l=0.18 ad=3.48 as=4.35 pd=26.32 ps=32.9 ; gm/Id near 12 at 0.46 mA, small for input capacitance, lvt for tail headroom, 3 um fingers
xm1n outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=24 nf=8 l=0.18 ad=3.48 as=4.35 pd=26.32 ps=32.9 ; matches xm1p

* SOURCE DEGENERATION
xrsp1 sp tail vss sky130_fd_pr__res_high_po_5p73 l=0.83 ; 120 Ohm, two make Rs = 60 Ohm, raises the effective overdrive for HD3
xrsp2 sp tail vss sky130_fd_pr__res_high_po_5p73 l=0.83 ; matches xrsp1
xrsn1 sn tail vss sky130_fd_pr__res_high_po_5p73 l=0.83 ; matches xrsp1
xrsn2 sn tail vss sky130_fd_pr__res_high_po_5p73 l=0.83 ; matches xrsp1

* TAIL
xtb tail nbias vss vss sky130_fd_pr__nfet_01v8 w=187.2 nf=39 l=1 ad=27.84 as=27.84 pd=203.6 ps=203.6 ; 39 bias units of 4.8/1, 3/4 of the tail
xtc tail cmg vss vss sky130_fd_pr__nfet_01v8 w=62.4 nf=13 l=1 ad=9.744 as=9.744 pd=71.26 ps=71.26 ; 13 units steered by CMFB1

.ends tia_stage1
