.subckt trim_dac inp inn trim5 trim4 trim3 trim2 trim1 trim0 ndac vdd vss

* SWITCH DRIVERS
xdrv5_p1 sel5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, two switch gates to drive, junctions as drawn
xdrv5_n1 sel5_b trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slow edges inject less charge, junctions as drawn
xdrv5_p2 sel5 sel5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_p1
xdrv5_n2 sel5 sel5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_n1
xdrv4_p1 sel4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_p1
xdrv4_n1 sel4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_n1
xdrv4_p2 sel4 sel4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_p2
xdrv4_n2 sel4 sel4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_n2
xdrv3_p1 sel3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_p1
xdrv3_n1 sel3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_n1
xdrv3_p2 sel3 sel3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_p2
xdrv3_n2 sel3 sel3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_n2
xdrv2_p1 sel2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_p1
xdrv2_n1 sel2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_n1
xdrv2_p2 sel2 sel2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_p2
xdrv2_n2 sel2 sel2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_n2
xdrv1_p1 sel1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_p1
xdrv1_n1 sel1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_n1
xdrv1_p2 sel1 sel1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_p2
xdrv1_n2 sel1 sel1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_n2
xdrv0_p1 sel0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_p1
xdrv0_n1 sel0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_n1
xdrv0_p2 sel0 sel0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_p2
xdrv0_n2 sel0 sel0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xdrv5_n2

* STEERING SWITCHES
* The conducting switch stays saturated and acts as a cascode, so the sink node's
* capacitance stays off the amplifier input.
xsw5_p inp sel5 sink5 vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, its drain loads the amplifier input, junctions as drawn
xsw5_n inn sel5_b sink5 vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xsw5_p
xsw4_p inp sel4 sink4 vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xsw5_p
xsw4_n inn sel4_b sink4 vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xsw5_p
xsw3_p inp sel3 sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xsw5_p
xsw3_n inn sel3_b sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xsw5_p
xsw2_p inp sel2 sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xsw5_p
xsw2_n inn sel2_b sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xsw5_p
xsw1_p inp sel1 sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xsw5_p
xsw1_n inn sel1_b sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xsw5_p
xsw0_p inp sel0 sink0 vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xsw5_p
xsw0_n inn sel0_b sink0 vss sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xsw5_p

* UNIT SINKS
* One instance a unit, so that each draws its own mismatch.
xunit5_1 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long, so flicker stays below the thermal floor above 1 MHz, high overdrive for low noise current, junctions as drawn
xunit5_2 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_3 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_4 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_5 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_6 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_7 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_8 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_9 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_10 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_11 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_12 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_13 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_14 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_15 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_16 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_17 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_18 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_19 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_20 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_21 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_22 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_23 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_24 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_25 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_26 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_27 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_28 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_29 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_30 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_31 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit5_32 sink5 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit4_1 sink4 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit4_2 sink4 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit4_3 sink4 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit4_4 sink4 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit4_5 sink4 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit4_6 sink4 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit4_7 sink4 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit4_8 sink4 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit4_9 sink4 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit4_10 sink4 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit4_11 sink4 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit4_12 sink4 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit4_13 sink4 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit4_14 sink4 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit4_15 sink4 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit4_16 sink4 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit3_1 sink3 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit3_2 sink3 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit3_3 sink3 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit3_4 sink3 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit3_5 sink3 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit3_6 sink3 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit3_7 sink3 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit3_8 sink3 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit2_1 sink2 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit2_2 sink2 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit2_3 sink2 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit2_4 sink2 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit1_1 sink1 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit1_2 sink1 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1
xunit0_1 sink0 ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xunit5_1

.ends trim_dac
