* Stand-in bias with known output currents
* A servo holds each output at the gate voltage where a replica of the bench's copy, its drain at
* the copy's 0.55 V, sinks the reference current, so the copy carries that current exactly.
.param unit_current=20u dac_current=150n dip_current=0 threshold=1.2

.subckt beta_bias nbias ndac vref1 vref2 vdd vss vx vxg

* TAIL UNIT
bunit vdd nbias i = {unit_current} * (1 + tanh(40 * (v(vdd, vss) - {threshold}))) / 2
vunit unit vss 0.55
xunit unit nbias vss vss sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
funit nbias vss vunit -1
idip nbias vss pulse(0 {dip_current} 1.15m 1u 1u 10u 1)

* DAC UNIT
bdac vdd ndac i = {dac_current} * (1 + tanh(40 * (v(vdd, vss) - {threshold}))) / 2
vdac dac vss 0.55
xdac dac ndac vss vss sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
fdac ndac vss vdac -1

* COMMON-MODE REFERENCES
bref1 vref1 vss v = v(vdd, vss) - 0.5
bref2 vref2 vss v = v(vdd, vss) - 0.4
rvx vx vss 1meg

.ends beta_bias
