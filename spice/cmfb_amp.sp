.subckt cmfb_amp cm vref out nbias vdd vss tail da db dm

* INPUT PAIR
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; one bias unit, 20 uA
xma da cm tail vss sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA, lvt keeps the tail in saturation at ss_hot
xmb db vref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xma

* LOADS
xpa da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 nf=1 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt diode leaves the pair out of triode at ss_cold
xpb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 nf=1 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xpa

* OUTPUT MIRRORS
xpo out da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 nf=1 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sources the cm side current
xpm dm db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 nf=1 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copies the vref side current
xnm dm dm vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output reaches one Vdsat above vss
xno out dm vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xnm

* DOMINANT POLE
xcm out vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; 1.5 pF for a crossover near 20 MHz, bottom plate on vss

.ends cmfb_amp
