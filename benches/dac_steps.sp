* Grunion-RX trim DAC steps and monotonicity, the DAC alone
.include ../spice/trim_dac.sp
.include dac_steps.inc

* UNIT REFERENCE
* 5 uA into 32 units in parallel, as the DAC reference of the bias block sets ndac.
iref vdd ndac 5u
xref ndac ndac 0 0 sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58

xdut inp inn trim5 trim4 trim3 trim2 trim1 trim0 ndac vdd 0 trim_dac
.end
